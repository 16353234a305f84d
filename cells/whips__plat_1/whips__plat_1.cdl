* whips__plat_1: static latch, transparent while P is high, with a clocked feedback keeper
.SUBCKT whips__plat_1 D P Q VGND VNB VPB VPWR
* local P inverter
XN0 PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP0 PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* D input inverter; its wide pull-up charges X through the transmission gate
XN1 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP1 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
* transmission gate, open while P is high
XN2 X P DB VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP2 X PB DB VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* clocked keeper, drives X from Q while P is low
XP3 K1 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 X P K1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 X PB K0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 K0 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter, which also closes the storage loop
XN5 Q X VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XP5 Q X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ENDS
