* continuation before any element
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.SUBCKT case_inv A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS case_inv
