* adbank_tri_std power-up bench

* VDD absent, A and EN low, each shifter latch forced each way, PAD at 0 V and at IOVDD
vvdd_off vdd_off 0 dc 0
va_off a_off 0 dc 0
ven_off en_off 0 dc 0

xboth_on_low a_off en_off pad_both_on_low iovdd_both_on_low 0 vdd_off 0 adbank_tri_std
vio_both_on_low iovdd_both_on_low 0 dc {vddio}
vpad_both_on_low pad_both_on_low 0 dc 0
xboth_on_high a_off en_off pad_both_on_high iovdd_both_on_high 0 vdd_off 0 adbank_tri_std
vio_both_on_high iovdd_both_on_high 0 dc {vddio}
vpad_both_on_high pad_both_on_high 0 dc {vddio}

xup_on_low a_off en_off pad_up_on_low iovdd_up_on_low 0 vdd_off 0 adbank_tri_std
vio_up_on_low iovdd_up_on_low 0 dc {vddio}
vpad_up_on_low pad_up_on_low 0 dc 0
xup_on_high a_off en_off pad_up_on_high iovdd_up_on_high 0 vdd_off 0 adbank_tri_std
vio_up_on_high iovdd_up_on_high 0 dc {vddio}
vpad_up_on_high pad_up_on_high 0 dc {vddio}

xdown_on_low a_off en_off pad_down_on_low iovdd_down_on_low 0 vdd_off 0 adbank_tri_std
vio_down_on_low iovdd_down_on_low 0 dc {vddio}
vpad_down_on_low pad_down_on_low 0 dc 0
xdown_on_high a_off en_off pad_down_on_high iovdd_down_on_high 0 vdd_off 0 adbank_tri_std
vio_down_on_high iovdd_down_on_high 0 dc {vddio}
vpad_down_on_high pad_down_on_high 0 dc {vddio}

xboth_off_low a_off en_off pad_both_off_low iovdd_both_off_low 0 vdd_off 0 adbank_tri_std
vio_both_off_low iovdd_both_off_low 0 dc {vddio}
vpad_both_off_low pad_both_off_low 0 dc 0
xboth_off_high a_off en_off pad_both_off_high iovdd_both_off_high 0 vdd_off 0 adbank_tri_std
vio_both_off_high iovdd_both_off_high 0 dc {vddio}
vpad_both_off_high pad_both_off_high 0 dc {vddio}
* Hold each latch in its chance state while the operating point is found, then let go at t = 0.
* The .ic lines reach the extracted nets because the transient runs without uic.
.ic v(xboth_on_low.ul)=0 v(xboth_on_low.uh)={vddio} v(xboth_on_low.dl)={vddio} v(xboth_on_low.dh)=0
.ic v(xboth_on_high.ul)=0 v(xboth_on_high.uh)={vddio} v(xboth_on_high.dl)={vddio} v(xboth_on_high.dh)=0
.ic v(xup_on_low.ul)=0 v(xup_on_low.uh)={vddio} v(xup_on_low.dl)=0 v(xup_on_low.dh)={vddio}
.ic v(xup_on_high.ul)=0 v(xup_on_high.uh)={vddio} v(xup_on_high.dl)=0 v(xup_on_high.dh)={vddio}
.ic v(xdown_on_low.ul)={vddio} v(xdown_on_low.uh)=0 v(xdown_on_low.dl)={vddio} v(xdown_on_low.dh)=0
.ic v(xdown_on_high.ul)={vddio} v(xdown_on_high.uh)=0 v(xdown_on_high.dl)={vddio} v(xdown_on_high.dh)=0
.ic v(xboth_off_low.ul)={vddio} v(xboth_off_low.uh)=0 v(xboth_off_low.dl)=0 v(xboth_off_low.dh)={vddio}
.ic v(xboth_off_high.ul)={vddio} v(xboth_off_high.uh)=0 v(xboth_off_high.dl)=0 v(xboth_off_high.dh)={vddio}

* VDD absent and EN low while IOVDD comes up in 1 us and in 100 us, PAD open
xio_fast a_off en_off pad_io_fast iovdd_io_fast 0 vdd_off 0 adbank_tri_std
vio_io_fast iovdd_io_fast 0 pwl(0 0 1u 0 2u {vddio})
xio_slow a_off en_off pad_io_slow iovdd_io_slow 0 vdd_off 0 adbank_tri_std
vio_io_slow iovdd_io_slow 0 pwl(0 0 1u 0 101u {vddio})

* IOVDD up and EN high while VDD ramps to its corner value and back in 100 us each way, A held low and high, PAD open
* EN follows the ramp so that the core side drives one latch out of its forced state in each copy,
* the pull-down latch with A low and the pull-up latch with A high.
vvdd_ramp vdd_ramp 0 pwl(0 0 5u 0 105u {vdd} 110u {vdd} 210u 0 215u 0)
xramp_low 0 vdd_ramp pad_ramp_low iovdd_ramp_low 0 vdd_ramp 0 adbank_tri_std
vio_ramp_low iovdd_ramp_low 0 dc {vddio}
xramp_high vdd_ramp vdd_ramp pad_ramp_high iovdd_ramp_high 0 vdd_ramp 0 adbank_tri_std
vio_ramp_high iovdd_ramp_high 0 dc {vddio}

* the same ramp with EN low and PAD held at 0 V and at IOVDD, A held low and high
vio_ramp_pad iovdd_ramp_pad 0 dc {vddio}
xramp_pad_low_a_low 0 0 pad_ramp_low_a_low iovdd_ramp_pad 0 vdd_ramp 0 adbank_tri_std
vpad_ramp_low_a_low pad_ramp_low_a_low 0 dc 0
xramp_pad_low_a_high vdd_ramp 0 pad_ramp_low_a_high iovdd_ramp_pad 0 vdd_ramp 0 adbank_tri_std
vpad_ramp_low_a_high pad_ramp_low_a_high 0 dc 0
xramp_pad_high_a_low 0 0 pad_ramp_high_a_low iovdd_ramp_pad 0 vdd_ramp 0 adbank_tri_std
vpad_ramp_high_a_low pad_ramp_high_a_low 0 dc {vddio}
xramp_pad_high_a_high vdd_ramp 0 pad_ramp_high_a_high iovdd_ramp_pad 0 vdd_ramp 0 adbank_tri_std
vpad_ramp_high_a_high pad_ramp_high_a_high 0 dc {vddio}

* Keep the shunt to ground of benches/power_out_std.sp, whose operating point failed to converge without it.
* At 1e12 ohm it adds at most a few pA a node, far under every limit of this bench.
.options rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* run with a fixed largest step
tran 100n 215u 0 100n

* write every supply and pad current for adbank.power
wrdata power_tri_std.dat
+ i(vio_both_on_low) i(vio_both_on_high) i(vio_up_on_low) i(vio_up_on_high)
+ i(vio_down_on_low) i(vio_down_on_high) i(vio_both_off_low) i(vio_both_off_high)
+ i(vpad_both_on_low) i(vpad_both_on_high) i(vpad_up_on_low) i(vpad_up_on_high)
+ i(vpad_down_on_low) i(vpad_down_on_high) i(vpad_both_off_low) i(vpad_both_off_high)
+ i(vio_io_fast) i(vio_io_slow) i(vio_ramp_low) i(vio_ramp_high)
+ i(vpad_ramp_low_a_low) i(vpad_ramp_low_a_high) i(vpad_ramp_high_a_low) i(vpad_ramp_high_a_high)
.endc

.end
