* drift: frequency at -40 C, 27 C and 105 C at 1.8 V
.param code=25
.include bench/macro.spice

vsup vsrc 0 pwl(0 0 10u {vdd})

.control
save v(clk) v(vdd) v(xdut.xvi.top)
option temp=-40
tran 20n 300u uic
wrdata drift_m40.txt v(clk) v(vdd)
meas tran vr_m40_v find v(xdut.xvi.top) at=299u
reset
option temp=27
tran 20n 300u uic
wrdata drift_27.txt v(clk) v(vdd)
meas tran vr_v find v(xdut.xvi.top) at=299u
reset
option temp=105
tran 20n 300u uic
wrdata drift_105.txt v(clk) v(vdd)
meas tran vr_105_v find v(xdut.xvi.top) at=299u
.endc
.end
