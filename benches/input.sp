* input, thresholds and delay of adbank_in

.csparam low_core = {0.1*vdd}
.csparam high_core = {0.9*vdd}
.csparam half_core = {vdd/2}
.csparam half_io = {vddio/2}
.csparam top_io = {vddio}

* supplies
vio iovdd 0 dc {vddio}
vcore vdd 0 dc {vdd}

* thresholds, PAD swept with Y open
vpad pad_sweep 0 dc 0
xsweep pad_sweep y_sweep iovdd 0 vdd 0 adbank_in

* delays at 0.2 pF, PAD edges of 100 ps from 0 V to IOVDD
vedge pad_edge 0 pwl(0 0 5n 0 5.1n {vddio} 25n {vddio} 25.1n 0)
xedge pad_edge y_edge iovdd 0 vdd 0 adbank_in
cload y_edge 0 0.2p

.control
set num_threads=1

* Y counts as low below 10 % of VDD and as high above 90 %.

* sweep PAD up in 1 mV steps
dc vpad 0 $&top_io 1m
meas dc vil_up find v(pad_sweep) when v(y_sweep)=low_core rise=1
meas dc vih_up find v(pad_sweep) when v(y_sweep)=high_core rise=1
set vil_rising = "$&vil_up"
set vih_rising = "$&vih_up"

* sweep PAD down
dc vpad $&top_io 0 -1m
meas dc vil_down find v(pad_sweep) when v(y_sweep)=low_core fall=1
meas dc vih_down find v(pad_sweep) when v(y_sweep)=high_core fall=1

* take the worse direction
let lows = vector(2)
let lows[0] = $vil_rising
let lows[1] = vil_down
let highs = vector(2)
let highs[0] = $vih_rising
let highs[1] = vih_down
let vil_v = vecmin(lows)
let vih_v = vecmax(highs)
echo "vil_v = $&vil_v"
echo "vih_v = $&vih_v"

* delays from 50 % of PAD to 50 % of Y
tran 5p 45n 0 5p
meas tran tplh trig v(pad_edge) val=half_io rise=1 targ v(y_edge) val=half_core rise=1
meas tran tphl trig v(pad_edge) val=half_io fall=1 targ v(y_edge) val=half_core fall=1
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
let tp_ns = (tplh_ns + tphl_ns) / 2
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "tp_ns = $&tp_ns"
.endc
.end
