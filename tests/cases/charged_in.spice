* stand-in for adbank_in, fixed capacitors on PAD and its inner node, Y held low
.subckt adbank_in PAD Y IOVDD IOVSS VDD VSS
* series resistor and inner node
rpad PAD pad_in 500
cpad PAD IOVSS 30f
cinner_low pad_in IOVSS 25f
cinner_high pad_in IOVDD 15f
* Y tied low through a resistor
ry Y VSS 1k
.ends adbank_in
