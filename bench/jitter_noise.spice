* ----------------------------------------------------------------------------
* jitter_noise.spice  noise benches of the ramp current, comparator and VTH
* ----------------------------------------------------------------------------
* Three circuits share this deck, each with its own converter and core. The
* first holds the ramp copies at the ramp's middle, the second holds
* comparator A at its crossing, and the third closes the EA around CINT in
* hold. Every bench resistor is made silent (noisy=0), so that only the
* macro's own devices are measured.

* The default gmin puts 1 TOhm across every junction on SUM, which bends the
* integrator below 10 Hz. 1e-15 moves those shunts out of the sweep. KLU
* breaks .noise, so the sparse solver is named.
.option num_threads=1 sparse gmin=1e-15

* ----------------------------------------------------------------------------
* Supply, reference and trim code 25
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vrefs   vrefs   0       dc 0.5 ac 1
rref    vrefs   vref    10k     noisy=0
vtrim0  trims0  0       {vdd}
vtrim1  trims1  0       0
vtrim2  trims2  0       0
vtrim3  trims3  0       {vdd}
vtrim4  trims4  0       {vdd}
vtrim5  trims5  0       0
rtrim0  trims0  trim0   1k      noisy=0
rtrim1  trims1  trim1   1k      noisy=0
rtrim2  trims2  trim2   1k      noisy=0
rtrim3  trims3  trim3   1k      noisy=0
rtrim4  trims4  trim4   1k      noisy=0
rtrim5  trims5  trim5   1k      noisy=0

* ----------------------------------------------------------------------------
* Ramp copies into the ramp's middle
* ----------------------------------------------------------------------------
xvi     vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 ia ib ibias init luatic_vi
via     ia      0       0.25
vib     ib      0       0.25
* copy currents as voltages, 1 V per A
hsensea sensea  0       via     1
hsenseb senseb  0       vib     1

* Norton equivalent of the string's noise, for the transfer to the copies.
* It carries an AC value only in the run that measures that transfer.
iresx   0       xvi.top dc 0 ac 0

* bias line load of the latch: fourteen lvt 0.42/20 gates at two thirds of
* 8.4 fF/um2, and the macro's 50 fF wire estimate
clatch  ibias   vdd     0.7p

* core with both ramps below VTH, as between crossings
xcore   vdd 0 vref ca cb ibias 0 0 0 vdd vdd 0 0 cmpa cmpb ovr vtho vth luatic_core
vca     cas     0       0.25
rca     cas     ca      1k      noisy=0
vcb     cbs     0       0.25
rcb     cbs     cb      1k      noisy=0
vths    vths    0       0.45
rth     vths    vth     1k      noisy=0
lfb     vth     xcore.sum       1e15
ccmpa   cmpa    0       10f
ccmpb   cmpb    0       10f
covr    ovr     0       5f

* ----------------------------------------------------------------------------
* Second circuit: comparator A at its crossing
* ----------------------------------------------------------------------------
* A comparator held in its linear range couples its noise into the bias
* line, which it does in operation only during a crossing, so it has its own
* converter and bias line.
xvi2    vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 ia2 ib2 ibias2 init2 luatic_vi
via2    ia2     0       0.25
vib2    ib2     0       0.25
clatch2 ibias2  vdd     0.7p

xcore2  vdd 0 vref ca2 cb2 ibias2 0 0 0 vdd vdd 0 0 cmpa2 cmpb2 ovr2 vtho2 vth2 luatic_core
vcas    cas2    0       dc 0.45 ac 0
rca2    cas2    ca2     1k      noisy=0
vcb2    cbs2    0       0.25
rcb2    cbs2    cb2     1k      noisy=0
vths2   vths2   0       0.45
rth2    vths2   vth2    1k      noisy=0
lfb2    vth2    xcore2.sum      1e15
ccmpa2  cmpa2   0       10f
ccmpb2  cmpb2   0       10f
covr2   ovr2    0       5f

* ----------------------------------------------------------------------------
* Third circuit: EA closed around CINT, hold phase
* ----------------------------------------------------------------------------
xvi3    vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 ia3 ib3 ibias3 init3 luatic_vi
via3    ia3     0       0.25
vib3    ib3     0       0.25
clatch3 ibias3  vdd     0.7p

xcore3  vdd 0 vref ca3 cb3 ibias3 0 0 0 vdd vdd 0 0 cmpa3 cmpb3 ovr3 vtho3 vth3 luatic_core
vca3    cas3    0       0.25
rca3    cas3    ca3     1k      noisy=0
vcb3    cbs3    0       0.25
rcb3    cbs3    cb3     1k      noisy=0
vclose  vth3    vtho3   0
lfb3    vth3    xcore3.sum      1e15
ccmpa3  cmpa3   0       10f
ccmpb3  cmpb3   0       10f
covr3   ovr3    0       5f

* The converter also has its zero-current state, and the resistor model
* overflows far from 0.5 V at ss_cold, so Newton starts from the bias lines,
* the string tops and the threshold near their working points. The EA, with
* its input pair's wells on its tail, also has a railed state at ss_cold, so
* its tail and first stage start near theirs too (named as in the flat
* extraction of the core).
.nodeset v(ibias)={vdd-0.75} v(ibias2)={vdd-0.75} v(ibias3)={vdd-0.75}
+ v(xvi.top)=0.5 v(xvi2.top)=0.5 v(xvi3.top)=0.5 v(vth3)=0.5 v(xcore3.sum)=0.5
+ v(xcore3.xea_tail)=1.1 v(xcore3.xea_stage1)=0.55 v(xcore3.xea_mirror)=0.55

* ----------------------------------------------------------------------------
* Resistor noise check
* ----------------------------------------------------------------------------
* One resistor of each kind carries 1 uA, so its noise can be set against
* 4kTR and the part that .noise leaves out can be added by hand.
icheckx 0       checkx  dc 1u ac 0
xcheckx checkx  0 0     sky130_fd_pr__res_xhigh_po w=1.41 l=100
icheckh 0       checkh  dc 1u ac 0
xcheckh checkh  0 0     sky130_fd_pr__res_high_po  w=0.35 l=100
