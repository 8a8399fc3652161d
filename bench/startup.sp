* startup: first full-swing clock edge and frequency settling from a supply ramp
.param code=25
.include bench/macro.spice

vsup vsrc 0 pwl(0 0 10u {vdd})

* A 2 ns step limit: at 20 ns the solver let the phase latch change state in
* one step, about once in 400 us, with all its inputs still, which cut a
* phase short and moved the settling figure (see the design failures,
* short clock phases). It costs about five times the run time, so the run
* stops at 1.2 ms, 0.2 ms past the settling limit.

.control
save v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.xvi.top)
tran 20n 1.2m 0 2n uic
wrdata startup.txt v(clk) v(vdd)
wrdata latch.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_v find v(xdut.xvi.top) at=1.19m
.endc
.end
