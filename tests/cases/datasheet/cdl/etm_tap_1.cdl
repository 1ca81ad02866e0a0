* etm_tap_1: netlist of the datasheet tests

.SUBCKT etm_tap_1 VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS etm_tap_1
