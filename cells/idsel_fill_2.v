// ----------------------------------------------------------------------
// idsel_fill_2.v  Spacer model, no logic
// ----------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module idsel_fill_2 ();
endmodule
`endcelldefine
