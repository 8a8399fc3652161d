* ----------------------------------------------------------------------------
* core_break.spice  luatic_core with its EA loop broken at VTHO/VTH
* ----------------------------------------------------------------------------
* The deck that includes this file supplies vdd, vref and the bias line
* ibias, and names the top of its resistor rtop.

* The default gmin puts 1 TOhm across every junction on SUM, which bends the
* loop phase below 10 Hz. 1e-15 moves those shunts out of the sweep.
.option num_threads=1 gmin=1e-15

* ----------------------------------------------------------------------------
* Ramps held near 0.25 V, switch drives set per case below
* ----------------------------------------------------------------------------
via     ia      0       0.25
vib     ib      0       0.25
vrsta   rsta    0       0
vrstb   rstb    0       0
vsmpa   smpa    0       {vdd}
vsmpb   smpb    0       {vdd}
vxfra   xfra    0       0
vxfrb   xfrb    0       0
varm    arm     0       0

* ----------------------------------------------------------------------------
* Core, opened between the amplifier output and the threshold
* ----------------------------------------------------------------------------
xcore   vdd 0 vref ia ib ibias arm rsta rstb smpa smpb xfra xfrb cmpa cmpb ovr
+       vtho vth luatic_core
vinj    vth     vtho    dc 0 ac 1
iinj    0       vth     dc 0 ac 0

* DC path from VTH to SUM, open above 10 mHz
lfb     vth     xcore.sum       1e15

* next-stage loads, as in the macro
ccmpa   cmpa    0       10f
ccmpb   cmpb    0       10f
covr    ovr     0       5f

.control
op
let offset = (v(xcore.sum) - v(vref))*1000
echo "sum_offset_mv = $&offset"
let vr = v(rtop)
echo "vr_v = $&vr"
let vddv = v(vdd)
set vddval = "$&vddv"

* Each case runs a voltage and a current injection at the break and combines
* them as Middlebrook's double injection, lg = (Tv Ti - 1)/(Tv + Ti + 2),
* because neither side of the break is a low impedance. Transfer puts CS_A
* on SUM (its sample switch open), hold opens both transfer switches, and
* the follower cases close the CINT short of ARM. The post script reads the
* margins from the records.
set xfrs = ( 1 0 1 0 )
set arms = ( 0 0 1 1 )
foreach case transfer hold follower_transfer follower_hold
  if $xfrs[1] = 1
    alter @vxfra[dc] = $vddval
    alter @vsmpa[dc] = 0
  else
    alter @vxfra[dc] = 0
    alter @vsmpa[dc] = $vddval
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
  let tv = -v(vtho)/v(vth)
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
