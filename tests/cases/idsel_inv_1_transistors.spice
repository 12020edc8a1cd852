* ----------------------------------------------------------------------
* idsel_inv_1_transistors.spice  Inverter's transistors without wiring
* ----------------------------------------------------------------------

.subckt idsel_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.54u l=0.45u
XMP Y A VDD VDD sg13_hv_pmos w=1.78u l=0.45u
.ends idsel_inv_1
