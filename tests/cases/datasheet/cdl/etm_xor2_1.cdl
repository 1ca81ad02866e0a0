* etm_xor2_1: netlist of the datasheet tests, with a continuation line and
* one device of two fingers written as m=2

.SUBCKT etm_xor2_1 A B VGND VNB VPB VPWR X
XMNA0 a_n A VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
XMPA0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 m=2
XMNO0 X a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS etm_xor2_1
