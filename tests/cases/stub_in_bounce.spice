* stand-in for adbank_in with thresholds that follow its own supplies
.subckt adbank_in PAD Y IOVDD IOVSS VDD VSS share=0.42 down=0.6 width=0.01 rup=1k rdn=1k
* input stage, high once PAD is share of the local IO supply above IOVSS
bread high_in VSS v = max(min(0.5 + (v(PAD, IOVSS) - share * v(IOVDD, IOVSS)) / width, 1), 0)
* second hv inverter, low at IOVSS and high at IOVDD
bsecond second IOVSS v = v(high_in, VSS) * v(IOVDD, IOVSS)
* level-down stage, high once second is down above VSS
bshift high_core VSS v = max(min(0.5 + (v(second, VSS) - down) / width, 1), 0)
* Y pulled up through rup and down through rdn
bup VDD Y i = v(high_core, VSS) * (v(VDD, VSS) - v(Y, VSS)) / rup
bdown Y VSS i = (1 - v(high_core, VSS)) * v(Y, VSS) / rdn
.ends adbank_in
