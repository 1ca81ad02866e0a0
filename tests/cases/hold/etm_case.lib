/* etm_case.lib: Liberty for tests/test_hold.py; the etm_ha_1 COUT tables hold values
   chosen for hand interpolation, and every etm_fa_1 table holds 0.2 ns */
library ("etm_case") {
    delay_model             : "table_lookup";
    time_unit               : "1ns";
    voltage_unit            : "1V";
    capacitive_load_unit (1, "pf");

    input_threshold_pct_rise      : 50;
    input_threshold_pct_fall      : 50;
    output_threshold_pct_rise     : 50;
    output_threshold_pct_fall     : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library      : 1.0;

    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.03, 0.1");
        index_2 ("0.0005, 0.002, 0.008");
    }

    cell ("etm_ha_1") {
        pin ("A") {
            direction   : input;
            capacitance : 0.0027;
        }
        pin ("B") {
            direction   : input;
            capacitance : 0.0025;
        }
        pin ("COUT") {
            direction : output;
            function  : "(A & B)";
            timing () {
                related_pin   : "A";
                timing_sense  : positive_unate;
                timing_type   : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.1, 0.12, 0.18", \
                            "0.11, 0.13, 0.2", \
                            "0.15, 0.17, 0.24");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.09, 0.14, 0.21", \
                            "0.1, 0.15, 0.25", \
                            "0.14, 0.19, 0.28");
                }
            }
            timing () {
                related_pin   : "B";
                timing_sense  : positive_unate;
                timing_type   : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.095, 0.125, 0.19", \
                            "0.105, 0.135, 0.23", \
                            "0.145, 0.175, 0.3");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.08, 0.11, 0.17", \
                            "0.09, 0.12, 0.18", \
                            "0.13, 0.16, 0.22");
                }
            }
        }
        pin ("SUM") {
            direction : output;
            function  : "(A ^ B)";
            timing () {
                related_pin   : "A";
                timing_sense  : non_unate;
                timing_type   : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.3, 0.4", \
                            "0.2, 0.3, 0.4", \
                            "0.2, 0.3, 0.4");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.3, 0.4", \
                            "0.2, 0.3, 0.4", \
                            "0.2, 0.3, 0.4");
                }
            }
            timing () {
                related_pin   : "B";
                timing_sense  : non_unate;
                timing_type   : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.3, 0.4", \
                            "0.2, 0.3, 0.4", \
                            "0.2, 0.3, 0.4");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.3, 0.4", \
                            "0.2, 0.3, 0.4", \
                            "0.2, 0.3, 0.4");
                }
            }
        }
    }

    cell ("etm_fa_1") {
        pin ("A") {
            direction   : input;
            capacitance : 0.0027;
        }
        pin ("B") {
            direction   : input;
            capacitance : 0.0027;
        }
        pin ("CIN") {
            direction   : input;
            capacitance : 0.0027;
        }
        pin ("COUT") {
            direction : output;
            function  : "(A & B) | (A & CIN) | (B & CIN)";
            timing () {
                related_pin   : "A";
                timing_sense  : positive_unate;
                timing_type   : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
            }
            timing () {
                related_pin   : "B";
                timing_sense  : positive_unate;
                timing_type   : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
            }
            timing () {
                related_pin   : "CIN";
                timing_sense  : positive_unate;
                timing_type   : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
            }
        }
        pin ("SUM") {
            direction : output;
            function  : "A ^ B ^ CIN";
            timing () {
                related_pin   : "A";
                timing_sense  : non_unate;
                timing_type   : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
            }
            timing () {
                related_pin   : "B";
                timing_sense  : non_unate;
                timing_type   : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
            }
            timing () {
                related_pin   : "CIN";
                timing_sense  : non_unate;
                timing_type   : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.03, 0.1");
                    index_2 ("0.0005, 0.002, 0.008");
                    values ("0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2", \
                            "0.2, 0.2, 0.2");
                }
            }
        }
    }
}
