.SUBCKT case_tie VGND VNB VPB VPWR LO
rI12 VGND LO sky130_fd_pr__res_generic_po
.ENDS case_tie
