* ----------------------------------------------------------------------
* idsel_fill_2.spice  Spacer of 2 sites, no devices
* ----------------------------------------------------------------------

.subckt idsel_fill_2 VDD VSS
.ends
