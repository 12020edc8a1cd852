* ----------------------------------------------------------------------
* idsel_tap_1.spice  Well and substrate ties, no devices
* ----------------------------------------------------------------------

.subckt idsel_tap_1 VDD VSS
.ends
