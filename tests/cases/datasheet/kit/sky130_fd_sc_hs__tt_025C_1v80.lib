/* kit Liberty of the datasheet tests */
library ("sky130_fd_sc_hs__tt_025C_1v80") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hs__buf_1") {
        pin ("A") { direction : "input"; }
        pin ("X") { direction : "output"; function : "(A)"; }
    }
    cell ("sky130_fd_sc_hs__inv_1") {
        pin ("A") { direction : "input"; capacitance : 0.0022; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () { related_pin : "A"; }
        }
    }
}
