* two-input nor, sized as its sky130_fd_sc_hd twin

.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* series stack, A at the supply and B next to the output
XPA stack A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB Y B stack VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
