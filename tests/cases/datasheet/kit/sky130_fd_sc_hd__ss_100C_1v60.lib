/* kit hd ss Liberty of the datasheet tests, its tables indexed by load then slew */
library ("sky130_fd_sc_hd__ss_100C_1v60") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    power_lut_template ("power_load_slew") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_transition_time";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("delay_load_slew") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : "input"; capacitance : 0.0022; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_load_slew") { index_1 ("0.0, 0.2"); index_2 ("0.0, 0.2"); values ("0.004, 0.008", "0.014, 0.020"); }
                fall_power ("power_load_slew") { index_1 ("0.0, 0.2"); index_2 ("0.0, 0.2"); values ("-0.001, 0.001", "0.003, 0.005"); }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_load_slew") { index_1 ("0.0, 0.2"); index_2 ("0.0, 0.2"); values ("0.05, 0.15", "0.25, 0.45"); }
                cell_fall ("delay_load_slew") { index_1 ("0.0, 0.2"); index_2 ("0.0, 0.2"); values ("0.06, 0.10", "0.30, 0.50"); }
            }
        }
    }
}
