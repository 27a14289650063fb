* tristate_std, levels, delays, enable times and leakage of adbank_tri_std

.csparam half_core = {vdd/2}
.csparam half_io = {vddio/2}
.csparam tenth_io = {vddio/10}

* supplies
vio iovdd 0 dc {vddio}
vcore vdd 0 dc {vdd}

* low level, EN high, 4 mA into PAD
xlow 0 vdd pad_low iovdd 0 vdd 0 adbank_tri_std
isink iovdd_sink pad_low dc 4m
vsink iovdd_sink 0 dc {vddio}

* high level, EN high, 4 mA out of PAD
xhigh vdd vdd pad_high iovdd 0 vdd 0 adbank_tri_std
isource pad_high 0 dc 4m

* delays at 2 SL, EN high, 1.2 V edges of 100 ps on A
vedge a_edge 0 pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
xedge a_edge vdd pad_edge iovdd 0 vdd 0 adbank_tri_std
cload pad_edge 0 10p

* Enable and disable at 2 SL with 1 kohm to the opposite rail, same edges on EN.
* Enable times run from 50 % of EN to 50 % of IOVDD on PAD. Disable times run from 50 % of EN
* to a move of PAD by 10 % of IOVDD from its enabled level, because only the pull resistor moves it.
venable en_edge 0 pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
xzh vdd en_edge pad_zh iovdd 0 vdd 0 adbank_tri_std
rpull_zh pad_zh 0 1k
cload_zh pad_zh 0 10p
xzl 0 en_edge pad_zl iovdd 0 vdd 0 adbank_tri_std
rpull_zl pad_zl iovdd 1k
cload_zl pad_zl 0 10p

* leakage with EN low, PAD held at 0 V and at IOVDD, A at each level
xleak_low_a_low 0 0 pad_leak_low_a_low iovdd 0 vdd 0 adbank_tri_std
vleak_low_a_low pad_leak_low_a_low 0 dc 0
xleak_low_a_high vdd 0 pad_leak_low_a_high iovdd 0 vdd 0 adbank_tri_std
vleak_low_a_high pad_leak_low_a_high 0 dc 0
xleak_high_a_low 0 0 pad_leak_high_a_low iovdd 0 vdd 0 adbank_tri_std
vleak_high_a_low pad_leak_high_a_low 0 dc {vddio}
xleak_high_a_high vdd 0 pad_leak_high_a_high iovdd 0 vdd 0 adbank_tri_std
vleak_high_a_high pad_leak_high_a_high 0 dc {vddio}

.control
set num_threads=1

tran 10p 90n 0 10p

* levels and delays
meas tran vol_v find v(pad_low) at=4n
meas tran voh_v find v(pad_high) at=4n
meas tran tplh trig v(a_edge) val=half_core rise=1 targ v(pad_edge) val=half_io rise=1
meas tran tphl trig v(a_edge) val=half_core fall=1 targ v(pad_edge) val=half_io fall=1
let tplh_ns = tplh * 1e9
let tphl_ns = tphl * 1e9
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"

* enable times
meas tran tpzh trig v(en_edge) val=half_core rise=1 targ v(pad_zh) val=half_io rise=1
meas tran tpzl trig v(en_edge) val=half_core rise=1 targ v(pad_zl) val=half_io fall=1
let tpzh_ns = tpzh * 1e9
let tpzl_ns = tpzl * 1e9
echo "tpzh_ns = $&tpzh_ns"
echo "tpzl_ns = $&tpzl_ns"

* disable times, from the level that PAD held just before EN fell
meas tran enabled_high find v(pad_zh) at=45n
meas tran enabled_low find v(pad_zl) at=45n
let released_high = enabled_high - tenth_io
let released_low = enabled_low + tenth_io
meas tran tphz trig v(en_edge) val=half_core fall=1 targ v(pad_zh) val=$&released_high fall=1
meas tran tplz trig v(en_edge) val=half_core fall=1 targ v(pad_zl) val=$&released_low rise=1
let tphz_ns = tphz * 1e9
let tplz_ns = tplz * 1e9
echo "tphz_ns = $&tphz_ns"
echo "tplz_ns = $&tplz_ns"

* Leakage is printed as the current into PAD, which is the negative of the holding source's current.
meas tran source_low_a_low find i(vleak_low_a_low) at=4n
meas tran source_low_a_high find i(vleak_low_a_high) at=4n
meas tran source_high_a_low find i(vleak_high_a_low) at=4n
meas tran source_high_a_high find i(vleak_high_a_high) at=4n
let leak_low_a_low_ua = -source_low_a_low * 1e6
let leak_low_a_high_ua = -source_low_a_high * 1e6
let leak_high_a_low_ua = -source_high_a_low * 1e6
let leak_high_a_high_ua = -source_high_a_high * 1e6
echo "leak_low_a_low_ua = $&leak_low_a_low_ua"
echo "leak_low_a_high_ua = $&leak_low_a_high_ua"
echo "leak_high_a_low_ua = $&leak_high_a_low_ua"
echo "leak_high_a_high_ua = $&leak_high_a_high_ua"

* take the largest magnitude of the four
let magnitudes = vector(4)
let magnitudes[0] = abs(leak_low_a_low_ua)
let magnitudes[1] = abs(leak_low_a_high_ua)
let magnitudes[2] = abs(leak_high_a_low_ua)
let magnitudes[3] = abs(leak_high_a_high_ua)
let leak_ua = vecmax(magnitudes)
echo "leak_ua = $&leak_ua"
.endc
.end
