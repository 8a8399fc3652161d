* slow_ramp: start-up from a 1 ms ramp of supply and reference together
.param code=25
.include bench/macro.spice

vsup vsrc 0 pwl(0 0 1m {vdd})

* The reference of the included bench ramps in 10 us. It is stretched to the
* supply ramp here, so that the bias is never far from its target while the
* supply rises, which is the case in which INIT may not assert.
*
* The run ends 250 us after the ramp. Its last ten periods give the final
* frequency, so a settling time of up to about 150 us after the ramp can be
* read. A later one leaves the measure without a figure and fails the row.

.control
save v(clk) v(vdd) v(vref) v(xdut.init) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.xvi.top)
alter @vref[pwl] = [ 0 0 1m 0.5 ]
tran 20n 1.25m uic
wrdata slow_ramp.txt v(clk) v(vdd) v(xdut.init)
wrdata latch.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_v find v(xdut.xvi.top) at=1.24m
meas tran vref_mid_v find v(vref) at=0.5m
.endc
.end
