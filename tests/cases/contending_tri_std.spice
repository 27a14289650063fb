* stand-in for adbank_tri_std, keeper-held latches and a shifter draw while EN is high
.subckt adbank_tri_std A EN PAD IOVDD IOVSS VDD VSS rpair=1k rkeep=10k clatch=1p ilow=60u ihigh=100u
* latch nodes, each pulled by the keeper towards its off state
cul ul IOVSS {clatch}
rul ul IOVDD {rkeep}
cuh uh IOVSS {clatch}
ruh uh IOVSS {rkeep}
cdl dl IOVSS {clatch}
rdl dl IOVSS {rkeep}
cdh dh IOVSS {clatch}
rdh dh IOVDD {rkeep}
* final pair, the pull-up on while ul is low and the pull-down on while dl is high
bup IOVDD PAD i = max(min(v(IOVDD, ul), 1), 0) * v(IOVDD, PAD) / {rpair}
bdown PAD IOVSS i = max(min(v(dl, IOVSS), 1), 0) * v(PAD, IOVSS) / {rpair}
* IOVDD draw of a shifter driven against its latch, present only with EN high, unequal for the two levels of A
benable enable VSS v = max(min(v(EN, VSS) / 0.6, 1), 0)
bhigh high VSS v = max(min(v(A, VSS) / 0.6, 1), 0)
bcontend IOVDD IOVSS i = v(enable, VSS) * (v(high, VSS) * {ihigh} + (1 - v(high, VSS)) * {ilow})
.ends adbank_tri_std
