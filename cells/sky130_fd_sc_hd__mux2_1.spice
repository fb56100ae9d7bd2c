* two-input mux of transmission gates, sized as its sky130_fd_sc_hd twin's inner and output devices

.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
XNS SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

XNA0 A0B A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA0 A0B A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNA1 A1B A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA1 A1B A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* transmission gates in place of the twin's clocked inverters: A0B passes while S is low, A1B while S is high
XNT0 A0B SB M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT0 A0B S M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNT1 A1B S M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 A1B SB M VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

XNX X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX X M VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
