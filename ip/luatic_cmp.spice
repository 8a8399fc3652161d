* ----------------------------------------------------------------------------
* luatic_cmp.spice  continuous-time ramp comparator
* ----------------------------------------------------------------------------

.subckt luatic_cmp VDD VSS INP INN IBIAS OUT

* tail
* Two mirror units, because the pair's delay on the 0.1 V/us ramp falls
* as the square root of its current into the drawn STAGE1 wiring.
XTAIL1 TAIL   IBIAS  VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.875 l=20   ad=0.2538 as=0.2538 pd=2.33 ps=2.33 ; one 111 nA unit
XTAIL2 TAIL   IBIAS  VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.875 l=20   ad=0.2538 as=0.2538 pd=2.33 ps=2.33 ; 222 nA at tt with XTAIL1

* input pair
* INP sits on the diode side, so OUT is high when INP is above INN. The
* small gate adds about 1.5 fF to the timing capacitor.
XINP   DIODE  INP    TAIL   VDD sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58 ; 111 nA on 4 sq, 28 nA/sq, moderate inversion
XINN   STAGE1 INN    TAIL   VDD sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58 ; matches XINP

* mirror load
XMD    DIODE  DIODE  VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum area keeps STAGE1 light
XMO    STAGE1 DIODE  VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches XMD

* gain stage
* XLOAD conducts only while OUT is high, so the stage costs nothing between
* crossings. The small XGAIN gate keeps STAGE1 light. XGAIN is an lvt
* device so that STAGE1 trips it about 0.1 V lower on its slow rise.
XLOAD  STAGE2 IBIAS  VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.875 l=20   ad=0.2538 as=0.2538 pd=2.33 ps=2.33 ; one unit
XGAIN  STAGE2 STAGE1 VSS    VSS sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.15 um2 gate

* starved output inverter
* XSTARVE limits the crossing current on the slow STAGE2 rise to one mirror
* unit. The rising OUT edge is taken from CRES by charge sharing instead,
* which keeps the delay within 9 ns from 1.62 V to 1.98 V.
XSTARVE STARVE IBIAS VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.875 l=20   ad=0.2538 as=0.2538 pd=2.33 ps=2.33 ; one 111 nA unit
XOP    OUT    STAGE2 STARVE VDD sky130_fd_pr__pfet_01v8     w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; table inverter, under 1 pA/um off at ff
XON    OUT    STAGE2 VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; table inverter
XCRES  STARVE VSS    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                          ; 32 fF, three times the 10 fF latch input

.ends luatic_cmp
