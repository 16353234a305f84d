* header switch: four pfet_01v8 fingers of 1 um at L = 0.25 um from VPWR to VDDV
.SUBCKT whips__zswp_4 SLP VDDV VGND VNB VPB VPWR
XM1 VDDV SLP VPWR VPB sky130_fd_pr__pfet_01v8 w=4 l=0.25
.ENDS
