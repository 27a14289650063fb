* input_threshold, thresholds and first switching point of adbank_in

.csparam low_core = {0.1*vdd}
.csparam high_core = {0.9*vdd}
.csparam half_io = {vddio/2}
.csparam top_io = {vddio}

* supplies
vio iovdd 0 dc {vddio}
vcore vdd 0 dc {vdd}

* PAD swept, Y open
vpad pad 0 dc 0
xin pad y iovdd 0 vdd 0 adbank_in

.control
set num_threads=1

* Y counts as low below 10 % of VDD and as high above 90 %.
* The switching point is where the first inverter's output (node first) crosses IOVDD/2.

* sweep PAD up in 1 mV steps
dc vpad 0 $&top_io 1m
meas dc vil_up find v(pad) when v(y)=low_core rise=1
meas dc vih_up find v(pad) when v(y)=high_core rise=1
meas dc switch_up find v(pad) when v(xin.first)=half_io fall=1
set vil_rising = "$&vil_up"
set vih_rising = "$&vih_up"
set switch_rising = "$&switch_up"

* sweep PAD down
dc vpad $&top_io 0 -1m
meas dc vil_down find v(pad) when v(y)=low_core fall=1
meas dc vih_down find v(pad) when v(y)=high_core fall=1
meas dc switch_down find v(pad) when v(xin.first)=half_io rise=1

* take the worse direction, and the mean for the switching point
let lows = vector(2)
let lows[0] = $vil_rising
let lows[1] = vil_down
let highs = vector(2)
let highs[0] = $vih_rising
let highs[1] = vih_down
let vil_v = vecmin(lows)
let vih_v = vecmax(highs)
let switch_v = ($switch_rising + switch_down) / 2
echo "vil_v = $&vil_v"
echo "vih_v = $&vih_v"
echo "switch_v = $&switch_v"
.endc
.end
