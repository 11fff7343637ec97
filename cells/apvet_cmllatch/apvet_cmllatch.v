// differential MOS CML latch: Q follows D while CLK is high and holds while CLK is low
module apvet_cmllatch (D, DB, CLK, CLKB, Q, QB, VBN, VDD, VSS);
  input D;
  input DB;
  input CLK;
  input CLKB;
  output reg Q;
  output reg QB;
  input VBN;
  inout VDD;
  inout VSS;

  always @(*)
    if (CLK && !CLKB) begin
      Q = D;
      QB = DB;
    end
endmodule
