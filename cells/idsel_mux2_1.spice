* ----------------------------------------------------------------------
* idsel_mux2_1.spice  2:1 multiplexer, transmission-gate selector
* ----------------------------------------------------------------------

.subckt idsel_mux2_1 A0 A1 S X VDD VSS

* input inverters
XA0N A0B A0 VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XA0P A0B A0 VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1
XA1N A1B A1 VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XA1P A1B A1 VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1

* select inverters, so that S sees one gate load
XSBN SB S  VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XSBP SB S  VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1
XSSN SS SB VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XSSP SS SB VDD VDD sg13_hv_pmos w=1.00u l=0.45u ng=1 m=1

* selector, A0 while S is low and A1 while S is high
XT0N A0B SB XB VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XT0P A0B SS XB VDD sg13_hv_pmos w=0.78u l=0.45u ng=1 m=1
XT1N A1B SS XB VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XT1P A1B SB XB VDD sg13_hv_pmos w=0.78u l=0.45u ng=1 m=1

* output inverter
XXN X XB VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XXP X XB VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1
.ends
