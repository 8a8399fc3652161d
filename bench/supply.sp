* supply: frequency at 1.8 V, 1.62 V and 1.98 V in one transient
.param code=25
.include bench/macro.spice

* 1.8 V for 0.3 ms, then 1.62 V and 1.98 V for 0.15 ms each, 1 us steps
vsup vsrc 0 pwl(0 0 10u 1.8 300u 1.8 301u 1.62 450u 1.62 451u 1.98 600u 1.98)

.control
save v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.xvi.top)
tran 20n 600u uic
wrdata supply.txt v(clk) v(vdd)
wrdata latch.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_v find v(xdut.xvi.top) at=599u
.endc
.end
