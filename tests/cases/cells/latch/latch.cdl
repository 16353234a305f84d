* transmission-gate latch, transparent while P is high, with a clocked feedback keeper
.SUBCKT latch D P Q VGND VNB VPB VPWR
* clock inverter
XN1 PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* input transmission gate
XN2 X P D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 X PB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* forward inverter
XN3 QB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 QB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* clocked keeper, driving X while P is low
XN4 K1 QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 X PB K1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 K2 QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP5 X P K2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XN6 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP6 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
