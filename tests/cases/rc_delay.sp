rc delay of a known network

* 1 kohm into 1 pF, 1 V step with a 1 ps edge at 1 ns: 50 % delay is RC ln 2 = 0.6931 ns
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p

.control
tran 1p 10n 0 1p
meas tran rc_delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran rc_final find v(out) at=10n
.endc

.end
