* whips__pgen_1: a pulse on P at each rising CLK at which the latched EN is high
.SUBCKT whips__pgen_1 CLK EN P VGND VNB VPB VPWR
* clock inverter of the enable latch
XN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* enable latch, transparent while CLK is low
XP1 E1 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XP2 ENB CLK E1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN1 ENB CKB E0 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN2 E0 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN3 ENL ENB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 ENL ENB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* clocked keeper, holds ENB while CLK is high
XP4 K1 ENL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP5 ENB CKB K1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 ENB CLK K0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 K0 ENL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* gated clock, low from a rising CLK while ENL is high
XP6 G CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 G ENL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN6 G CLK G0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 G0 ENL VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* width chain: three inverters from G
XN8 D1 G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 D1 G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN9 D2 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP9 D2 D1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN10 D3 D2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP10 D3 D2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* ARM is high while a pulse may start
XN11 ARM D3 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP11 ARM D3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* PB low while CLK, ARM and ENL are all high; CLK sits next to PB, so the stack
* below it is already discharged when CLK rises
XP12 PB ENL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP13 PB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP14 PB ARM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
XN12 P1 ENL VGND VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15
XN13 PB CLK P0 VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15
XN14 P0 ARM P1 VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15
* P driver
XN15 P PB VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XP15 P PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15
.ENDS
