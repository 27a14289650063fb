* drive_std, levels at 4 mA and delays at 2 SL of adbank_out_std

.csparam half_core = {vdd/2}
.csparam half_io = {vddio/2}

* supplies
vio iovdd 0 dc {vddio}
vcore vdd 0 dc {vdd}

* low level, 4 mA into PAD
vlow a_low 0 dc 0
xlow a_low pad_low iovdd 0 vdd 0 adbank_out_std
isink iovdd_sink pad_low dc 4m
vsink iovdd_sink 0 dc {vddio}

* high level, 4 mA out of PAD
vhigh a_high 0 dc {vdd}
xhigh a_high pad_high iovdd 0 vdd 0 adbank_out_std
isource pad_high 0 dc 4m

* delays at 2 SL, 1.2 V edges of 100 ps
vedge a_edge 0 pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
xedge a_edge pad_edge iovdd 0 vdd 0 adbank_out_std
cload pad_edge 0 10p

.control
tran 10p 90n 0 10p
meas tran vol_v find v(pad_low) at=4n
meas tran voh_v find v(pad_high) at=4n
meas tran tplh trig v(a_edge) val=half_core rise=1 targ v(pad_edge) val=half_io rise=1
meas tran tphl trig v(a_edge) val=half_core fall=1 targ v(pad_edge) val=half_io fall=1
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
.endc
.end
