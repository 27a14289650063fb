window average of known currents

* 100 uA from 20 us to 30 us, then 1 mA for 1 ns with 0.1 ns edges at 50 us
iplateau 0 plateau pwl(0 0 20u 0 20.001u 100u 30u 100u 30.001u 0)
vplateau plateau 0 dc 0
ipulse 0 pulse pwl(0 0 50u 0 50.0001u 1m 50.0011u 1m 50.0012u 0)
vpulse pulse 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 100n 60u 0 100n
wrdata ramp_average.dat i(vplateau) i(vpulse)
.endc

.end
