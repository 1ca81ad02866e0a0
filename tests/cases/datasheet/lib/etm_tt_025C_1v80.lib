/* etm_tt_025C_1v80: synthetic tt library of the datasheet tests */
library ("etm_tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");

    cell ("etm_inv_1") {
        area : 4.7952;
        leakage_power () { when : "!A"; value : 0.3; }
        leakage_power () { when : "A"; value : 0.9; }
        pin ("A") { direction : input; capacitance : 0.0025; }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.02, 0.05", "0.08, 0.14"); }
                rise_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.01, 0.04", "0.05, 0.1"); }
                cell_fall ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.03, 0.06", "0.09, 0.18"); }
                fall_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.02, 0.05", "0.06, 0.12"); }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.01, 0.012", "0.014, 0.02"); }
                fall_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("-0.002, -0.001", "0.001, 0.004"); }
            }
        }
    }

    cell ("etm_tap_1") {
        area : 1.5984;
        leakage_power () { value : 0; }
    }

    cell ("etm_xor2_1") {
        area : 5.7600;
        leakage_power () { when : "!A&!B"; value : 0.5; }
        leakage_power () { when : "!A&B"; value : 0.7; }
        leakage_power () { when : "A&!B"; value : 0.6; }
        leakage_power () { when : "A&B"; value : 0.4; }
        pin ("A") { direction : input; capacitance : 0.004; }
        pin ("B") { direction : input; capacitance : 0.0045; }
        pin ("X") {
            direction : output;
            function : "A ^ B";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                cell_rise ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.12, 0.15", "0.18, 0.24"); }
                rise_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.11, 0.14", "0.15, 0.2"); }
                cell_fall ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.13, 0.16", "0.19, 0.28"); }
                fall_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.12, 0.15", "0.16, 0.22"); }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.11, 0.112", "0.114, 0.12"); }
                fall_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.098, 0.099", "0.101, 0.104"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                cell_rise ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.22, 0.25", "0.28, 0.34"); }
                rise_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.21, 0.24", "0.25, 0.3"); }
                cell_fall ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.23, 0.26", "0.29, 0.38"); }
                fall_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.22, 0.25", "0.26, 0.32"); }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.21, 0.212", "0.214, 0.22"); }
                fall_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.198, 0.199", "0.201, 0.204"); }
            }
        }
    }
}
