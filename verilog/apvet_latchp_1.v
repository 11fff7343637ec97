`timescale 1ns / 1ps

module apvet_latchp_1 (D, CLK, Q);
  input D;
  input CLK;
  output Q;
  reg state;

  always @(*)
    if (CLK)
      state = D;

  assign Q = state;
endmodule
