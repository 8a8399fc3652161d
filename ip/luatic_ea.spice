* ----------------------------------------------------------------------------
* luatic_ea.spice  integrator amplifier with indirect compensation
* ----------------------------------------------------------------------------

.subckt luatic_ea VDD VSS INP INN IBIAS OUT

* tail
XT1    TM     IBIAS  VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.63  l=20   ad=0.1827 as=0.1827 pd=1.84  ps=1.84  ; 0.63/40 is 0.36 of the 3.5/80 unit, 44 nA at tt
XT2    TAIL   IBIAS  TM     VDD sky130_fd_pr__pfet_01v8_lvt w=0.63  l=20   ad=0.1827 as=0.1827 pd=1.84  ps=1.84

* input pair
* 300 um2 per side gives 0.89 mV offset sigma (10.89 mV um per device). INN
* sits on the diode side, so the stage inverts from INN to OUT. The pair's
* own n-well rides on TAIL, so that a supply step does not couple onto SUM
* through the well.
XP1A   P1     INN    TAIL   TAIL sky130_fd_pr__pfet_01v8_lvt w=10    l=15   ad=2.9    as=2.9    pd=20.58 ps=20.58 ; 22 nA on 10/30 is 66 nA/sq, gm/ID near 17 (135 and 7.5 nA/sq at 15 and 20, tt L 16)
XP1B   MIRROR INN    P1     TAIL sky130_fd_pr__pfet_01v8_lvt w=10    l=15   ad=2.9    as=2.9    pd=20.58 ps=20.58
XP2A   P2     INP    TAIL   TAIL sky130_fd_pr__pfet_01v8_lvt w=10    l=15   ad=2.9    as=2.9    pd=20.58 ps=20.58
XP2B   STAGE1 INP    P2     TAIL sky130_fd_pr__pfet_01v8_lvt w=10    l=15   ad=2.9    as=2.9    pd=20.58 ps=20.58

* common-gate devices
* CASB is the low-impedance node that takes the compensation current. The
* common-gate gm is 0.63 uS against 0.38 uS for the input pair at tt (1.5
* times at ff), which keeps the pole pair of this path damped.
XCGA   MIRROR VCAS   CASA   VSS sky130_fd_pr__nfet_01v8_lvt w=5     l=1    ad=1.45   as=1.45   pd=10.58 ps=10.58 ; 4.4 nA/sq, deep below gm/ID 20 (456 nA/sq, tt L 1)
XCGB   STAGE1 VCAS   CASB   VSS sky130_fd_pr__nfet_01v8_lvt w=5     l=1    ad=1.45   as=1.45   pd=10.58 ps=10.58

* mirror load
* four 2.5/20 in series per side, 200 um2 for 0.34 mV offset sigma
XNA1   CASA   MIRROR NA1    VSS sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58  ps=5.58  ; 2.5/80 at 22 nA is 700 nA/sq, gm/ID near 19 (458 nA/sq at 20, tt L 8)
XNA2   NA1    MIRROR NA2    VSS sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58  ps=5.58
XNA3   NA2    MIRROR NA3    VSS sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58  ps=5.58
XNA4   NA3    MIRROR VSS    VSS sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58  ps=5.58
XNB1   CASB   MIRROR NB1    VSS sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58  ps=5.58
XNB2   NB1    MIRROR NB2    VSS sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58  ps=5.58
XNB3   NB2    MIRROR NB3    VSS sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58  ps=5.58
XNB4   NB3    MIRROR VSS    VSS sky130_fd_pr__nfet_01v8     w=2.5   l=20   ad=0.725  as=0.725  pd=5.58  ps=5.58

* common-gate bias
* The diode holds CASA and CASB at 0.19 V (ss) to 0.25 V (ff). Below about
* 0.17 V the top load segment leaves saturation and its 100 fF of channel
* lands on CASB, which undamps the compensation loop at ff.
XB1    B1     IBIAS  VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; five in series, 0.42/100, 10.7 nA at tt
XB2    B2     IBIAS  B1     VDD sky130_fd_pr__pfet_01v8_lvt w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XB3    B3     IBIAS  B2     VDD sky130_fd_pr__pfet_01v8_lvt w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XB4    B4     IBIAS  B3     VDD sky130_fd_pr__pfet_01v8_lvt w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XB5    VCAS   IBIAS  B4     VDD sky130_fd_pr__pfet_01v8_lvt w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XBD    VCAS   VCAS   VSS    VSS sky130_fd_pr__nfet_01v8     w=0.5   l=20   ad=0.145  as=0.145  pd=1.58  ps=1.58  ; 430 nA/sq, 0.57 V at tt; W 0.42 at L 20 has no ss bin

* output stage
* A whole mirror unit here moves the output pole up by the phase that the
* pair's well, now on TAIL, takes from the loop.
XLOAD  OUT    IBIAS  VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.875 l=20   ad=0.2538 as=0.2538 pd=2.33  ps=2.33  ; one 111 nA unit
XDRV   OUT    STAGE1 VSS    VSS sky130_fd_pr__nfet_01v8     w=0.5   l=2    ad=0.145  as=0.145  pd=1.58  ps=1.58  ; 230 nA/sq lifts STAGE1 to 0.49 to 0.64 V, small gate

* compensation
* CC returns the output current through XCGB into CASB and not onto STAGE1,
* so the stage has no right-half-plane zero. CD on STAGE1 is the least MIM
* unit: a larger CD lowered the follower margin at ff_hot (55 deg at 44 fF).
XCC    OUT    CASB   sky130_fd_pr__cap_mim_m3_1 w=9.5  l=9.5                                                      ; 180 fF, crossover 66 to 84 kHz as integrator, 130 to 194 kHz as follower
XCD    STAGE1 VSS    sky130_fd_pr__cap_mim_m3_1 w=2    l=2                                                        ; 8 fF

.ends luatic_ea
