* and-or-invert, two-input and into a two-input nor, sized as its sky130_fd_sc_hd twin

.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
* series stack, A1 next to the output
XNA1 Y A1 stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2 stack A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* A1 and A2 in parallel from the supply, B1 between them and the output
XPA1 inner A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPA2 inner A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB1 Y B1 inner VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
