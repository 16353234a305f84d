* master-slave flop with clock inverters, with the devices and sizes of the kit's dfxtp_1
* (its 0.36 um special nfets drawn as 0.42 um nfet_01v8), a density case of the layout generator
.SUBCKT msflop CLK D Q VGND VNB VPB VPWR
* clock inverters
XN1 CB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 CB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN2 CT CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 CT CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* D inverter
XN3 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master transmission gate and master
XN4 DB CB M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 DB CT M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP5 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XN6 M CT N6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 N6 MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 M CB P6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 P6 MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave transmission gate and slave
XN8 MB CT S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 MB CB S VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN9 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP9 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN10 S CB N10 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11 N10 SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP10 S CT P10 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP11 P10 SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XN12 Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP12 Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
