* three_nodes.cdl: an M line that lost its bulk node

.SUBCKT etm_inv_1 A VGND VNB VPB VPWR Y
MMN0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ENDS etm_inv_1
