/* kit hd tt Liberty of the datasheet tests */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    define (def_sim_opt, library, string);
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : "input"; capacitance : 0.0023; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("-0.002, -0.004", "0.0, -0.002"); }
                related_pin : "A";
                rise_power ("power_outputs_1") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.006, 0.010", "0.008, 0.012"); }
            }
            timing () {
                cell_fall ("del_1_2_2") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.02, 0.04", "0.06, 0.08"); }
                cell_rise ("del_1_2_2") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.03, 0.07", "0.05, 0.11"); }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        pin ("A") { direction : "input"; capacitance : 0.0044; }
        pin ("B") { direction : "input"; capacitance : 0.0046; }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.020, 0.020", "0.020, 0.020"); }
                fall_power ("power_outputs_1") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.005, 0.005", "0.005, 0.005"); }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("power_outputs_1") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.015, 0.015", "0.015, 0.015"); }
                fall_power ("power_outputs_1") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.008, 0.008", "0.008, 0.008"); }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_1") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.030, 0.030", "0.030, 0.030"); }
                fall_power ("power_outputs_1") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.009, 0.009", "0.009, 0.009"); }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("power_outputs_1") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.035, 0.035", "0.035, 0.035"); }
                fall_power ("power_outputs_1") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.006, 0.006", "0.006, 0.006"); }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_1_2_2") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.30, 0.30", "0.30, 0.30"); }
                cell_fall ("del_1_2_2") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.20, 0.20", "0.20, 0.20"); }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.25, 0.25", "0.25, 0.25"); }
                cell_fall ("del_1_2_2") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.35, 0.35", "0.35, 0.35"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("del_1_2_2") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.40, 0.40", "0.40, 0.40"); }
                cell_fall ("del_1_2_2") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.50, 0.50", "0.50, 0.50"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.45, 0.45", "0.45, 0.45"); }
                cell_fall ("del_1_2_2") { index_1 ("0.05, 0.25"); index_2 ("0.0, 0.016"); values ("0.42, 0.42", "0.42, 0.42"); }
            }
        }
    }
}
