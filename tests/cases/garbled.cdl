* a device line with a missing node
.SUBCKT garbled A Y VGND VNB VPB VPWR
XM1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
