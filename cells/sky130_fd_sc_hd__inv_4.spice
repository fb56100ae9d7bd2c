* inverter, drive 4, four fingers sized as its sky130_fd_sc_hd twin

.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
