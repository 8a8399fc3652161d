* core_loop.sp  loop gain of the error amplifier on luatic_core alone, bench bias
.include ip/luatic_core.spice
.include ip/luatic_ea.spice
.include ip/luatic_cmp.spice
.include ip/luatic_vi.spice

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vrefs   vrefs   0       0.5
rref    vrefs   vref    10k

* ----------------------------------------------------------------------------
* Bench bias
* ----------------------------------------------------------------------------
.include bench/bench_bias.spice

.include bench/core_break.spice
.end
