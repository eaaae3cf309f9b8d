* own case: m kept, mult ignored, $ comments and a continued port list
.SUBCKT case_nand2 A B VGND VNB VPB VPWR
+ Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A mid VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=4 sa=0.265 $ upper nfet
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1 mid B VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=3 sa=0.265
+ sb=0.265 sd=0.28 nf=1 topography=normal area=0.063 perim=1.14
$ pull-up pair
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 nf=2 topography=normal area=0.063 perim=1.14
MMP1 Y B VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 nf=2 topography=normal area=0.063 perim=1.14
.ENDS case_nand2
