module whips__zswp_4 (SLP, VDDV, VGND, VNB, VPB, VPWR);
  input SLP;
  inout VDDV;
  inout VGND, VNB, VPB, VPWR;
endmodule
