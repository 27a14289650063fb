* kit_drive, levels, delays over load and energy per edge of one output driver, adbank's or the kit's

* The driver is the subcircuit kit_driver (A PAD IOVDD IOVSS VDD VSS) that adbank/kit.py writes around either cell.

.csparam half_core = {vdd/2}
.csparam half_io = {vddio/2}
.csparam supply_io = {vddio}
.csparam supply_core = {vdd}

* supplies
vio iovdd 0 dc {vddio}
vcore vdd 0 dc {vdd}

* low level, 4 mA into PAD, after one falling edge that sets the level shifters
vlow a_low 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xlow a_low pad_low iovdd 0 vdd 0 kit_driver
isink iovdd_sink pad_low dc 4m
vsink iovdd_sink 0 dc {vddio}

* high level, 4 mA out of PAD, after one rising edge
vhigh a_high 0 pwl(0 0 2n 0 2.1n {vdd})
xhigh a_high pad_high iovdd 0 vdd 0 kit_driver
isource pad_high 0 dc 4m

* both levels again at 2 mA, where a driver too weak for 4 mA still gives a level
xlow2 a_low pad_low2 iovdd 0 vdd 0 kit_driver
isink2 iovdd_sink pad_low2 dc 2m
xhigh2 a_high pad_high2 iovdd 0 vdd 0 kit_driver
isource2 pad_high2 0 dc 2m

* delays at 5, 10 and 15 pF, 1.2 V edges of 100 ps
vedge a_edge 0 pwl(0 0 5n 0 5.1n {vdd} 55n {vdd} 55.1n 0)
x5 a_edge pad_5 iovdd 0 vdd 0 kit_driver
c5 pad_5 0 5p
x15 a_edge pad_15 iovdd 0 vdd 0 kit_driver
c15 pad_15 0 15p

* 10 pF on supplies of its own, for the energy of each edge
vio10 iovdd_10 0 dc {vddio}
vcore10 vdd_10 0 dc {vdd}
x10 a_edge pad_10 iovdd_10 0 vdd_10 0 kit_driver
c10 pad_10 0 10p

.control
tran 10p 110n 0 10p

* levels
meas tran vol_v find v(pad_low) at=50n
meas tran voh_v find v(pad_high) at=50n
meas tran vol_2ma_v find v(pad_low2) at=50n
meas tran voh_2ma_v find v(pad_high2) at=50n

* delays
meas tran tplh_5 trig v(a_edge) val=half_core rise=1 targ v(pad_5) val=half_io rise=1
meas tran tphl_5 trig v(a_edge) val=half_core fall=1 targ v(pad_5) val=half_io fall=1
meas tran tplh_10 trig v(a_edge) val=half_core rise=1 targ v(pad_10) val=half_io rise=1
meas tran tphl_10 trig v(a_edge) val=half_core fall=1 targ v(pad_10) val=half_io fall=1
meas tran tplh_15 trig v(a_edge) val=half_core rise=1 targ v(pad_15) val=half_io rise=1
meas tran tphl_15 trig v(a_edge) val=half_core fall=1 targ v(pad_15) val=half_io fall=1

* charge drawn from each supply in each window, and the pad settled at its end
meas tran charge_io_rise integ i(vio10) from=5n to=55n
meas tran charge_io_fall integ i(vio10) from=55n to=110n
meas tran charge_core_rise integ i(vcore10) from=5n to=55n
meas tran charge_core_fall integ i(vcore10) from=55n to=110n
meas tran settled_high find v(pad_10) at=54n
meas tran settled_low find v(pad_10) at=109n

* figures in ns and pJ; a source that delivers current reads negative
let tplh_5_ns = tplh_5 * 1e9
let tphl_5_ns = tphl_5 * 1e9
let tplh_10_ns = tplh_10 * 1e9
let tphl_10_ns = tphl_10 * 1e9
let tplh_15_ns = tplh_15 * 1e9
let tphl_15_ns = tphl_15 * 1e9
let energy_io_rise_pj = -charge_io_rise * supply_io * 1e12
let energy_io_fall_pj = -charge_io_fall * supply_io * 1e12
let energy_core_rise_pj = -charge_core_rise * supply_core * 1e12
let energy_core_fall_pj = -charge_core_fall * supply_core * 1e12
let settled_high_v = settled_high
let settled_low_v = settled_low
echo "vol_v = $&vol_v"
echo "voh_v = $&voh_v"
echo "vol_2ma_v = $&vol_2ma_v"
echo "voh_2ma_v = $&voh_2ma_v"
echo "tplh_5_ns = $&tplh_5_ns"
echo "tphl_5_ns = $&tphl_5_ns"
echo "tplh_10_ns = $&tplh_10_ns"
echo "tphl_10_ns = $&tphl_10_ns"
echo "tplh_15_ns = $&tplh_15_ns"
echo "tphl_15_ns = $&tphl_15_ns"
echo "energy_io_rise_pj = $&energy_io_rise_pj"
echo "energy_io_fall_pj = $&energy_io_fall_pj"
echo "energy_core_rise_pj = $&energy_core_rise_pj"
echo "energy_core_fall_pj = $&energy_core_fall_pj"
echo "settled_high_v = $&settled_high_v"
echo "settled_low_v = $&settled_low_v"
.endc
.end
