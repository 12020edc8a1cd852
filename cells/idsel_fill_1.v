// ----------------------------------------------------------------------
// idsel_fill_1.v  Spacer model, no logic
// ----------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module idsel_fill_1 ();
endmodule
`endcelldefine
