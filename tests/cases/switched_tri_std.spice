* stand-in for adbank_tri_std, an ideal switched-resistor tri-state driver with input loads
.subckt adbank_tri_std A EN PAD IOVDD IOVSS VDD VSS rup=500 rdn=400 rleakup=100meg rleakdn=400meg
+ cin=10f cen=20f cpad=1p
* input loads
ca A VSS {cin}
cen EN VSS {cen}
* enable and data as shares of VDD held between 0 and 1, so each switch follows its input ramp
bon on VSS v = max(min(v(EN, VSS) / v(VDD, VSS), 1), 0)
bhigh high VSS v = max(min(v(A, VSS) / v(VDD, VSS), 1), 0)
* pull-up from IOVDD and pull-down to IOVSS, both off while EN is low
bup IOVDD PAD i = v(on, VSS) * v(high, VSS) * v(IOVDD, PAD) / {rup}
bdown PAD IOVSS i = v(on, VSS) * (1 - v(high, VSS)) * v(PAD, IOVSS) / {rdn}
* off-state leakage and the capacitance of PAD
rleakup IOVDD PAD {rleakup}
rleakdn PAD IOVSS {rleakdn}
cpad PAD IOVSS {cpad}
.ends adbank_tri_std
