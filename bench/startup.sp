* startup: first full-swing clock edge and frequency settling from a supply ramp
.param code=25
.include bench/macro.spice

vsup vsrc 0 pwl(0 0 10u {vdd})

.control
save v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.xvi.top)
tran 20n 1.5m uic
wrdata startup.txt v(clk) v(vdd)
wrdata latch.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_v find v(xdut.xvi.top) at=1.49m
.endc
.end
