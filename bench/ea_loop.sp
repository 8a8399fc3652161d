* ea_loop.sp  loop gain of the error amplifier in its integrator, on the macro's bias
.include ip/luatic_vi.spice
.include ip/luatic_core.spice
.include ip/luatic_ea.spice
.include ip/luatic_cmp.spice

* ----------------------------------------------------------------------------
* Supply, reference and trim code 25
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vrefs   vrefs   0       0.5
rref    vrefs   vref    10k
vtrim0  trims0  0       {vdd}
vtrim1  trims1  0       0
vtrim2  trims2  0       0
vtrim3  trims3  0       {vdd}
vtrim4  trims4  0       {vdd}
vtrim5  trims5  0       0
rtrim0  trims0  trim0   1k
rtrim1  trims1  trim1   1k
rtrim2  trims2  trim2   1k
rtrim3  trims3  trim3   1k
rtrim4  trims4  trim4   1k
rtrim5  trims5  trim5   1k

* ----------------------------------------------------------------------------
* Bias from the converter
* ----------------------------------------------------------------------------
xvi     vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 ia ib ibias init luatic_vi
* the latch's bias copies and the line's wire estimate
cbias   ibias   vdd     50f
etop    rtop    0       xvi.top 0 1

.include bench/core_break.spice
.end
