// Rising-edge flop with asynchronous clear: SLP high clears Q
module whips__tspcpf_1 (CLK, D, SLP, Q, VDDV, VGND, VNB, VPB, VPWR, VSSV);
  input CLK, D, SLP;
  output Q;
  inout VDDV, VGND, VNB, VPB, VPWR, VSSV;

  reg state;

  always @(posedge CLK or posedge SLP)
    if (SLP)
      state <= 1'b0;
    else
      state <= D;

  assign Q = state;
endmodule
