rc delay to a level the output never reaches

* 1 kohm into 1 pF settles at 1 V, so a target of 1.5 V cannot be met
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p

.control
tran 1p 10n 0 1p
meas tran rc_delay trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1
.endc

.end
