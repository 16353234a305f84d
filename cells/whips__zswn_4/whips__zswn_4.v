// Footer switch: VSSV follows VGND while SLP_B is high and floats in sleep
module whips__zswn_4 (SLP_B, VGND, VNB, VPB, VPWR, VSSV);
  input SLP_B;
  inout VGND, VNB, VPB, VPWR;
  inout VSSV;

  bufif1 (VSSV, VGND, SLP_B);
endmodule
