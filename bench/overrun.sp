* overrun: VTH forced above 1 V during ramp A, later during ramp B; the clock must resume
.param code=25
.include bench/macro.spice

vsup vsrc 0 pwl(0 0 10u {vdd})

* Forcing devices on the threshold node, kit PMOS from the supply. Each gate
* is low only inside its window and while CLK shows the chosen ramp running
* (CLK high for ramp A, low for ramp B).
vwina wina 0 pwl(0 0 200u 0 200.01u 1 202u 1 202.01u 0)
vwinb winb 0 pwl(0 0 300u 0 300.01u 1 302u 1 302.01u 0)
bforcea fga 0 v = {vdd} * (1 - v(wina) * (v(clk) > {vdd}/2))
bforceb fgb 0 v = {vdd} * (1 - v(winb) * (v(clk) < {vdd}/2))
xforcea xdut.xcore.vth fga vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforceb xdut.xcore.vth fgb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(clk) v(vdd) v(xdut.xcore.vth) v(xdut.xvi.top)
tran 20n 400u uic
wrdata overrun.txt v(clk) v(vdd) v(xdut.xcore.vth)
meas tran vth_forced_a_v max v(xdut.xcore.vth) from=200u to=210u
meas tran vth_forced_b_v max v(xdut.xcore.vth) from=300u to=310u
meas tran vr_v find v(xdut.xvi.top) at=399u
.endc
.end
