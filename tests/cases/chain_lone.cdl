* two inverters in a chain with a lone nfet beside them
.SUBCKT chain_lone A B Q Z VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN3 Q B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
