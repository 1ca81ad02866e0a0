/* kit Liberty of the datasheet tests, in ps and fF */
library ("sky130_fd_sc_hs__tt_025C_1v80") {
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "ff");
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("power_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hs__buf_1") {
        pin ("A") { direction : "input"; }
        pin ("X") { direction : "output"; function : "(A)"; }
    }
    cell ("sky130_fd_sc_hs__inv_1") {
        pin ("A") { direction : "input"; capacitance : 2.2; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_2x2") { index_1 ("50, 200"); index_2 ("4, 20"); values ("12, 14", "16, 22"); }
                fall_power ("power_2x2") { index_1 ("50, 200"); index_2 ("4, 20"); values ("-1, 0", "2, 5"); }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") { index_1 ("50, 200"); index_2 ("4, 20"); values ("25, 45", "70, 130"); }
                cell_fall ("delay_2x2") { index_1 ("50, 200"); index_2 ("4, 20"); values ("35, 65", "95, 175"); }
            }
        }
    }
}
