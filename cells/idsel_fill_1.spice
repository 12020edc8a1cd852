* ----------------------------------------------------------------------
* idsel_fill_1.spice  Spacer of 1 site, no devices
* ----------------------------------------------------------------------

.subckt idsel_fill_1 VDD VSS
.ends
