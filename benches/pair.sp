* pair, drivers on one supply lead pair through adbank_dvdd and adbank_dvss, PAD0 quiet

* adbank.pair includes the slices.sp of each run after the models: slices, rail pieces, loads, quiet state and step

* board supplies, 5 nH and 0.1 ohm on each supply pad
vboard_io board_io 0 dc {vddio}
lio board_io iovdd_lead 5n
rio iovdd_lead iovdd_dvdd 0.1
lss iovss_lead 0 5n
rss iovss_dvss iovss_lead 0.1
vvdd vdd 0 dc {vdd}

* analog ground, 1 kohm to IOVSS at PAD0 and its own lead
rag iovss_0 ag 1k
lag ag ag_lead 5n
rag_lead ag_lead 0 0.1

* inputs, 1.2 V edges of 100 ps, rising at 5 ns and falling at 50 ns
vquiet a_quiet 0 dc {quiet_high*vdd}
vswitch a_switch 0 pwl(0 0 5n 0 5.1n {vdd} 50n {vdd} 50.1n 0)

.csparam half_core = {vdd/2}
.csparam half_io = {vddio/2}
.csparam held_high = {quiet_high}
.csparam step = {step}

.control
tran $&step 95n 0 $&step

* settled levels before the first edge
meas tran pad_settled find v(pad0) at=4n
meas tran iovdd_settled find v(iovdd_0) at=4n
meas tran iovss_settled find v(iovss_0) at=4n

* excursions: PAD0 from 0 V when low and from its settled level when high, the rails from their settled levels
let spike = v(pad0) - held_high * pad_settled
let ground = v(ag) * 1000
let iovss_move = v(iovss_0) - iovss_settled
let iovdd_move = v(iovdd_0) - iovdd_settled

* both signs in each window
meas tran spike_rise_max max spike from=5n to=50n
meas tran spike_rise_min min spike from=5n to=50n
meas tran spike_fall_max max spike from=50n to=95n
meas tran spike_fall_min min spike from=50n to=95n
meas tran ground_rise_max max ground from=5n to=50n
meas tran ground_rise_min min ground from=5n to=50n
meas tran ground_fall_max max ground from=50n to=95n
meas tran ground_fall_min min ground from=50n to=95n
meas tran iovss_rise_max max iovss_move from=5n to=50n
meas tran iovss_rise_min min iovss_move from=5n to=50n
meas tran iovss_fall_max max iovss_move from=50n to=95n
meas tran iovss_fall_min min iovss_move from=50n to=95n
meas tran iovdd_rise_max max iovdd_move from=5n to=50n
meas tran iovdd_rise_min min iovdd_move from=5n to=50n
meas tran iovdd_fall_max max iovdd_move from=50n to=95n
meas tran iovdd_fall_min min iovdd_move from=50n to=95n

* the leads ring on after each peak, so the last 5 ns of each window must be quiet before the next edge
let spike_size = abs(spike)
let ground_size = abs(ground)
meas tran spike_rise_tail max spike_size from=45n to=50n
meas tran spike_fall_tail max spike_size from=90n to=95n
meas tran ground_rise_tail max ground_size from=45n to=50n
meas tran ground_fall_tail max ground_size from=90n to=95n

* delay of the switching output next to PAD0
meas tran tplh trig v(a_switch) val=half_core rise=1 targ v(pad1) val=half_io rise=1
meas tran tphl trig v(a_switch) val=half_core fall=1 targ v(pad1) val=half_io fall=1
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"

* second look: 5 ps (L/R of the analog ground) times the IOVSS slope, on a uniform grid where deriv is well posed
linearize v(iovss_0)
let slope_ground = deriv(v(iovss_0)) * 5e-12 * 1000
meas tran slope_rise_max max slope_ground from=5n to=50n
meas tran slope_rise_min min slope_ground from=5n to=50n
meas tran slope_fall_max max slope_ground from=50n to=95n
meas tran slope_fall_min min slope_ground from=50n to=95n
.endc
.end
