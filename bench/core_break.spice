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
varm    arm     0       dc 0 pwl(0 {vdd} 150u {vdd} 150.1u 0)

* ----------------------------------------------------------------------------
* Core, opened between the amplifier output and the threshold
* ----------------------------------------------------------------------------
xcore   vdd 0 vref ia ib ibias arm rsta rstb smpa smpb xfra xfrb cmpa cmpb ovr
+       vtho vth luatic_core
vinj    vth     vtho    dc 0 ac 1
iinj    0       vth     dc 0 ac 0

* operating-point start, from the settling transient below
.param ns_ibias=0 ns_vth=0 ns_vtho=0 ns_sum=0 ns_tail=0
+ ns_stage1=0 ns_mirror=0 ns_vcas=0 ns_casa=0 ns_casb=0
.nodeset v(ibias)={ns_ibias} v(vth)={ns_vth} v(vtho)={ns_vtho} v(xcore.sum)={ns_sum}
.nodeset v(xcore.xea.tail)={ns_tail} v(xcore.xea.stage1)={ns_stage1} v(xcore.xea.mirror)={ns_mirror} v(xcore.xea.vcas)={ns_vcas}
.nodeset v(xcore.xea.casa)={ns_casa} v(xcore.xea.casb)={ns_casb}

* DC path from VTH to SUM, open above 10 mHz
lfb     vth     xcore.sum       1e15

* next-stage loads, as in the macro
ccmpa   cmpa    0       10f
ccmpb   cmpb    0       10f
covr    ovr     0       5f
* the latch's settling window pair on VTH with ARM low, 15 fF to 17 fF over
* the corners by AC
cwin    vth     0       16f

.control
* Newton starts from the end of a 250 us transient from all nodes at 0 V, in
* which the bias starts through its own start-up and ARM holds CINT shorted
* until 150 us, as at the macro's power-up. The operating point has ARM at its
* DC value, low.
tran 100n 250u uic
let settled = v(ibias)[length(time)-1]
alterparam ns_ibias = $&settled
let settled = v(vth)[length(time)-1]
alterparam ns_vth = $&settled
let settled = v(vtho)[length(time)-1]
alterparam ns_vtho = $&settled
let settled = v(xcore.sum)[length(time)-1]
alterparam ns_sum = $&settled
let settled = v(xcore.xea.tail)[length(time)-1]
alterparam ns_tail = $&settled
let settled = v(xcore.xea.stage1)[length(time)-1]
alterparam ns_stage1 = $&settled
let settled = v(xcore.xea.mirror)[length(time)-1]
alterparam ns_mirror = $&settled
let settled = v(xcore.xea.vcas)[length(time)-1]
alterparam ns_vcas = $&settled
let settled = v(xcore.xea.casa)[length(time)-1]
alterparam ns_casa = $&settled
let settled = v(xcore.xea.casb)[length(time)-1]
alterparam ns_casb = $&settled
reset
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
