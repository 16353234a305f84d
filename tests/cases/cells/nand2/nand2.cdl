* two-input NAND at the kit's nand2_1 sizes
.SUBCKT nand2 A B Y VGND VNB VPB VPWR
XN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
