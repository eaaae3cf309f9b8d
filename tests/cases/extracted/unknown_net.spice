* a two-input nand as signoff extract writes it
.subckt case_nand2 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X3 Y A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
Cw0 A Y 1.7765e-16
Cw1 A VGND 1.833e-17
Cw2 VPWR Y 3.9837e-16
Cw3 Y n1 9.575e-17
Cw4 A n9 2.0e-17
.ends case_nand2
