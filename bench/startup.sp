* startup: first full-swing clock edge and frequency settling from a supply ramp
.param code=25
.include bench/macro.spice

vsup vsrc 0 pwl(0 0 10u {vdd})

* The run ends at 1.2 ms. Its last ten periods give the final frequency, so
* a settling time of up to 1.1 ms can be read against the 1 ms limit. A
* later one leaves the measure without a figure, which fails the row.

.control
save v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.xvi.top)
tran 20n 1.2m uic
wrdata startup.txt v(clk) v(vdd)
wrdata latch.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_v find v(xdut.xvi.top) at=1.19m
.endc
.end
