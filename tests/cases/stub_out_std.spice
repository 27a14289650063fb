* stand-in for adbank_out_std, two switched resistors
.subckt adbank_out_std A PAD IOVDD IOVSS VDD VSS rup=50 rdn=60 tau=1n cpad=1f
* share of the input swing, held between 0 and 1 and slewed by an RC
bshare raw VSS v = max(min(v(A, VSS) / v(VDD, VSS), 1), 0)
rshare raw share 1k
cshare share VSS {tau / 1k}
* pull-up from IOVDD and pull-down to IOVSS
bup IOVDD PAD i = v(share, VSS) * v(IOVDD, PAD) / rup
bdown PAD IOVSS i = (1 - v(share, VSS)) * v(PAD, IOVSS) / rdn
* junction capacitance from PAD to IOVSS
cpad PAD IOVSS {cpad}
.ends adbank_out_std
