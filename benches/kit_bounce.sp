* kit_bounce, seven switching drivers and one quiet output on one bare lead pair, adbank's or the kit's

* The driver is the subcircuit kit_driver (A PAD IOVDD IOVSS VDD VSS) that adbank/kit.py writes around either cell.

* board supplies and the shared lead pair
vboard_io board_io 0 dc {vddio}
lio board_io iovdd_lead 5n
rio iovdd_lead iovdd 0.1
lss iovss_lead 0 5n
rss iovss iovss_lead 0.1
vvdd vdd 0 dc {vdd}

* analog ground, 1 kohm to the substrate and its own lead
rag iovss ag 1k
lag ag ag_lead 5n
rag_lead ag_lead 0 0.1

* inputs, 1.2 V edges of 100 ps, the quiet one held low or high
.param quiet_high=0
vquiet a_quiet 0 dc {quiet_high*vdd}
vswitch a_switch 0 pwl(0 0 10n 0 10.1n {vdd} 70n {vdd} 70.1n 0)

* drivers at rated load
xquiet a_quiet pad0 iovdd iovss vdd 0 kit_driver
cquiet pad0 0 10p
x1 a_switch pad1 iovdd iovss vdd 0 kit_driver
c1 pad1 0 10p
x2 a_switch pad2 iovdd iovss vdd 0 kit_driver
c2 pad2 0 10p
x3 a_switch pad3 iovdd iovss vdd 0 kit_driver
c3 pad3 0 10p
x4 a_switch pad4 iovdd iovss vdd 0 kit_driver
c4 pad4 0 10p
x5 a_switch pad5 iovdd iovss vdd 0 kit_driver
c5 pad5 0 10p
x6 a_switch pad6 iovdd iovss vdd 0 kit_driver
c6 pad6 0 10p
x7 a_switch pad7 iovdd iovss vdd 0 kit_driver
c7 pad7 0 10p

* thresholds for the control block
.csparam half_core = {vdd/2}
.csparam half_io = {vddio/2}
.csparam supply_io = {vddio}

.control
* quiet output held low, then high
foreach state 0 1
  alterparam quiet_high = $state
  reset
  tran 10p 130n 0 10p

  * spike from the settled level, ground and rails in each window
  meas tran settled find v(pad0) at=9n
  let spike = abs(v(pad0) - settled)
  meas tran spike_rise max spike from=10n to=70n
  meas tran spike_fall max spike from=70n to=130n
  let ground = abs(v(ag))
  meas tran ground_rise max ground from=10n to=70n
  meas tran ground_fall max ground from=70n to=130n
  meas tran iovss_high max v(iovss)
  meas tran iovdd_low min v(iovdd)

  * delay of one switching output
  meas tran tplh trig v(a_switch) val=half_core rise=1 targ v(pad1) val=half_io rise=1
  meas tran tphl trig v(a_switch) val=half_core fall=1 targ v(pad1) val=half_io fall=1

  * keep the larger window of each figure past the next run
  let spike_worst = (spike_rise + spike_fall + abs(spike_rise - spike_fall)) / 2
  let ground_worst = 500 * (ground_rise + ground_fall + abs(ground_rise - ground_fall))
  let droop = supply_io - iovdd_low
  let tplh_ns = tplh * 1e9
  let tphl_ns = tphl * 1e9
  set spike_$state = "$&spike_worst"
  set ground_$state = "$&ground_worst"
  set iovss_$state = "$&iovss_high"
  set droop_$state = "$&droop"
  set tplh_$state = "$&tplh_ns"
  set tphl_$state = "$&tphl_ns"
  set settled_$state = "$&settled"

  * second look on a uniform grid, where deriv is well posed: ground from the IOVSS slope, rail from the lead current
  linearize v(iovss) i(lss)
  let slope = abs(deriv(v(iovss)))
  meas tran slope_max max slope from=10n to=130n
  let lead = abs(5e-9 * deriv(i(lss)) + 0.1 * i(lss))
  meas tran lead_max max lead from=70n to=130n
  let ground_slope_mv = slope_max * 5e-12 * 1000
  set ground_slope_$state = "$&ground_slope_mv"
  set lead_$state = "$&lead_max"
end

* figures, the worse of the two quiet states where both apply
let ground_low = $ground_0
let ground_high = $ground_1
let iovss_low = $iovss_0
let iovss_high = $iovss_1
let droop_low = $droop_0
let droop_high = $droop_1
let analog_ground_mv = (ground_low + ground_high + abs(ground_low - ground_high)) / 2
let iovss_bounce_v = (iovss_low + iovss_high + abs(iovss_low - iovss_high)) / 2
let iovdd_droop_v = (droop_low + droop_high + abs(droop_low - droop_high)) / 2
echo "quiet_spike_v = $spike_0"
echo "quiet_spike_high_v = $spike_1"
echo "analog_ground_mv = $&analog_ground_mv"
echo "analog_ground_low_mv = $ground_0"
echo "analog_ground_high_mv = $ground_1"
echo "tplh_ns = $tplh_0"
echo "tphl_ns = $tphl_0"
echo "iovss_bounce_v = $&iovss_bounce_v"
echo "iovdd_droop_v = $&iovdd_droop_v"
echo "settled_low_v = $settled_0"
echo "settled_high_v = $settled_1"
echo "analog_ground_from_slope_low_mv = $ground_slope_0"
echo "analog_ground_from_slope_high_mv = $ground_slope_1"
echo "iovss_from_lead_fall_v = $lead_0"
.endc
.end
