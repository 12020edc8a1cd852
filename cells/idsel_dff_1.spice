* ----------------------------------------------------------------------
* idsel_dff_1.spice  Positive-edge D flip-flop, transmission gates
* ----------------------------------------------------------------------

.subckt idsel_dff_1 D CLK Q VDD VSS

* clock inverters
XCKBN CKB CLK VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XCKBP CKB CLK VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1
XCKN  CK  CKB VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XCKP  CK  CKB VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1

* input inverter
XDN DB D VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XDP DB D VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1

* master input gate, open while CLK is low
XMTN DB CKB M VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XMTP DB CK  M VDD sg13_hv_pmos w=0.84u l=0.45u ng=1 m=1

* master inverter and its clocked feedback
XMN  MB M   VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XMP  MB M   VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1
XMFN1 M   CK  MFN VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XMFN2 MFN MB  VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XMFP1 M   CKB MFP VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
XMFP2 MFP MB  VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1

* slave gate, open while CLK is high
XSTN MB CK  S VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XSTP MB CKB S VDD sg13_hv_pmos w=0.84u l=0.45u ng=1 m=1

* slave inverter and its clocked feedback
XSN  SB S   VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XSP  SB S   VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1
XSFN1 S   CKB SFN VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XSFN2 SFN SB  VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XSFP1 S   CK  SFP VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
XSFP2 SFP SB  VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1

* output inverter
XQN Q SB VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1
XQP Q SB VDD VDD sg13_hv_pmos w=1.78u l=0.45u ng=1 m=1
.ends
