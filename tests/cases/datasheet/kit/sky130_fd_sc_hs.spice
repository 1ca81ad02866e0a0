* kit SPICE of the datasheet tests

.subckt sky130_fd_sc_hs__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=740000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12e+06u l=150000u
.ends

.subckt sky130_fd_sc_hs__tapvpwrvgnd_1 VGND VPWR
.ends
