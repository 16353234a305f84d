* clock gate, a low-transparent enable latch and an AND, with the devices and sizes of the kit's
* dlclkp_1 (its 0.39 um special nfet drawn as 0.42 um nfet_01v8), a density case of the layout generator
.SUBCKT clkgate CLK EN GCLK VGND VNB VPB VPWR
* clock inverters
XN1 CB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 CB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN2 CT CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 CT CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* clocked input stage
XN3 M CT N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 N3 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 M CB P3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 P3 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* forward inverter
XN5 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP5 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* clocked keeper
XN6 M CB N6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 N6 MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 M CT P6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 P6 MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND of the latch and the clock
XN8 GN MB N8 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 N8 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 GN MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XP9 GN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter
XN10 GCLK GN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP10 GCLK GN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
