* brownout: a late reference, a supply dip to 1.0 V and a reset pulse while running
.param code=25
.include bench/macro.spice

* VDD rises in 10 us while VREF stays at 0 V until 110 us, then VREF rises in
* 10 us. VDD dips to 1.0 V for 20 us from 400 us, with 1 us edges. RST_N is
* low for 10 us from 650 us.
vsup vsrc 0 pwl(0 0 10u {vdd} 400u {vdd} 401u 1.0 421u 1.0 422u {vdd})

.control
save v(clk) v(vdd) v(vref) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.xvi.top)
alter @vref[pwl] = [ 0 0 110u 0 120u 0.5 ]
alter @vreset[pwl] = [ 0 1 650u 1 650.01u 0 660u 0 660.01u 1 ]
tran 20n 800u uic
wrdata brownout.txt v(clk) v(vdd)
wrdata latch.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_v find v(xdut.xvi.top) at=799u
meas tran vref_absent_v max v(vref) from=10u to=110u
meas tran dip_v min v(vdd) from=400u to=422u
meas tran arm_reset_v min v(xdut.arm) from=651u to=660u
.endc
.end
