* ----------------------------------------------------------------------------
* luatic_vi.spice  V-I converter, trim string, bias mirror and start-up
* ----------------------------------------------------------------------------

.subckt luatic_vi VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IA IB IBIAS INIT
XAMP    VDD VSS VREF TOP IBIAS GATE                       luatic_vi_amp
XSTAGE  VDD VSS VREF GATE TOP IA IB IBIAS INIT            luatic_vi_stage
XRES    VDD VSS TOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5   luatic_vi_res
.ends luatic_vi

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
.subckt luatic_vi_amp VDD VSS INP INN IBIAS OUT

* tail
* 0.48 of the mirror unit, 57 nA at tt
XTAIL  TAIL IBIAS VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair
* two 4/20 in series per side, 160 um2 for 1.2 mV offset sigma with the
* loads. 28 nA on W/L 0.1 is near gm/ID 12 (634 and 135 nA/sq at gm/ID 10
* and 15, tt L 16).
* Bodies stay at VDD because the body effect lifts TAIL and gives the output
* the swing it needs to reach the follower gate at ff, 1.62 V.
XPA1   PA   INP   TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=20 ad=1.16   as=1.16   pd=8.58 ps=8.58
XPA2   MID  INP   PA   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=20 ad=1.16   as=1.16   pd=8.58 ps=8.58
XPB1   PB   INN   TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=20 ad=1.16   as=1.16   pd=8.58 ps=8.58
XPB2   OUT  INN   PB   VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=20 ad=1.16   as=1.16   pd=8.58 ps=8.58

* load mirror
* four 0.5/20 in series, W/L 0.5/80 puts 28 nA near gm/ID 10 (4475 nA/sq,
* tt L 8) so the loads add little offset. W 0.42 at L 20 has no valid model
* bin at ss (Pclm error), hence 0.5.
XNA1   MID  MID   NA1  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20 ad=0.145  as=0.145  pd=1.58 ps=1.58
XNA2   NA1  MID   NA2  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20 ad=0.145  as=0.145  pd=1.58 ps=1.58
XNA3   NA2  MID   NA3  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20 ad=0.145  as=0.145  pd=1.58 ps=1.58
XNA4   NA3  MID   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20 ad=0.145  as=0.145  pd=1.58 ps=1.58
XNB1   OUT  MID   NB1  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20 ad=0.145  as=0.145  pd=1.58 ps=1.58
XNB2   NB1  MID   NB2  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20 ad=0.145  as=0.145  pd=1.58 ps=1.58
XNB3   NB2  MID   NB3  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20 ad=0.145  as=0.145  pd=1.58 ps=1.58
XNB4   NB3  MID   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20 ad=0.145  as=0.145  pd=1.58 ps=1.58

* compensation
* 2 x 0.48 pF sets the loop crossover near 45 kHz for 69 deg or more. Both
* halves return to VSS, because a half on VDD moved OUT with every supply
* step (TOP 0.50 V to 0.63 V for 5 us on a 1 us step at tt). The start-up
* speed it gave comes from the gate pre-charge in luatic_vi_stage.
XCC1   VSS  OUT   sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCC2   VSS  OUT   sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

.ends luatic_vi_amp

* ----------------------------------------------------------------------------
* Follower, mirror, ready detector and start-up
* ----------------------------------------------------------------------------
.subckt luatic_vi_stage VDD VSS VREF GATE TOP IA IB IBIAS INIT

* follower
* 111 nA on W/L 80 is 1.4 nA/sq, deep below gm/ID 20 (456 nA/sq, tt L 0.5),
* which keeps GATE at 0.77 to 0.99 V, inside the amplifier swing
XF     IBIAS GATE  TOP  VSS sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5 ad=11.6   as=11.6   pd=80.58 ps=80.58

* mirror diode
* unit of four 3.5/20 in series, 3.5/80 at gm/ID 6 (2631 nA/sq, 0.807 V, tt
* L 16); 280 um2 per copy keeps the mirror mismatch near 0.5%
XD1    D1    IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58
XD2    D2    IBIAS D1  VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58
XD3    D3    IBIAS D2  VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58
XD4    IBIAS IBIAS D3  VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58

* ramp copy A
* mirror unit
XA1    A1    IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58
XA2    A2    IBIAS A1  VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58
XA3    A3    IBIAS A2  VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58
XA4    IA    IBIAS A3  VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58

* ramp copy B
* mirror unit
XB1    B1    IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58
XB2    B2    IBIAS B1  VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58
XB3    B3    IBIAS B2  VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58
XB4    IB    IBIAS B3  VDD sky130_fd_pr__pfet_01v8_lvt w=3.5  l=20  ad=1.015  as=1.015  pd=7.58 ps=7.58

* ready sense copy
* six 0.42/20 in series, 0.08 of the unit (9 nA at tt)
XE1    E1    IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2    E2    IBIAS E1  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE3    E3    IBIAS E2  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE4    E4    IBIAS E3  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE5    E5    IBIAS E4  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE6    SENSE IBIAS E5  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready threshold
* While ARMED is high this slice of the follower takes about 4% of the R
* current through SENSE, so SENSE rises once the sense copy carries about
* half its nominal current. The slice is switched out once ready, so it adds
* neither error nor mismatch in operation.
XFS    SPLIT GATE  TOP   VSS sky130_fd_pr__nfet_01v8_lvt w=2.4  l=0.5  ad=0.696  as=0.696  pd=5.38 ps=5.38
XSW    SENSE ARMED SPLIT VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch, passes nA

* regulation detector
* Conducts only while TOP sits well below VREF, which holds INIT high
* whenever the loop has not taken hold, whatever the copies carry.
XRD    SENSE VREF  TOP   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58

* collapse pull-down
* 0.1, 0.7 and 3 nA at ss, tt and ff from VREF on four 0.5/20 in series,
* enabled once ready so that INIT re-arms when the copies collapse
XWS    SENSE READY W0    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
XW1    W0    VREF  W1    VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145  as=0.145  pd=1.58 ps=1.58
XW2    W1    VREF  W2    VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145  as=0.145  pd=1.58 ps=1.58
XW3    W2    VREF  W3    VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145  as=0.145  pd=1.58 ps=1.58
XW4    W3    VREF  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145  as=0.145  pd=1.58 ps=1.58

* reference detector
* VLOW is pulled up by 0.06 of the mirror unit (7 nA at tt) and pulled down
* by VREF on XVD, so VOK is low while VREF is absent and holds INIT high.
* VOK falls at VREF 0.12, 0.25 and 0.36 V (ff_hot, tt, ss_cold).
XV1    V1    IBIAS VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV2    V2    IBIAS V1    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV3    V3    IBIAS V2    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV4    V4    IBIAS V3    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV5    V5    IBIAS V4    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV6    V6    IBIAS V5    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV7    V7    IBIAS V6    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XV8    VLOW  IBIAS V7    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVD    VLOW  VREF  VSS   VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58 ps=8.58
XOP    VOK   VLOW  VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON    VOK   VLOW  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready logic
XIP1   ARMED SENSE VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; under 1 pA/um off at ff
XIN1   ARMED SENSE VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, SENSE idles near 0.5 V
XIP2   READY ARMED VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; table inverter, FO4 132 ps
XIN2   READY ARMED VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* INIT is asserted while the bias is not ready or VREF is absent
XIP3   INIT  READY VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives 20 fF
XIP4   INIT  VOK   VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3   INIT  READY IN3   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN4   IN3   VOK   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* XKR sinks 2.9 to 3.3 uA (VGS = VDD on 0.5/20) and XK, 23 mirror units on a
* short channel that follows IBIAS within nanoseconds, matches it at 0.7 to
* 0.9 of the nominal bias. The kick through XSU therefore stops short of the
* working point instead of overdriving the 5 pF line, which the slow sense
* copy alone cannot prevent.
XK     KX    IBIAS VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2.4  l=2    ad=0.696  as=0.696  pd=5.38 ps=5.38
XKR    KX    ARMED VSS   VSS sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145  as=0.145  pd=1.58 ps=1.58
XNP1   KN    KX    VDD   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; table inverter sizes
XNP2   KICK  READY KN    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNN1   KICK  KX    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN2   KICK  READY VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU    IBIAS KICK  VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 25 to 40 uA peak, 6 pA/um off at ff

* gate pre-charge
* While ARMED, two 0.5 MOhm strips hold GATE at VDD/2, near its 0.77 to
* 0.99 V working point, for 1.6 to 2 uA. A divider rather than a capacitor,
* so that no supply step reaches GATE once the switches open. res_xhigh_po
* is not used here because its model, left floating between two open
* switches, took the loop gain to -32 dB in the AC run at ss_cold.
XGP    GP    READY VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRP   GP    GATE  VSS   sky130_fd_pr__res_high_po  w=0.35 l=500
XGRN   GATE  GN    VSS   sky130_fd_pr__res_high_po  w=0.35 l=500
XGN    GN    ARMED VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
CWG    GATE  VSS 10f ; wire estimate, amplifier to follower
CWT    TOP   VSS 20f ; wire estimate, string top to follower and amplifier

.ends luatic_vi_stage

* ----------------------------------------------------------------------------
* Trimmed resistor
* ----------------------------------------------------------------------------
* R0 is 100 units, and every part of the string is res_xhigh_po in series
* with res_high_po of about the same resistance, so the temperature
* coefficient of R does not move with the code. ngspice drops the body
* coefficient of res_xhigh_po (-2.47e-3/K on the model card), which the drift
* bench applies to the res_xhigh_po share it measures at node FX; res_high_po
* keeps its +0.514e-3/K. One unit is 20.4 kOhm of res_xhigh_po (13.79 um on
* w 1.41 at 2000 ohm/sq) and 20.4 kOhm of res_high_po (20.38 um on w 0.35 at
* 996 ohm/um). R0 is then about 4.08 MOhm, which puts code 25 at 100 kHz at
* tt with the extracted wiring of the drawn core (56 fF on each ramp).
* The lengths are subcircuit parameters and not .param lines because a
* .param inside a subcircuit that is read twice stops ngspice.
.subckt luatic_vi_res VDD VSS TOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 xunit=13.79 hunit=20.38

* fixed part, res_xhigh_po
* 1940 um2 of res_xhigh_po in R0 keeps its share of the mismatch near 0.05%
XRF1   TOP  RF1  VSS sky130_fd_pr__res_xhigh_po w=1.41 l={25*xunit}
XRF2   RF1  RF2  VSS sky130_fd_pr__res_xhigh_po w=1.41 l={25*xunit}
XRF3   RF2  FX   VSS sky130_fd_pr__res_xhigh_po w=1.41 l={25*xunit}

* fixed part, res_high_po
* kit width 0.35, 710 um2 in R0 for under 0.04% of mismatch
XHF1   FX   HF1  VSS sky130_fd_pr__res_high_po  w=0.35 l={25*hunit}
XHF2   HF1  HF2  VSS sky130_fd_pr__res_high_po  w=0.35 l={25*hunit}
XHF3   HF2  T5   VSS sky130_fd_pr__res_high_po  w=0.35 l={25*hunit}

* binary segments
* each segment in the same ratio as the fixed part
XRS5   T5   H5   VSS sky130_fd_pr__res_xhigh_po w=1.41 l={32*xunit}
XHS5   H5   T4   VSS sky130_fd_pr__res_high_po  w=0.35 l={32*hunit}
XRS4   T4   H4   VSS sky130_fd_pr__res_xhigh_po w=1.41 l={16*xunit}
XHS4   H4   T3   VSS sky130_fd_pr__res_high_po  w=0.35 l={16*hunit}
XRS3   T3   H3   VSS sky130_fd_pr__res_xhigh_po w=1.41 l={8*xunit}
XHS3   H3   T2   VSS sky130_fd_pr__res_high_po  w=0.35 l={8*hunit}
XRS2   T2   H2   VSS sky130_fd_pr__res_xhigh_po w=1.41 l={4*xunit}
XHS2   H2   T1   VSS sky130_fd_pr__res_high_po  w=0.35 l={4*hunit}
XRS1   T1   H1   VSS sky130_fd_pr__res_xhigh_po w=1.41 l={2*xunit}
XHS1   H1   T0   VSS sky130_fd_pr__res_high_po  w=0.35 l={2*hunit}
XRS0   T0   H0   VSS sky130_fd_pr__res_xhigh_po w=1.41 l={xunit}
XHS0   H0   VSS  VSS sky130_fd_pr__res_high_po  w=0.35 l={hunit}

* bypass switches
* 1.43 kOhm on at ss, 1.62 V and 105 C with 0.15 V on the source, 2.9% of
* the smallest segment there
XS5    T5   SB5  T4   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XS4    T4   SB4  T3   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XS3    T3   SB3  T2   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XS2    T2   SB2  T1   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XS1    T1   SB1  T0   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XS0    T0   SB0  VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58

* trim inverters
* table inverter sizes, FO4 132 ps at tt
XIP5   SB5  TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN5   SB5  TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4   SB4  TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4   SB4  TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3   SB3  TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3   SB3  TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2   SB2  TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2   SB2  TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1   SB1  TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1   SB1  TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0   SB0  TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0   SB0  TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends luatic_vi_res
