// ----------------------------------------------------------------------
// idsel_tap_1.v  Well and substrate tie model, no logic
// ----------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine
module idsel_tap_1 ();
endmodule
`endcelldefine
