* ----------------------------------------------------------------------
* idsel_inv_1_open_output.spice  Inverter whose drains miss its output
* ----------------------------------------------------------------------

.subckt idsel_inv_1 A Y VDD VSS
X0 n1 A VSS VSS sg13_hv_nmos ad=0.1836p pd=1.76u as=0.1836p ps=1.76u w=0.54u l=0.45u pre_layout=0
X1 n1 A VDD VDD sg13_hv_pmos ad=0.6052p pd=4.24u as=0.6052p ps=4.24u w=1.78u l=0.45u pre_layout=0
Cw0 VDD Y 1.4569e-16
Cw1 VSS Y 2.2294e-16
.ends idsel_inv_1
