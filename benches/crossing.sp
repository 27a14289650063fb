* crossing, final gates of adbank_out_std at each A edge at 2 SL

* A final device is taken as on once its gate drive passes 0.6 V, about the constant-current threshold
* (100 nA per square) of both hv devices at tt, ss and ff.
.csparam n_on = 0.6
.csparam p_on = {vddio - 0.6}
.csparam low_io = {0.1 * vddio}
.csparam high_io = {0.9 * vddio}

* supplies
vio iovdd 0 dc {vddio}
vcore vdd 0 dc {vdd}

* one driver at its rated load, 1.2 V edges of 100 ps
vedge a 0 pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
xdut a pad iovdd 0 vdd 0 adbank_out_std
cload pad 0 10p

.control
tran 5p 85n 0 5p

* A rises: the NMOS turns off as gn falls, then the PMOS turns on as gp falls
meas tran n_off_at when v(xdut.gn)=n_on fall=1
meas tran p_on_at when v(xdut.gp)=p_on fall=1

* A falls: the PMOS turns off as gp rises, then the NMOS turns on as gn rises
meas tran p_off_at when v(xdut.gp)=p_on rise=1
meas tran n_on_at when v(xdut.gn)=n_on rise=1

* gate edges, 10 % to 90 % of IOVDD
meas tran n_off_time trig v(xdut.gn) val=high_io fall=1 targ v(xdut.gn) val=low_io fall=1
meas tran p_on_time trig v(xdut.gp) val=high_io fall=1 targ v(xdut.gp) val=low_io fall=1
meas tran p_off_time trig v(xdut.gp) val=low_io rise=1 targ v(xdut.gp) val=high_io rise=1
meas tran n_on_time trig v(xdut.gn) val=low_io rise=1 targ v(xdut.gn) val=high_io rise=1

let crossing_rise_ps = (p_on_at - n_off_at) * 1e12
let crossing_fall_ps = (n_on_at - p_off_at) * 1e12
let n_off_ps = n_off_time * 1e12
let p_on_ps = p_on_time * 1e12
let p_off_ps = p_off_time * 1e12
let n_on_ps = n_on_time * 1e12
echo "crossing_rise_ps = $&crossing_rise_ps"
echo "crossing_fall_ps = $&crossing_fall_ps"
echo "n_off_ps = $&n_off_ps"
echo "p_on_ps = $&p_on_ps"
echo "p_off_ps = $&p_off_ps"
echo "n_on_ps = $&n_on_ps"
.endc
.end
