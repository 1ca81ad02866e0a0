/* etm_ss_100C_1v60: synthetic ss library of the datasheet tests */
library ("etm_ss_100C_1v60") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");

    cell ("etm_inv_1") {
        area : 4.7952;
        leakage_power () { when : "!A"; value : 2.0; }
        leakage_power () { when : "A"; value : 1.1; }
        pin ("A") { direction : input; capacitance : 0.0024; }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.03, 0.07", "0.11, 0.19"); }
                rise_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.015, 0.055", "0.07, 0.14"); }
                cell_fall ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.04, 0.08", "0.12, 0.24"); }
                fall_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.03, 0.07", "0.08, 0.16"); }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.009, 0.011", "0.013, 0.018"); }
                fall_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("-0.001, 0.0", "0.002, 0.003"); }
            }
        }
    }

    cell ("etm_tap_1") {
        area : 1.5984;
        leakage_power () { value : 0; }
    }

    cell ("etm_xor2_1") {
        area : 5.7600;
        leakage_power () { when : "!A&!B"; value : 3.0; }
        leakage_power () { when : "!A&B"; value : 2.0; }
        leakage_power () { when : "A&!B"; value : 2.5; }
        leakage_power () { when : "A&B"; value : 1.5; }
        pin ("A") { direction : input; capacitance : 0.004; }
        pin ("B") { direction : input; capacitance : 0.0045; }
        pin ("X") {
            direction : output;
            function : "A ^ B";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                cell_rise ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.13, 0.17", "0.21, 0.29"); }
                rise_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.115, 0.155", "0.17, 0.24"); }
                cell_fall ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.14, 0.18", "0.22, 0.34"); }
                fall_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.13, 0.17", "0.18, 0.26"); }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.109, 0.111", "0.113, 0.118"); }
                fall_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.099, 0.1", "0.102, 0.103"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                cell_rise ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.23, 0.27", "0.31, 0.39"); }
                rise_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.215, 0.255", "0.27, 0.34"); }
                cell_fall ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.24, 0.28", "0.32, 0.44"); }
                fall_transition ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.23, 0.27", "0.28, 0.36"); }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.209, 0.211", "0.213, 0.218"); }
                fall_power ("t") { index_1 ("0.05, 0.2"); index_2 ("0.004, 0.02"); values ("0.199, 0.2", "0.202, 0.203"); }
            }
        }
    }
}
