* header with a parameter in place of a pin

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR
+ Y w=650000u
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
