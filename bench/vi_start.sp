* vi_start.sp  bias start-up after fast and slow supply ramps
.include ip/luatic_vi.spice

* Gear integration because trapezoidal steps leave about 1% of numerical
* ringing in the current read from the large mirror copies.
.option num_threads=1 reltol=1e-4 method=gear

* ----------------------------------------------------------------------------
* Supply, reference and trim code 25, ramped together from 0 V
* ----------------------------------------------------------------------------
.param tramp = 1u
vdd     vdd     0       pwl(0 0 {tramp} {vdd})
vrefs   vrefs   0       pwl(0 0 {tramp} 0.5)
rref    vrefs   vref    10k
vtrim0  trims0  0       pwl(0 0 {tramp} {vdd})
vtrim1  trims1  0       0
vtrim2  trims2  0       0
vtrim3  trims3  0       pwl(0 0 {tramp} {vdd})
vtrim4  trims4  0       pwl(0 0 {tramp} {vdd})
vtrim5  trims5  0       0
rtrim0  trims0  trim0   1k
rtrim1  trims1  trim1   1k
rtrim2  trims2  trim2   1k
rtrim3  trims3  trim3   1k
rtrim4  trims4  trim4   1k
rtrim5  trims5  trim5   1k

* ----------------------------------------------------------------------------
* Converter and loads
* ----------------------------------------------------------------------------
x1      vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 ia ib ibias init luatic_vi

* ramp copies read into 0.25 V
vsense  ia      sa      0
vsa     sa      0       0.25
cia     ia      0       1p
vsenseb ib      sb      0
vsb     sb      0       0.25
cib     ib      0       1p

* bias copies of the other blocks and line wire estimate
cbias   ibias   0       1.3p

* logic load
cinit   init    0       20f

.control
* fast ramp
tran 20n 100u 0 50n
wrdata start_fast.txt v(vdd) i(vsense)
let vr = v(x1.top)[length(time)-1]
echo "vr_v = $&vr"
let vfinal = v(vdd)[length(time)-1]
let vsettled = 0.99*vfinal
meas tran tsupply when v(vdd)=$&vsettled cross=1
meas tran ifinal avg i(vsense) from=90u to=100u
meas tran ifinalb avg i(vsenseb) from=90u to=100u
let mismatch = 100*(ifinalb/ifinal - 1)
echo "copy_mismatch_pct = $&mismatch"
let band = abs(i(vsense)-ifinal) - 0.01*ifinal
meas tran tleave when band=0 cross=last
let settle = (tleave - tsupply)*1e6
echo "fast_settle_check_us = $&settle"
let vhalf = vfinal/2
meas tran tinit when v(init)=$&vhalf fall=last
let tready = tinit*1e6
echo "fast_init_low_us = $&tready"

* slow ramp
alterparam tramp = 100u
reset
tran 20n 200u 0 50n
wrdata start_slow.txt v(vdd) i(vsense)
let vr = v(x1.top)[length(time)-1]
echo "vr_slow_v = $&vr"
let vfinal = v(vdd)[length(time)-1]
let vsettled = 0.99*vfinal
meas tran tsupply when v(vdd)=$&vsettled cross=1
meas tran ifinal avg i(vsense) from=180u to=200u
let band = abs(i(vsense)-ifinal) - 0.01*ifinal
meas tran tleave when band=0 cross=last
let settle = (tleave - tsupply)*1e6
echo "slow_settle_check_us = $&settle"
.endc
.end
