// ----------------------------------------------------------------------
// idsel_selff2_1.v  2:1 SEL flip-flop model
// ----------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module idsel_selff2_1 (D0, D1, S, CLK, Q);
  input  D0;
  input  D1;
  input  S;
  input  CLK;
  output Q;

  reg IQ;

  always @(posedge CLK)
    IQ <= S ? D1 : D0;

  buf (Q, IQ);
endmodule
`endcelldefine
