* overrun: VTH forced above 1 V during ramp A, then during ramp B; the clock must resume
.param code=25
.include bench/macro.spice

vsup vsrc 0 pwl(0 0 10u {vdd})

* Forcing device on the threshold node, a kit PMOS from the supply. Its gate
* is low only inside the window and while CLK shows the chosen ramp running
* (CLK high for ramp A); param ramp selects A (1) or B (0).
.param ramp=1
vwin win 0 pwl(0 0 150u 0 150.01u 1 152u 1 152.01u 0)
bforce fg 0 v = {vdd} * (1 - v(win) * (ramp * (v(clk) > {vdd}/2) + (1 - ramp) * (v(clk) < {vdd}/2)))
xforce xdut.xcore.vth fg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(clk) v(vdd) v(xdut.xcore.vth) v(xdut.xvi.top)
tran 20n 350u uic
wrdata overrun_a.txt v(clk) v(vdd) v(xdut.xcore.vth)
meas tran vth_forced_a_v max v(xdut.xcore.vth) from=150u to=160u
meas tran vr_v find v(xdut.xvi.top) at=349u
reset
alterparam ramp=0
reset
tran 20n 350u uic
wrdata overrun_b.txt v(clk) v(vdd) v(xdut.xcore.vth)
meas tran vth_forced_b_v max v(xdut.xcore.vth) from=150u to=160u
.endc
.end
