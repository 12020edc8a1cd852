* ----------------------------------------------------------------------
* idsel_selff2_1.spice  2:1 SEL flip-flop with steered clocks
* ----------------------------------------------------------------------

.subckt idsel_selff2_1 D0 D1 S CLK Q VDD VSS

* clock inverters, twice and three times the D flip-flop's
XCKBN CKB CLK VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=2 m=1
XCKBP CKB CLK VDD VDD sg13_hv_pmos w=3.56u l=0.45u ng=2 m=1
XCKN  CK  CKB VSS VSS sg13_hv_nmos w=1.62u l=0.45u ng=3 m=1
XCKP  CK  CKB VDD VDD sg13_hv_pmos w=5.34u l=0.45u ng=3 m=1

* select complement for the steering gates
XSBN SB S VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XSBP SB S VDD VDD sg13_hv_pmos w=1.00u l=0.45u ng=1 m=1

* G0 is CKB while S is low and VSS while S is high
XG0N  CKB SB G0  VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XG0P  CKB S  G0  VDD sg13_hv_pmos w=1.00u l=0.45u ng=1 m=1
XG0R  G0  S  VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1

* G0B inverts G0 onto CK, so it is CK while G0 is high and VDD otherwise
XG0BN G0B G0 CK  VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XG0BP G0B G0 VDD VDD sg13_hv_pmos w=1.00u l=0.45u ng=1 m=1

* G1B is CK while S is high and VDD while S is low
XG1N  CK  S  G1B VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XG1P  CK  SB G1B VDD sg13_hv_pmos w=1.00u l=0.45u ng=1 m=1
XG1R  G1B S  VDD VDD sg13_hv_pmos w=1.00u l=0.45u ng=1 m=1

* G1 inverts G1B onto CKB, helped low by an NMOS from CKB while S is high
XG1BN G1 G1B VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XG1BP G1 G1B CKB VDD sg13_hv_pmos w=1.00u l=0.45u ng=1 m=1
XG1C  G1 S   CKB VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1

* input inverters
XD0N D0B D0 VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XD0P D0B D0 VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1
XD1N D1B D1 VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XD1P D1B D1 VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1

* master input gates, one open while CLK is low
XM0N D0B G0  M VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XM0P D0B G0B M VDD sg13_hv_pmos w=1.00u l=0.45u ng=1 m=1
XM1N D1B G1  M VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XM1P D1B G1B M VDD sg13_hv_pmos w=1.00u l=0.45u ng=1 m=1

* master inverter and its clocked feedback
XMN  MB M   VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XMP  MB M   VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1
XMFN1 M   CK  MFN VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XMFN2 MFN MB  VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XMFP1 M   CKB MFP VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
XMFP2 MFP MB  VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1

* slave gate, open while CLK is high
XSTN MB CK  SL VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XSTP MB CKB SL VDD sg13_hv_pmos w=0.84u l=0.45u ng=1 m=1

* slave inverter and its clocked feedback
XSN  SLB SL  VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XSP  SLB SL  VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1
XSFN1 SL  CKB SFN VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XSFN2 SFN SLB VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XSFP1 SL  CK  SFP VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
XSFP2 SFP SLB VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1

* output inverter
XQN Q SLB VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XQP Q SLB VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1
.ends
