* positive latch with D and clock inverters, with the devices and sizes of the kit's dlxtp_1
* (its 0.36 um special nfets drawn as 0.42 um nfet_01v8), a density case of the layout generator
.SUBCKT dlatch D G Q VGND VNB VPB VPWR
* clock inverters
XN1 GB G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 GB G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN2 GT GB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 GT GB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* D inverter
XN3 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* clocked input stage
XN4 M GT N4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 N4 DB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 M GB P4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP5 P4 DB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* forward inverter
XN6 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP6 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* clocked keeper
XN7 M GB N7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 N7 MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 M GT P7 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP8 P7 MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XN9 Q MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP9 Q MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
