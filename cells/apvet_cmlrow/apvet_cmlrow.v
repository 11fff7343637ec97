// the CML row: two differential latches on one bias cell, each transparent while its CLK is high
module apvet_cmlrow (IREF, D0, DB0, CLK0, CLKB0, Q0, QB0, D1, DB1, CLK1, CLKB1, Q1, QB1, VDD,
                     VSS);
  input IREF;
  input D0;
  input DB0;
  input CLK0;
  input CLKB0;
  output reg Q0;
  output reg QB0;
  input D1;
  input DB1;
  input CLK1;
  input CLKB1;
  output reg Q1;
  output reg QB1;
  inout VDD;
  inout VSS;

  always @(*)
    if (CLK0 && !CLKB0) begin
      Q0 = D0;
      QB0 = DB0;
    end

  always @(*)
    if (CLK1 && !CLKB1) begin
      Q1 = D1;
      QB1 = DB1;
    end
endmodule
