`timescale 1ns / 1ps

module bench;
  reg A0, A1, S, CLK, EN;
  wire X, GCLK;
  integer code;

  case_clkmux mux (.A0(A0), .A1(A1), .S(S), .X(X));
  case_clkgate gate (.CLK(CLK), .EN(EN), .GCLK(GCLK));

  initial begin
    for (code = 0; code < 8; code = code + 1) begin
      {S, A1, A0} = code;
      #1 if (X !== (S ? A1 : A0))
        $display("FAIL mux S=%b A1=%b A0=%b X=%b", S, A1, A0, X);
    end

    // enable taken while CLK is low
    CLK = 0;
    EN = 1;
    #1 if (GCLK !== 1'b0) $display("FAIL gate GCLK=%b with CLK low", GCLK);
    CLK = 1;
    #1 if (GCLK !== 1'b1) $display("FAIL gate GCLK=%b, CLK not passed with EN high", GCLK);

    // enable held while CLK is high
    EN = 0;
    #1 if (GCLK !== 1'b1) $display("FAIL gate GCLK=%b, EN reached GCLK while CLK high", GCLK);
    CLK = 0;
    #1 CLK = 1;
    #1 if (GCLK !== 1'b0) $display("FAIL gate GCLK=%b, CLK passed with EN low", GCLK);
    EN = 1;
    #1 if (GCLK !== 1'b0) $display("FAIL gate GCLK=%b, EN reached GCLK while CLK high", GCLK);
    $display("DONE");
    $finish;
  end
endmodule
