// ----------------------------------------------------------------------
// idsel_inv_1_ansi.v  Inverter model with an ANSI port header
// ----------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module idsel_inv_1 (input A, output Y);
  not (Y, A);
endmodule
`endcelldefine
