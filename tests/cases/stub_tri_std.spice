* stand-in for adbank_tri_std, two switched resistors enabled by EN
.subckt adbank_tri_std A EN PAD IOVDD IOVSS VDD VSS rup=50 rdn=60 tau=1n cpad=1f rleakup=1e15 rleakdn=1e15
* shares of the input and enable swings, held between 0 and 1 and slewed by an RC
bshare raw VSS v = max(min(v(A, VSS) / v(VDD, VSS), 1), 0)
rshare raw share 1k
cshare share VSS {tau / 1k}
benable raw_enable VSS v = max(min(v(EN, VSS) / v(VDD, VSS), 1), 0)
renable raw_enable enable 1k
cenable enable VSS {tau / 1k}
* pull-up from IOVDD and pull-down to IOVSS, both off with EN low
bup IOVDD PAD i = v(enable, VSS) * v(share, VSS) * v(IOVDD, PAD) / rup
bdown PAD IOVSS i = v(enable, VSS) * (1 - v(share, VSS)) * v(PAD, IOVSS) / rdn
* Off-state leakage of the pull-up shows with A high only, and of the pull-down with A low only,
* so that a bench which holds A at one level misses one of them.
bleakup IOVDD PAD i = (1 - v(enable, VSS)) * v(share, VSS) * v(IOVDD, PAD) / rleakup
bleakdn PAD IOVSS i = (1 - v(enable, VSS)) * (1 - v(share, VSS)) * v(PAD, IOVSS) / rleakdn
* junction capacitance from PAD to IOVSS
cpad PAD IOVSS {cpad}
.ends adbank_tri_std
