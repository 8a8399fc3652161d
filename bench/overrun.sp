* overrun: VTH forced above 1 V during ramp A, later during ramp B; the clock must resume
.param code=25
.include bench/macro.spice

vsup vsrc 0 pwl(0 0 10u {vdd})

* Forcing devices on the threshold node, kit PMOS from the supply. Each gate
* is low only inside its window, while CLK shows the chosen ramp running
* (CLK high for ramp A, low for ramp B), and until ARM has been seen in that
* window. The 25 us window holds a whole half period and the ramp's climb
* past the detector (1.16 V at 0.077 V/us at ss_cold) at every corner.
* Forcing ends when the overrun is caught, and what follows is the macro's
* own recovery.
vwina wina 0 pwl(0 0 200u 0 200.01u 1 225u 1 225.01u 0)
vwinb winb 0 pwl(0 0 300u 0 300.01u 1 325u 1 325.01u 0)
* ARM seen in the window: an integrator that climbs 1 V/us while ARM is high
bseena 0 seena i = 1u * v(wina) * (v(xdut.arm) > {vdd}/2)
bseenb 0 seenb i = 1u * v(winb) * (v(xdut.arm) > {vdd}/2)
cseena seena 0 1p
cseenb seenb 0 1p
rseena seena 0 1e12
rseenb seenb 0 1e12
bforcea fga 0 v = {vdd} * (1 - v(wina) * (v(clk) > {vdd}/2) * (v(seena) < 0.5))
bforceb fgb 0 v = {vdd} * (1 - v(winb) * (v(clk) < {vdd}/2) * (v(seenb) < 0.5))
xforcea xdut.vth fga vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforceb xdut.vth fgb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.vth) v(xdut.xvi.top)
tran 20n 400u uic
wrdata overrun.txt v(clk) v(vdd) v(xdut.vth)
wrdata latch.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)
meas tran vth_forced_a_v max v(xdut.vth) from=200u to=225u
meas tran vth_forced_b_v max v(xdut.vth) from=300u to=325u
meas tran arm_a_v max v(xdut.arm) from=200u to=225u
meas tran arm_b_v max v(xdut.arm) from=300u to=325u
meas tran vr_v find v(xdut.xvi.top) at=399u
.endc
.end
