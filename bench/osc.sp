* osc: frequency, duty cycle and supply current at the reset trim code
.param code=25
.include bench/macro.spice

vsup vsrc 0 pwl(0 0 10u {vdd})

.control
save v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.xfra) i(vsup) v(xdut.xvi.top)
tran 20n 300u uic
wrdata osc.txt v(clk) v(vdd) i(vsup)
wrdata transfer.txt v(xdut.xfra)
wrdata latch.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_v find v(xdut.xvi.top) at=299u
.endc
.end
