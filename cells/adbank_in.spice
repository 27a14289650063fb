* adbank_in schematic

.subckt adbank_in PAD Y IOVDD IOVSS VDD VSS

* series resistor and clamps
XR_pad PAD pad_in IOVSS rppd w=2u l=3.6u
XD_n IOVSS pad_in dantenna w=2u l=8u
XD_p pad_in IOVDD dpantenna w=2u l=8u

* ratioed input inverter
XMN_in first pad_in IOVSS IOVSS sg13_hv_nmos w=1.6u l=0.45u ng=1
XMP_in first pad_in IOVDD IOVDD sg13_hv_pmos w=2u l=0.4u ng=1

* second inverter
XMN_buf second first IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_buf second first IOVDD IOVDD sg13_hv_pmos w=2u l=0.4u ng=1

* level-down inverter
XMN_down core second VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_down core second VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1

* core-side output inverter
XMN_out Y core VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP_out Y core VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

.ends adbank_in
