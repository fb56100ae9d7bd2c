.subckt narrow_nfet A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
