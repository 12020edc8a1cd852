// ----------------------------------------------------------------------
// idsel_inv_1_specify.v  Inverter model with a hand-written specify block
// ----------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module idsel_inv_1 (A, Y);
  input  A;
  output Y;

  not (Y, A);

  specify
    (A => Y) = (0.100, 0.100);
  endspecify
endmodule
`endcelldefine
