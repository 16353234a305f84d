* whips__tspcpf_1: rising-edge TSPC flop, SLP high clears Q and forces X, Y and QB
.SUBCKT whips__tspcpf_1 CLK D SLP Q VDDV VGND VNB VPB VPWR VSSV
* sleep cut-off of the stage 1 pull-up and the Y precharge
XP0 S SLP VDDV VPB sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15
* stage 1: X follows D inverted while CLK is low
XP1 A D S VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XP2 X CLK A VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XN1 X D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN0 X SLP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2: Y precharged while CLK is low, evaluated on the rising edge
XP3 Y CLK S VPB sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15
XN2 Y X C VNB sky130_fd_pr__nfet_01v8 w=2.44 l=0.15
XN3 C CLK VSSV VNB sky130_fd_pr__nfet_01v8 w=3.25 l=0.15
XN6 Y SLP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 3
XP4 QB Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15
XN4 QB CLK E VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XN5 E Y VSSV VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
* output inverter
XP5 Q QB VDDV VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XN7 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
* QB keeper, active while CLK is low
XP6 H CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 QB Q H VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN8 QB Q E VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y keeper, active while CLK is high; the pull-up lets go while X is high
XP8 G QB VDDV VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP9 Y X G VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN9 Y QB F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 F CLK VSSV VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* X keeper, holds X low while Y is high and CLK is high, on its own clocked foot
XN11 X Y K VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XN12 K CLK VSSV VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
