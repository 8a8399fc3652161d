* supply_step: supply steps and a supply ramp across the specified range while running
.param code=25
.include bench/macro.spice

* Up to 1.62 V in 10 us, a 300 us ramp to 1.98 V from 150 us, then steps of
* 1 us down to 1.62 V at 550 us and back up to 1.98 V at 670 us. The bench
* steps its own supply whatever the corner's.
vsup vsrc 0 pwl(0 0 10u 1.62 150u 1.62 450u 1.98 550u 1.98 551u 1.62 670u 1.62 671u 1.98)

.control
save v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.xvi.top)
tran 20n 790u uic
wrdata supply_step.txt v(clk) v(vdd)
wrdata latch.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_v find v(xdut.xvi.top) at=789u
.endc
.end
