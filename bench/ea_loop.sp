* ea_loop.sp  loop gain of the error amplifier in its integrator
.include ip/luatic_vi.spice
.include ip/luatic_ea.spice
.include ip/luatic_cmp.spice
* The default gmin puts 1 TOhm across every junction on SUM, which bends the
* loop phase below 10 Hz. 1e-15 moves those shunts out of the sweep.
.option num_threads=1 gmin=1e-15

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
* Bias from the converter, ramp copies held near 0.25 V
* ----------------------------------------------------------------------------
xvi     vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 ia ib ibias init luatic_vi
via     ia      0       0.25
vib     ib      0       0.25

* ----------------------------------------------------------------------------
* Switch drives, set per case below
* ----------------------------------------------------------------------------
vxfra   xfra    0       0
vxfrb   xfrb    0       0
varm    arm     0       0

* ----------------------------------------------------------------------------
* Amplifier, opened between SUM and its INN gate
* ----------------------------------------------------------------------------
xea     vdd 0 vref inn ibias vth luatic_ea
vinj    inn     sum     dc 0 ac 1
iinj    0       inn     dc 0 ac 0

* DC path from VTH to SUM, open above 10 mHz
lfb     vth     sum     1e15

* integrator and sampling capacitors
xcint   sum vth sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xcsa    csa 0   sky130_fd_pr__cap_mim_m3_1 w=7.07  l=7.07
xcsb    csb 0   sky130_fd_pr__cap_mim_m3_1 w=7.07  l=7.07
* An open switch leaves CS floating, which stops the operating point at ff,
* so each CS is parked at SUM through 1 TOhm.
rcsa    csa     sum     1e12
rcsb    csb     sum     1e12

* transfer switches and the integrator short
xxfra   csa xfra sum 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfrb   csb xfrb sum 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm    sum arm  vth 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparators on the threshold, ramps below it
xcmpa   vdd 0 ia vth ibias cmpa luatic_cmp
xcmpb   vdd 0 ib vth ibias cmpb luatic_cmp
ccmpa   cmpa    0       10f
ccmpb   cmpb    0       10f

* wire estimates
cwsum   sum     0       5f      $ wire estimate, summing node
cwvth   vth     0       30f     $ wire estimate, threshold to both comparators

.control
op
let offset = (v(sum) - v(vref))*1000
echo "sum_offset_mv = $&offset"
let vr = v(xvi.top)
echo "vr_v = $&vr"
let vddv = v(vdd)
set vddval = "$&vddv"

* Each case runs a voltage and a current injection at the break and combines
* them as Middlebrook's double injection, lg = (Tv Ti - 1)/(Tv + Ti + 2),
* because the INN gate is no small load next to CINT. Transfer puts CS on
* SUM, hold opens both transfer switches, and the follower cases close the
* CINT short of ARM. The post script reads the margins from the records.
set xfrs = ( 1 0 1 0 )
set arms = ( 0 0 1 1 )
foreach case transfer hold follower_transfer follower_hold
  if $xfrs[1] = 1
    alter @vxfra[dc] = $vddval
  else
    alter @vxfra[dc] = 0
  end
  if $arms[1] = 1
    alter @varm[dc] = $vddval
  else
    alter @varm[dc] = 0
  end
  shift xfrs
  shift arms
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1 1g
  let tv = -v(sum)/v(inn)
  set tvplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1 1g
  let ti = i(vinj)/(1 - i(vinj))
  let tvc = {$tvplot}.tv
  let lg = (tvc*ti - 1)/(tvc + ti + 2)
  wrdata loop_{$case}.txt lg
end
.endc
.end
