* ----------------------------------------------------------------------------
* luatic_latch.spice  phase latch, switch phases and clock driver
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

* FO4 132 ps (tt) with nfet 0.42/0.15 and pfet 0.84/0.35
.subckt luatic_latch_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends luatic_latch_inv

* output driver, twice the unit inverter for the 10 fF switch lines
.subckt luatic_latch_drv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends luatic_latch_drv

* gates at the unit inverter sizes
.subckt luatic_latch_nand2 A B Y VDD VSS
XNA Y A S   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB S B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends luatic_latch_nand2

.subckt luatic_latch_nand4 A B C D Y VDD VSS
XNA Y  A S1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB S1 B S2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC S2 C S3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND S3 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA Y  A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y  B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y  C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD Y  D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends luatic_latch_nand4

.subckt luatic_latch_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA S A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B S   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends luatic_latch_nor2

.subckt luatic_latch_nor3 A B C Y VDD VSS
XNA Y  A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y  B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC Y  C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA S1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB S2 B S1  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y  C S2  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends luatic_latch_nor3

* Y = not ((A and B) or C)
.subckt luatic_latch_aoi21 A B C Y VDD VSS
XNA Y A S   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB S B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA T A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB T B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y C T   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends luatic_latch_aoi21

* Y = not ((A or B) and C)
.subckt luatic_latch_oai21 A B C Y VDD VSS
XNA T A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB T B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC Y C T   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA S A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B S   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends luatic_latch_oai21

* ----------------------------------------------------------------------------
* Non-overlap lag
* ----------------------------------------------------------------------------

* Y follows A, a rising edge about 20 ns late, a falling edge at once
.subckt luatic_latch_lag A Y VDD VSS
XP SLOW A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN FOOT A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The starve chain needs no bias. Its own channel is the delay capacitance,
* so the delay goes with L squared (17 ns to 20 ns over the corners).
* nfet_01v8 is kept at L 8, the longest length in the sizing tables.
XS1 SLOW VDD S1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 S1   VDD S2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 S2   VDD FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* long channel on the slow node keeps the crossing current low
XNO Y SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO Y SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends luatic_latch_lag

* ----------------------------------------------------------------------------
* Timer
* ----------------------------------------------------------------------------

* RAMP is charged by the bias copy on FEED while HOLD is low, and held at 0
* while HOLD is high. The copy current is steered to VSS whenever it is not
* charging, so the copies stay in saturation and never kick the IBIAS line.
* Past the threshold RAMP is pulled to VDD, which leaves the detector idle.
.subckt luatic_latch_timer HOLD FEED RAMP EXPIRED RUNNING VDD VSS wreset=0.42 lreset=0.15
XCG HOLD EXPIRED CHARGE VDD VSS luatic_latch_nor2
XDG CHARGE DUMP VDD VSS luatic_latch_inv
* steering switches, nfet L 0.15 leaks 44 pA/um (ff)
XSC RAMP CHARGE FEED VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD VSS  DUMP   FEED VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset, sized by the instance
XRS RAMP HOLD   VSS  VSS sky130_fd_pr__nfet_01v8 w={wreset} l={lreset} ad={0.29*wreset} as={0.29*wreset} pd={2*wreset+0.58} ps={2*wreset+0.58}

* threshold near the nfet VGS at 1.5 uA/sq, 0.68 V (tt)
XND DONE_N RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD DONE_N RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1 DONE_N  EXPIRED VDD VSS luatic_latch_inv
XI2 EXPIRED RUNNING VDD VSS luatic_latch_inv

* snap to VDD, released by HOLD, plain pfet at L 0.35 for low leakage
XPH SNAP HOLD   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS RAMP DONE_N SNAP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends luatic_latch_timer

* ----------------------------------------------------------------------------
* Settling window
* ----------------------------------------------------------------------------

* OUTSIDE is high while ARM is high and VTH is outside a window around VREF.
* The pair splits a tail of four bias copies, and each side's current is
* mirrored 1:1 against one copy, so each edge is a 3:1 split of the tail:
* -47/+51 mV at ss_cold, -56/+59 mV at tt and -64/+67 mV at ff_hot, with
* under 5.3 mV sigma. Each side compares its own, smaller current, because
* at the 3:1 point a copy's error moves the larger current's edge four times
* as far. Everything is off, and OUTSIDE low, while ARM is low.
.subckt luatic_latch_window VTH VREF IBIAS ARM ARM_N OUTSIDE VDD VSS

* tail, 212 nA (tt), switched by ARM
XT1  TS    IBIAS VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; 0.48 of the mirror unit
XT2  TS    IBIAS VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; as XT1
XT3  TS    IBIAS VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; as XT1
XT4  TS    IBIAS VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; as XT1
XTS  TAIL  ARM_N TS   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; plain pfet, under 1 pA/um off

* input pair
* 11.2 um2 each, because the pair's offset moves both edges together. The
* tail floats while ARM is low, which leaves about 16 fF on VTH.
XPV  DV    VTH   TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=5.6  l=2    ad=1.624  as=1.624  pd=11.78 ps=11.78
XPR  DR    VREF  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=5.6  l=2    ad=1.624  as=1.624  pd=11.78 ps=11.78 ; matches XPV

* diode loads and copies, 8 um2 units, since their mismatch sets the width
XDV1 DV    DV    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58
XDV2 DV    DV    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as XDV1
XDV3 DV    DV    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as XDV1
XDR1 DR    DR    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as XDV1
XDR2 DR    DR    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as XDV1
XDR3 DR    DR    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as XDV1

* low side, the VREF current against one copy
XCL1 LOW   DR    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as XDV1
XCL2 LOW   DR    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as XDV1
XCL3 LOW   DR    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as XDV1
XSL  SL    IBIAS VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; as XT1
XWL  LOW   ARM_N SL   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; as XTS
XRL  LOW   ARM_N VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; clamp only

* high side, the VTH current against one copy
XCH1 HIGH  DV    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as XDV1
XCH2 HIGH  DV    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as XDV1
XCH3 HIGH  DV    VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=8    ad=0.29   as=0.29   pd=2.58  ps=2.58  ; as XDV1
XSH  SH    IBIAS VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; as XT1
XWH  HIGH  ARM_N SH   VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  ; as XTS
XRH  HIGH  ARM_N VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  ; clamp only

* outside when VTH is low or high
XIN  LOW   HIGH   INSIDE  VDD VSS luatic_latch_nor2
XOU  INSIDE OUTSIDE       VDD VSS luatic_latch_inv
.ends luatic_latch_window

* ----------------------------------------------------------------------------
* Latch, phases and drivers
* ----------------------------------------------------------------------------

.subckt luatic_latch VDD VSS CMPA CMPB INIT OVR RST_N IBIAS VREF VTH RSTA RSTB
+ SMPA SMPB XFRA XFRB ARM CLK

* arm request
* L 2 and L 1 keep the crossing current of slow INIT and OVR edges under
* 1 uA (nfet 1.7 uA/sq at 0.67 V, L 2, tt). ARM trips at 0.77 V (tt).
XNI1 REQ_N INIT  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO1 REQ_N OVR   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1 REQ_S INIT  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO1 REQ_N OVR   REQ_S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RST_N low also requests ARM. The stacked pull-down at twice the width
* matches a single 0.42/1, so the INIT and OVR trip point does not move.
XNR2 REQ   REQ_N REQ_M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR3 REQ_M RST_N VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPR2 REQ   REQ_N VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR3 REQ   RST_N VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR3 REQ REQ_QUIET VDD VSS luatic_latch_inv

* arm hold timer
* four 0.42/20 in series, 0.12 of the 0.875/20 unit, 13.4 nA (tt)
XHS1 HS1       IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHS2 HS2       IBIAS HS1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHS3 HS3       IBIAS HS2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHS4 HOLD_FEED IBIAS HS3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 128 fF MIM at 2.0 fF/um2, 7.5 us to the detector threshold (tt)
XHC HOLD_RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* After an overrun or a reset the timer runs only while VTH is inside the
* settling window, and starts again each time VTH leaves it. An ARM that
* saw INIT (power-up, or a bias that dropped out) runs the timer from the
* request alone: the amplifier starts cold, VTH enters the window only
* 33 us (tt) to 48 us (ss_cold) after the supply ramp starts, and the first
* edge would come after 50 us. Once the timer has expired the window is
* ignored, so that the detector switching off as ARM falls can never
* restart it.
XIS1 INIT      INIT_SEEN   INIT_SEEN_N VDD VSS luatic_latch_nor2
XIS2 ARM_N     INIT_SEEN_N INIT_SEEN   VDD VSS luatic_latch_nor2
XWIN VTH VREF IBIAS ARM ARM_N OUTSIDE VDD VSS luatic_latch_window
XWON INIT_SEEN HOLD_DONE   WINDOW_ON   VDD VSS luatic_latch_nor2
XHA  WINDOW_ON OUTSIDE     REQ HOLD_N  VDD VSS luatic_latch_aoi21
XHI  HOLD_N    HOLD                    VDD VSS luatic_latch_inv
* The hold timer resets through one 0.5/20 (about 6 uA), so its ramp needs
* tens of ns to fall. When it expires, ARM_N rising clears INIT_SEEN and
* hands the hold to the window. With a fast reset, a VTH still outside the
* window reset the timer before ARM had fallen, and ARM stayed up until VTH
* settled (first edge 71.5 us at ss_cold, against 50 us).
XHT HOLD HOLD_FEED HOLD_RAMP HOLD_DONE HOLD_PENDING VDD VSS luatic_latch_timer wreset=0.5 lreset=20

* arm
XAND REQ_QUIET HOLD_DONE ARM_SET VDD VSS luatic_latch_nand2
XAI1 ARM_SET ARM_N VDD VSS luatic_latch_inv
XAI2 ARM_N ARM VDD VSS luatic_latch_drv

* phase latch, ARM forces state A
XLA CMPA ARM_N LB LA VDD VSS luatic_latch_aoi21
XLB CMPB ARM LA LB VDD VSS luatic_latch_nor3
* 50 fF MIM on each latch node (5 by 5 um at 2.0 fF/um2). With only the few
* fF of its gates the latch resolves far inside one solver step, and a step
* taken across a one-shot edge can land on the other latch state with its
* inputs at the rails. A tighter truncation error (trtol 1 to 3) without
* the load still gave such changes.
XCLA LA VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCLB LB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XQA1 LA   QA_N VDD VSS luatic_latch_inv
XQA2 QA_N QA   VDD VSS luatic_latch_inv
XQB1 LB   QB_N VDD VSS luatic_latch_inv
XQB2 QB_N QB   VDD VSS luatic_latch_inv

* clock driver, 3.5 ns rise and 2.3 ns fall into 200 fF (tt)
XCK1 QA CLK_N VDD VSS luatic_latch_inv
XCKN CLK CLK_N VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XCKP CLK CLK_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58

* transfer one-shots
* The copy tracks the oscillator current and the MIM capacitor tracks the
* ramp capacitors, so the width tracks R*C.
* two 0.42/20 in series, 0.24 of the 0.875/20 unit, 27.6 nA (tt)
XAS1 AS1    IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAS2 FEED_A IBIAS AS1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 30 fF MIM at 2.0 fF/um2, 1.0 us to the detector threshold (tt)
XAC RAMP_A VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XAT QA FEED_A RAMP_A EXPIRED_A RUNNING_A VDD VSS luatic_latch_timer
XBS1 BS1    IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBS2 FEED_B IBIAS BS1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 30 fF MIM at 2.0 fF/um2, 1.0 us to the detector threshold (tt)
XBC RAMP_B VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XBT QB FEED_B RAMP_B EXPIRED_B RUNNING_B VDD VSS luatic_latch_timer

* non-overlap lags
XLGRA QA       QA_LATE   VDD VSS luatic_latch_lag
XLGRB QB       QB_LATE   VDD VSS luatic_latch_lag
XSSA SMPA SMPA_LOW VDD VSS luatic_latch_inv
XSSB SMPB SMPB_LOW VDD VSS luatic_latch_inv
XLGSA SMPA_LOW SMPA_OPEN VDD VSS luatic_latch_lag
XLGSB SMPB_LOW SMPB_OPEN VDD VSS luatic_latch_lag
XSXA XFRA XFRA_LOW VDD VSS luatic_latch_inv
XSXB XFRB XFRB_LOW VDD VSS luatic_latch_inv
XLGXA XFRA_LOW XFRA_OPEN VDD VSS luatic_latch_lag
XLGXB XFRB_LOW XFRB_OPEN VDD VSS luatic_latch_lag

* transfer, only while the sample switch is open and never under ARM
XXA SMPA_OPEN QB RUNNING_A ARM_N XFRA_N VDD VSS luatic_latch_nand4
XXB SMPB_OPEN QA RUNNING_B ARM_N XFRB_N VDD VSS luatic_latch_nand4
XXDA XFRA_N XFRA VDD VSS luatic_latch_drv
XXDB XFRB_N XFRB VDD VSS luatic_latch_drv

* sample release, only while the transfer switch is open, also under ARM
XRLA EXPIRED_A ARM XFRA_OPEN RELEASE_A_N VDD VSS luatic_latch_oai21
XRLB EXPIRED_B ARM XFRB_OPEN RELEASE_B_N VDD VSS luatic_latch_oai21
XRIA RELEASE_A_N RELEASE_A VDD VSS luatic_latch_inv
XRIB RELEASE_B_N RELEASE_B VDD VSS luatic_latch_inv

* Each latch edge drives one SMP fall and the opposite RST fall through
* the same aoi21 pin, driver and load, to keep their skew out of the period.
XSA QA XFRA_OPEN RELEASE_A SMPA_N VDD VSS luatic_latch_aoi21
XRB QA QA_LATE   ARM       RSTB_N VDD VSS luatic_latch_aoi21
XSB QB XFRB_OPEN RELEASE_B SMPB_N VDD VSS luatic_latch_aoi21
XRA QB QB_LATE   ARM       RSTA_N VDD VSS luatic_latch_aoi21
CWSA SMPA_N VSS 2f ; wire estimate
CWRB RSTB_N VSS 2f ; wire estimate
CWSB SMPB_N VSS 2f ; wire estimate
CWRA RSTA_N VSS 2f ; wire estimate
XDSA SMPA_N SMPA VDD VSS luatic_latch_drv
XDRB RSTB_N RSTB VDD VSS luatic_latch_drv
XDSB SMPB_N SMPB VDD VSS luatic_latch_drv
XDRA RSTA_N RSTA VDD VSS luatic_latch_drv

* dummy gates, same load as the SMP sense inverters
XDMNA VSS RSTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDMPA VDD RSTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDMNB VSS RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDMPB VDD RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends luatic_latch
