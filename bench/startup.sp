* startup: first full-swing clock edge and frequency settling from a supply ramp
.param code=25
.include bench/macro.spice

vsup vsrc 0 pwl(0 0 10u {vdd})

* The run ends at 0.7 ms. Its last ten periods give the final frequency, so
* a settling time of up to about 0.57 ms (ss_cold) can be read. A later one
* leaves the measure without a figure and fails the row, which is stricter
* than the 1 ms limit.

.control
save v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.xvi.top)
tran 20n 0.7m uic
wrdata startup.txt v(clk) v(vdd)
wrdata latch.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_v find v(xdut.xvi.top) at=0.69m
.endc
.end
