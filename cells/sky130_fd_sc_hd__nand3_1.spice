* three-input nand, sized as its sky130_fd_sc_hd twin

.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* series stack, A next to the output
XNA Y A stack1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB stack1 B stack2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC stack2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
