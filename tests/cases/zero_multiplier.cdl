.SUBCKT case_inv A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=0 w=0.65 l=0.15 mult=1
.ENDS case_inv
