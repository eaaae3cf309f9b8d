* four inverters with hdll inv_1's nfet and a pfet of width {wp} um; the pair is N1 to N3
.subckt sizing_pair IN OUT VGND VNB VPB VPWR
XN1 N1 IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XP1 N1 IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.18 sa=0.265 sb=0.265 sd=0.28
XN2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.18 sa=0.265 sb=0.265 sd=0.28
XN3 N3 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XP3 N3 N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.18 sa=0.265 sb=0.265 sd=0.28
XN4 OUT N3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XP4 OUT N3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.18 sa=0.265 sb=0.265 sd=0.28
.ends
