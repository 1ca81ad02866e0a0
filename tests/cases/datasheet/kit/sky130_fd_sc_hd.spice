* kit hd SPICE of the datasheet tests

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends

.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X A n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 n2 B VGND VNB sky130_fd_pr__nfet_01v8
+ w=650000u l=150000u
X5 n1 A n3 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 n3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 n4 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 n4 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 X n1 n4 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
