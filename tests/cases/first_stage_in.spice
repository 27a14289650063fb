* stand-in for the extracted adbank_in, the kit's first inverter followed by an ideal comparator
.subckt adbank_in PAD Y IOVDD IOVSS VDD VSS
X5 first pad_in IOVSS IOVSS sg13_hv_nmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=0.45u pre_layout=0
X7 first pad_in IOVDD IOVDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
R0 PAD pad_in 500
* Y high once first falls below IOVDD/2, linear over 0.1 V
bY Y VSS v = v(VDD, VSS) * max(min(0.5 - (v(first, IOVSS) - v(IOVDD, IOVSS) / 2) / 0.1, 1), 0)
.ends adbank_in
