* kit_tristate, PAD leakage and capacitance with the driver off, adbank's or the kit's

* The driver is the subcircuit kit_tristate (A EN PAD IOVDD IOVSS VDD VSS) that adbank/kit.py writes around either cell.

.param ramp_low = 0.5
.param ramp_high = 2.8
.param ramp_start = 30n
.param ramp_end = 40n

.csparam half_core = {vdd/2}
.csparam half_io = {vddio/2}
.csparam swing = {ramp_high - ramp_low}
.csparam ramp_from = {ramp_start}
.csparam ramp_settled = {ramp_end + 5n}

* supplies
vio iovdd 0 dc {vddio}
vcore vdd 0 dc {vdd}

* set the level shifters, then turn the driver off
* A pulses high and low with EN high, so both latches have switched once before EN falls at 12 ns.
* The sources on PAD hold it against the driver until then.
vset a_set 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
voff en_off 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)

* leakage, PAD held at 0 V and at IOVDD
xleak_low a_set en_off pad_leak_low iovdd 0 vdd 0 kit_tristate
vleak_low pad_leak_low 0 dc 0
xleak_high a_set en_off pad_leak_high iovdd 0 vdd 0 kit_tristate
vleak_high pad_leak_high 0 dc {vddio}

* capacitance, PAD ramped inside the rails
* The ramp stays 0.2 V or more inside both rails at every corner, so the ESD diodes do not conduct.
xcap a_set en_off pad_cap iovdd 0 vdd 0 kit_tristate
vramp pad_cap 0 pwl(0 {ramp_low} {ramp_start} {ramp_low} {ramp_end} {ramp_high})

* delays at 10 pF, EN high, 1.2 V edges of 100 ps
* A first pulses high and low, so the level shifters are set before the measured edges at 20 and 60 ns.
vedge a_edge 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
xedge a_edge vdd pad_edge iovdd 0 vdd 0 kit_tristate
cload pad_edge 0 10p

.control
tran 10p 100n 0 10p

* leakage into PAD, the negative of each holding source's current
meas tran source_low find i(vleak_low) at=ramp_from
meas tran source_high find i(vleak_high) at=ramp_from
let leak_low_ua = -source_low * 1e6
let leak_high_ua = -source_high * 1e6
let magnitudes = vector(2)
let magnitudes[0] = abs(leak_low_ua)
let magnitudes[1] = abs(leak_high_ua)
let leak_ua = vecmax(magnitudes)

* charge delivered into PAD over the ramp and its settling
meas tran ramp_charge integ i(vramp) from=ramp_from to=ramp_settled
let pad_cap_ff = -ramp_charge / swing * 1e15

* delays of the measured edges
meas tran tplh trig v(a_edge) val=half_core rise=1 td=15n targ v(pad_edge) val=half_io rise=1 td=15n
meas tran tphl trig v(a_edge) val=half_core fall=1 td=55n targ v(pad_edge) val=half_io fall=1 td=55n
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9

echo "leak_low_ua = $&leak_low_ua"
echo "leak_high_ua = $&leak_high_ua"
echo "leak_ua = $&leak_ua"
echo "pad_cap_ff = $&pad_cap_ff"
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
.endc
.end
