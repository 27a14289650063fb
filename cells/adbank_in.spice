* adbank_in schematic

.subckt adbank_in PAD Y IOVDD IOVSS VDD VSS

* series resistor
* The rppd is 500 ohm at tt (w 2 um, l 3.6 um), in the form that the kit's LVS extracts.
XR_pad PAD pad_in IOVSS rppd w=2u l=3.6u

* gate-off clamps
* Each clamp is two 8 um fingers around one drain drawn 2 um long, so its drain junction is
* 16 um2 with a 20 um perimeter, as large as a 2 um by 8 um antenna diode. The areas and
* perimeters are those of the layout, given here because the model's default for ng=2 assumes a
* minimum drain and would leave the schematic with a fifth of the drawn junction.
XMN_clamp pad_in IOVSS IOVSS IOVSS sg13_hv_nmos w=16u l=0.45u ng=2 ad=16p pd=20u as=5.44p ps=33.36u
XMP_clamp pad_in IOVDD IOVDD IOVDD sg13_hv_pmos w=16u l=0.4u ng=2 ad=16p pd=20u as=5.44p ps=33.36u

* ratioed input inverter
* The n/p width ratio is 0.8 (1.6u against 2u), chosen with benches/input_threshold.sp on this
* schematic over ratios 0.4 to 1.2. It switches at 1.39 V at tt and 1.32 V at ss, and Y reads
* VIL 1.39 V and VIH 1.39 V at tt, 1.32 V and 1.32 V at ss, near the middle of the 0.8 V to 2.0 V
* window of the input rows.
XMN_in first pad_in IOVSS IOVSS sg13_hv_nmos w=1.6u l=0.45u ng=1
XMP_in first pad_in IOVDD IOVDD sg13_hv_pmos w=2u l=0.4u ng=1

* second inverter
XMN_buf second first IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_buf second first IOVDD IOVDD sg13_hv_pmos w=2u l=0.4u ng=1

* level-down inverter
* The PMOS is four times the NMOS because its gate drive is only VDD, while the NMOS sees IOVDD.
XMN_down core second VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP_down core second VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1

* core-side output inverter
XMN_out Y core VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP_out Y core VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

.ends adbank_in
