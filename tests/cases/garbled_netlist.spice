* a device line cut short
.subckt nokit_inv A VGND VNB VPB VPWR Y
XN Y A VGND
.ends
