* window: edges of the ARM settling window against the follower's VTH, under RST_N
.include ip/luatic_core.spice
.include ip/luatic_ea.spice
.include ip/luatic_cmp.spice
.include ip/luatic_latch.spice
.include ip/luatic_vi.spice
.option method=gear

* ----------------------------------------------------------------------------
* Supply and reference, ramped from 0 V
* ----------------------------------------------------------------------------
vdd     vdd     0       pwl(0 0 10u {vdd})
vrefs   vrefs   0       pwl(0 0 10u 0.5)
rref    vrefs   vref    10k

* ----------------------------------------------------------------------------
* Bench bias
* ----------------------------------------------------------------------------
* The corner's VREF/R, as in core_loop. The converter itself is left out,
* because its res_xhigh_po model can run off to its false state in a cut
* step of the power-up.
.include bench/bench_bias.spice

* ramp copies, the same four devices on each ramp
xa1     a1      ibias   vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xa2     a2      ibias   a1      vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xa3     a3      ibias   a2      vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xa4     ia      ibias   a3      vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xb1     b1      ibias   vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xb2     b2      ibias   b1      vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xb3     b3      ibias   b2      vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xb4     ib      ibias   b3      vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ----------------------------------------------------------------------------
* Core and latch under ARM
* ----------------------------------------------------------------------------
* RST_N low all through, so ARM holds and the EA is a follower. INIT is low,
* as once the bias is ready.
rrst    rst_n   0       1k
rinit   init    0       1k
xcore   vdd 0 vref ia ib ibias arm rsta rstb smpa smpb xfra xfrb cmpa cmpb ovr
+       vth vth luatic_core
xlatch  vdd 0 cmpa cmpb init ovr rst_n ibias vref vth rsta rstb smpa smpb xfra
+       xfrb arm clk luatic_latch
cclk    clk     0       200f

* ----------------------------------------------------------------------------
* Threshold forcing
* ----------------------------------------------------------------------------
* A kit transmission gate, open until 150 us while the bias and the follower
* settle, then closed onto a source that sweeps VTH from 0.35 V to 0.65 V
* and back at 3 mV/us. The EA fights the source, so the edges are read on
* VTH itself and not on the source.
vforce  fsrc    0       pwl(0 0 150u 0.35 170u 0.35 270u 0.65 370u 0.35)
rforce  fsrc    fnode   1k
vgate   fon     0       pwl(0 0 150u 0 150.1u {vdd})
bgate   foff    0       v = v(vdd) - v(fon)
xfn     fnode   fon     vth     0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfp     fnode   foff    vth     vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vdd) v(vref) v(vth) v(arm) v(xlatch.outside) i(vrbias)
tran 200n 370u uic

* follower's own VTH, settled by about 100 us on the bench bias
meas tran follow_v avg v(vth) from=140u to=150u
meas tran vref_v avg v(vref) from=140u to=150u
meas tran arm_held_v min v(arm) from=20u to=370u
meas tran bias_current avg i(vrbias) from=140u to=150u
let bias_na = -1e9*bias_current
echo "bias_na = $&bias_na"
meas tran before_v avg v(vth) from=130u to=140u
let follower_offset_mv = 1000*(follow_v - vref_v)
let follower_drift_mv = 1000*(follow_v - before_v)
echo "follower_offset_mv = $&follower_offset_mv"
echo "follower_drift_mv = $&follower_drift_mv"

* each edge at the crossing nearer to the follower's VTH
let half = v(vdd)[length(time)-1]/2
meas tran low_up  find v(vth) when v(xlatch.outside)=$&half fall=1 from=170u to=270u
meas tran high_up find v(vth) when v(xlatch.outside)=$&half rise=1 from=170u to=270u
meas tran high_dn find v(vth) when v(xlatch.outside)=$&half fall=1 from=270u
meas tran low_dn  find v(vth) when v(xlatch.outside)=$&half rise=1 from=270u
let low_edge  = max(low_up, low_dn)
let high_edge = min(high_up, high_dn)
let low_margin_mv  = 1000*(follow_v - low_edge)
let high_margin_mv = 1000*(high_edge - follow_v)
let low_edge_mv    = 1000*(low_edge - vref_v)
let high_edge_mv   = 1000*(high_edge - vref_v)
echo "low_margin_mv = $&low_margin_mv"
echo "high_margin_mv = $&high_margin_mv"
echo "low_edge_mv = $&low_edge_mv"
echo "high_edge_mv = $&high_edge_mv"
.endc
.end
