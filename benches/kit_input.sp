* kit_input, switching point, PAD capacitance and delay of an input cell, adbank's or the kit's

* The receiver is the subcircuit kit_input (PAD Y IOVDD IOVSS VDD VSS) that adbank/kit.py writes around either cell.

.param ramp_low = 0.5
.param ramp_high = 2.8
.param ramp_start = 5n
.param ramp_end = 15n

.csparam half_core = {vdd/2}
.csparam half_io = {vddio/2}
.csparam top_io = {vddio}
.csparam swing = {ramp_high - ramp_low}
.csparam ramp_from = {ramp_start}
.csparam ramp_settled = {ramp_end + 5n}

* supplies
vio iovdd 0 dc {vddio}
vcore vdd 0 dc {vdd}

* switching point, PAD swept with Y open
vsweep pad_sweep 0 dc 0
xsweep pad_sweep y_sweep iovdd 0 vdd 0 kit_input

* capacitance, PAD ramped inside the rails with Y open
* The ramp stays 0.2 V or more inside both rails at every corner, so the ESD diodes do not conduct.
vramp pad_cap 0 pwl(0 {ramp_low} {ramp_start} {ramp_low} {ramp_end} {ramp_high})
xcap pad_cap y_cap iovdd 0 vdd 0 kit_input

* delays at 0.2 pF, PAD edges of 100 ps from 0 V to IOVDD
vedge pad_edge 0 pwl(0 0 5n 0 5.1n {vddio} 25n {vddio} 25.1n 0)
xedge pad_edge y_edge iovdd 0 vdd 0 kit_input
cload y_edge 0 0.2p

.control

* sweep PAD up and down in 1 mV steps
dc vsweep 0 $&top_io 1m
meas dc switch_up find v(pad_sweep) when v(y_sweep)=half_core rise=1
set switch_rising = "$&switch_up"
dc vsweep $&top_io 0 -1m
meas dc switch_down find v(pad_sweep) when v(y_sweep)=half_core fall=1
let switch_rise_v = $switch_rising
let switch_fall_v = switch_down
let switch_v = (switch_rise_v + switch_fall_v) / 2
echo "switch_rise_v = $&switch_rise_v"
echo "switch_fall_v = $&switch_fall_v"
echo "switch_v = $&switch_v"

* run the ramp and the edges
tran 5p 45n 0 5p

* charge delivered into PAD over the ramp and its settling
meas tran ramp_charge integ i(vramp) from=ramp_from to=ramp_settled
let pad_cap_ff = -ramp_charge / swing * 1e15

* delays from 50 % of PAD to 50 % of Y
meas tran tplh trig v(pad_edge) val=half_io rise=1 targ v(y_edge) val=half_core rise=1
meas tran tphl trig v(pad_edge) val=half_io fall=1 targ v(y_edge) val=half_core fall=1
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
let tp_ns = (tplh_ns + tphl_ns) / 2

echo "pad_cap_ff = $&pad_cap_ff"
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "tp_ns = $&tp_ns"
.endc
.end
