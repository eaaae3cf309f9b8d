.subckt case_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_g5v0d10v5 w=650000u l=150000u
.ends
