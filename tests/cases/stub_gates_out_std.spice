* stand-in for adbank_out_std whose final gates follow fixed ramps, for the crossing deck
* A rises at 5 ns: gn falls from 6 to 7 ns and gp from 6.5 to 8.5 ns.
* A falls at 45 ns: gp rises from 46 to 46.5 ns and gn from 46.2 to 48.2 ns.
.subckt adbank_out_std A PAD IOVDD IOVSS VDD VSS
bgn gn IOVSS v = v(IOVDD, IOVSS) * pwl(time, 0, 1, 6n, 1, 7n, 0, 46.2n, 0, 48.2n, 1)
bgp gp IOVSS v = v(IOVDD, IOVSS) * pwl(time, 0, 1, 6.5n, 1, 8.5n, 0, 46n, 0, 46.5n, 1)
rpad PAD IOVSS 1k
ra A VSS 1meg
.ends adbank_out_std
