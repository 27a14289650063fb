* kit_supply, decoupling between the rails of a supply cell, adbank's or the kit's

* The supply cell is the subcircuit kit_supply (IOVDD IOVSS VDD VSS) that adbank/kit.py writes around either cell.
* Each rail pair has an instance and sources of its own, so one AC run gives both figures. Every other rail is
* an AC ground, so each figure is all the capacitance that its rail sees, as adbank/decoupling.py measures it.

.param frequency = 1meg

.csparam frequency_hz = {frequency}
.csparam angular = {2 * 3.141592653589793 * frequency}

* IOVDD to IOVSS, 1 V of AC on IOVDD
vio_io iovdd_io 0 dc {vddio} ac 1
vcore_io vdd_io 0 dc {vdd}
xio iovdd_io 0 vdd_io 0 kit_supply

* VDD to VSS, 1 V of AC on VDD
* The kit's supply cells have vss tied to IOVSS in the wrapper, so this reads VDD against both grounds.
vio_core iovdd_core 0 dc {vddio}
vcore_core vdd_core 0 dc {vdd} ac 1
xcore iovdd_core 0 vdd_core 0 kit_supply

.control
ac lin 1 $&frequency_hz $&frequency_hz

* capacitance from the imaginary part of each source's current
let cap_io_pf = -imag(i(vio_io)) / angular * 1e12
let cap_core_pf = -imag(i(vcore_core)) / angular * 1e12

echo "cap_io_pf = $&cap_io_pf"
echo "cap_core_pf = $&cap_core_pf"
.endc
.end
