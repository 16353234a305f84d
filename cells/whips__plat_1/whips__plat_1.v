// Static latch, transparent while P is high
module whips__plat_1 (D, P, Q, VGND, VNB, VPB, VPWR);
  input D, P;
  output Q;
  inout VGND, VNB, VPB, VPWR;

  reg state;

  always @*
    if (P)
      state = D;

  assign Q = state;
endmodule
