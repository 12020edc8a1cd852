// ----------------------------------------------------------------------
// idsel_inv_1_comment.v  Inverter model, comment naming a direction
// ----------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module idsel_inv_1 (A, Y);
  input  A;
  output Y; // was: input Y;

  not (Y, A);
endmodule
`endcelldefine
