* bounce, the extracted bank with 5 nH in every supply lead: seven outputs switch while PAD0 stays quiet

* adbank.bounce includes each run's case.sp after the models and the bank: the quiet state (quiet_high), the
* input level (padin_v), the analog ground's coupling (couple), the DC sink on each standard load (sink_ma), the
* step, and the bank's loads

* board supplies, 5 nH and 0.1 ohm on each supply pad
vboard_io board_io 0 dc {vddio}
liovdd board_io iovdd_lead 5n
riovdd iovdd_lead iovdd 0.1
liovss iovss_lead 0 5n
riovss iovss iovss_lead 0.1
vboard_core board_core 0 dc {vdd}
lvdd board_core vdd_lead 5n
rvdd vdd_lead vdd 0.1
lvss vss_lead 0 5n
rvss vss vss_lead 0.1

* the bank: A0 holds PAD0, A1 to A7 switch together, PADIN is the input slice's pad
xbank a0 pad0 a_switch pad1 a_switch pad2 a_switch pad3 a_switch pad4 a_switch pad5 a_switch pad6 a_switch pad7
+ padin y iovdd iovss vdd vss adbank_bank

* analog ground: {couple} to the bank's IOVSS and its own 5 nH lead to the board
rag iovss ag {couple}
lag ag ag_lead 5n
rag_lead ag_lead 0 0.1

* input pad held through 50 ohm at VIL or VIH
vpadin padin_source 0 dc {padin_v}
rpadin padin_source padin 50

* A inputs from the board: 1.2 V edges of 100 ps, rising at 5 ns and falling at 65 ns; each window is 60 ns, so that the leads' ring has died down
* before the next edge
vquiet a0 0 dc {quiet_high*vdd}
vswitch a_switch 0 pwl(0 0 5n 0 5.1n {vdd} 65n {vdd} 65.1n 0)

.csparam half_core = {vdd/2}
.csparam half_io = {vddio/2}
.csparam held_high = {quiet_high}
.csparam step = {step}

.control
tran $&step 125n 0 $&step

* settled levels before the first edge
meas tran pad_settled find v(pad0) at=4n
meas tran iovdd_settled find v(iovdd) at=4n
meas tran iovss_settled find v(iovss) at=4n

* excursions: PAD0 from 0 V when low and from its settled level when high, the rails from their settled levels
let spike = v(pad0) - held_high * pad_settled
let ground = v(ag) * 1000
let iovss_move = v(iovss) - iovss_settled
let iovdd_move = v(iovdd) - iovdd_settled

* both signs in each window
meas tran spike_rise_max max spike from=5n to=65n
meas tran spike_rise_min min spike from=5n to=65n
meas tran spike_fall_max max spike from=65n to=125n
meas tran spike_fall_min min spike from=65n to=125n
meas tran ground_rise_max max ground from=5n to=65n
meas tran ground_rise_min min ground from=5n to=65n
meas tran ground_fall_max max ground from=65n to=125n
meas tran ground_fall_min min ground from=65n to=125n
meas tran iovss_rise_max max iovss_move from=5n to=65n
meas tran iovss_rise_min min iovss_move from=5n to=65n
meas tran iovss_fall_max max iovss_move from=65n to=125n
meas tran iovss_fall_min min iovss_move from=65n to=125n
meas tran iovdd_rise_max max iovdd_move from=5n to=65n
meas tran iovdd_rise_min min iovdd_move from=5n to=65n
meas tran iovdd_fall_max max iovdd_move from=65n to=125n
meas tran iovdd_fall_min min iovdd_move from=65n to=125n

* the leads ring on after each peak, so the last 5 ns of each window must be quiet before the next edge; PAD0 is
* taken from its settled level here, which a DC load lifts off 0 V when PAD0 is held low
let spike_size = abs(v(pad0) - pad_settled)
let ground_size = abs(ground)
meas tran spike_rise_tail max spike_size from=60n to=65n
meas tran spike_fall_tail max spike_size from=120n to=125n
meas tran ground_rise_tail max ground_size from=60n to=65n
meas tran ground_fall_tail max ground_size from=120n to=125n

* delay of the switching output next to PAD0
meas tran tplh trig v(a_switch) val=half_core rise=1 targ v(pad1) val=half_io rise=1
meas tran tphl trig v(a_switch) val=half_core fall=1 targ v(pad1) val=half_io fall=1
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"

* Y against the core's own ground, for the crossings of VDD/2 that adbank.bounce counts in each window
let y_core = v(y) - v(vss)
meas tran y_settled find y_core at=4n
wrdata y.dat y_core
wrdata waves.dat v(pad0) v(iovss) v(iovdd) v(ag)

* second look: 5 ps (L/R of the analog ground) times the IOVSS slope, on a uniform grid where deriv is well posed
linearize v(iovss)
let slope_ground = deriv(v(iovss)) * 5e-12 * 1000
meas tran slope_rise_max max slope_ground from=5n to=65n
meas tran slope_rise_min min slope_ground from=5n to=65n
meas tran slope_fall_max max slope_ground from=65n to=125n
meas tran slope_fall_min min slope_ground from=65n to=125n
.endc
.end
