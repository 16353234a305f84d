* routing case: whips__tspcpf_1 without its forcing devices, on the real rails, no clear; the clock-to-Q reference of that flop
.SUBCKT tspcnf CLK D Q VGND VNB VPB VPWR
* stage 1: X follows D inverted while CLK is low
XP1 A D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 X CLK A VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 X D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2: Y precharged while CLK is low, evaluated on the rising edge
XP3 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XN2 Y X C VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15
XN3 C CLK VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
* stage 3
XP4 QB Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15
XN4 QB CLK E VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XN5 E Y VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
* output inverter
XP5 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XN7 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
* QB keeper, active while CLK is low
XP6 H CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 QB Q H VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN8 QB Q E VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y keeper, active while CLK is high; the pull-up lets go while X is high
XP8 G QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP9 Y X G VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN9 Y QB F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* X keeper, holds X low while Y is high and CLK is high
XN11 X Y C VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ENDS
