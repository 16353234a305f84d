// Pulse generator: EN passes a latch while CLK is low, and each rising CLK with the
// latched enable high gives a pulse on P of width PULSE
module whips__pgen_1 (CLK, EN, P, VGND, VNB, VPB, VPWR);
  input CLK, EN;
  output P;
  inout VGND, VNB, VPB, VPWR;

  parameter PULSE = 0.15;

  reg enable;
  reg pulse;

  always @*
    if (!CLK)
      enable = EN;

  initial pulse = 1'b0;

  always @(posedge CLK)
    if (enable) begin
      pulse <= 1'b1;
      pulse <= #(PULSE) 1'b0;
    end

  assign P = pulse;
endmodule
