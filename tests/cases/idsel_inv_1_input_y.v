// ----------------------------------------------------------------------
// idsel_inv_1_input_y.v  Inverter model that declares its output an input
// ----------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module idsel_inv_1 (A, Y);
  input A;
  input Y;
endmodule
`endcelldefine
