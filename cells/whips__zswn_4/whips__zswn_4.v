module whips__zswn_4 (SLP_B, VSSV, VPWR, VGND, VPB, VNB);
  input SLP_B;
  inout VSSV;
  inout VPWR, VGND, VPB, VNB;
endmodule
