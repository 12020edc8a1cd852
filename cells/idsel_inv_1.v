// ----------------------------------------------------------------------
// idsel_inv_1.v  Inverter model
// ----------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module idsel_inv_1 (A, Y);
  input  A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
