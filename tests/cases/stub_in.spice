* stand-in for adbank_in, a linear comparator and two switched resistors
.subckt adbank_in PAD Y IOVDD IOVSS VDD VSS threshold=1.4 width=0.2 low=0 high=1 rup=1k rdn=1k
* share of the swing above the threshold, linear over width and held between 0 and 1
bshare share VSS v = max(min(0.5 + (v(PAD, IOVSS) - threshold) / width, 1), 0)
* first inverter, crossing IOVDD/2 exactly at the threshold
bfirst first IOVSS v = (1 - v(share, VSS)) * v(IOVDD, IOVSS)
* Y pulled up through rup towards high * VDD and down through rdn towards low * VDD
bup VDD Y i = v(share, VSS) * (high * v(VDD, VSS) - v(Y, VSS)) / rup
bdown Y VSS i = (1 - v(share, VSS)) * (v(Y, VSS) - low * v(VDD, VSS)) / rdn
.ends adbank_in
