* drift: frequency and resistor share at -40 C, 27 C and 105 C at 1.8 V
.param code=25
.include bench/macro.spice

vsup vsrc 0 pwl(0 0 10u {vdd})

* The records carry the two ends of the fixed part of R and its tap FX
* between the res_xhigh_po and res_high_po halves. The post script takes the
* res_xhigh_po share from them and applies the body coefficient of the model
* card, which ngspice drops, to that share alone.

.control
save v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.xvi.top) v(xdut.xvi.xres.fx) v(xdut.xvi.xres.t5)

* cold
option temp=-40
tran 20n 300u uic
wrdata drift_m40.txt v(clk) v(vdd) v(xdut.xvi.top) v(xdut.xvi.xres.fx) v(xdut.xvi.xres.t5)
wrdata latch_m40.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_m40_v find v(xdut.xvi.top) at=299u
reset

* room
option temp=27
tran 20n 300u uic
wrdata drift_27.txt v(clk) v(vdd) v(xdut.xvi.top) v(xdut.xvi.xres.fx) v(xdut.xvi.xres.t5)
wrdata latch_27.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_v find v(xdut.xvi.top) at=299u
reset

* hot
option temp=105
tran 20n 300u uic
wrdata drift_105.txt v(clk) v(vdd) v(xdut.xvi.top) v(xdut.xvi.xres.fx) v(xdut.xvi.xres.t5)
wrdata latch_105.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vr_105_v find v(xdut.xvi.top) at=299u
.endc
.end
