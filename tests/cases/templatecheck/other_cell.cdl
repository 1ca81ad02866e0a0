* other_cell.cdl: a netlist of another cell

.SUBCKT etm_buf_2 A VGND VNB VPB VPWR X
XMN0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS etm_buf_2
