// Header switch: VDDV follows VPWR while SLP is low and floats in sleep
module whips__zswp_4 (SLP, VDDV, VGND, VNB, VPB, VPWR);
  input SLP;
  inout VDDV;
  inout VGND, VNB, VPB, VPWR;

  bufif0 (VDDV, VPWR, SLP);
endmodule
