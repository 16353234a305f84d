* footer switch: four nfet_01v8_lvt fingers of 0.45 um from VSSV to VGND
.SUBCKT whips__zswn_4 SLP_B VGND VNB VPB VPWR VSSV
XM1 VSSV SLP_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15
.ENDS
