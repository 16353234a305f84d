* routing case shaped like a TSPC flop: three clocked stages, an output inverter,
* an SLP inverter, forcing devices and weak keepers on the dynamic nodes
.SUBCKT tspc CLK D SLP Q VDDV VGND VNB VPB VPWR VSSV
* SLP inverter
XN1 SLPB SLP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 SLPB SLP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input stage, cut off and pulled low by SLP
XP2 A SLP VDDV VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP3 B D A VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP4 X CLK B VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN2 X D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 X SLP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* precharge stage
XP5 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN4 Y X C VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 C CLK VSSV VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output stage, forced high by SLP
XP6 QB Y VDDV VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN6 QB CLK E VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 E Y VSSV VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 QB SLPB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XN8 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP8 Q QB VDDV VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* weak keepers
XP9 X Y VDDV VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XN9 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XP10 Y QB VDDV VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XP11 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XN10 QB Q VSSV VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ENDS
