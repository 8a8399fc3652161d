* ----------------------------------------------------------------------------
* luatic_core.spice  timing capacitors, comparators and sampled integrator
* ----------------------------------------------------------------------------
* Hand-written. Capacitor units are cap_mim_m3_1 at 2.0 fF/um2 (typical).
* Switch nodes sit at or below 0.7 V in operation, so every switch is NMOS.
* The amplifier output VTHO and the threshold VTH are separate ports so that
* a bench can break the loop between them; the top level joins them.

.subckt luatic_core VDD VSS VREF IA IB IBIAS ARM RSTA RSTB SMPA SMPB XFRA XFRB
+ CMPA CMPB OVR VTHO VTH

* ---------------------------------------------------------------------------
* Timing capacitors CA and CB, four 0.25 pF units each
* ---------------------------------------------------------------------------
* 11.18 um square units: 125 um2, 0.25 pF; top plate on the ramp
XCA1 IA VSS sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCA2 IA VSS sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCA3 IA VSS sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCA4 IA VSS sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCB1 IB VSS sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCB2 IB VSS sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCB3 IB VSS sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCB4 IB VSS sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

* ---------------------------------------------------------------------------
* Sampling capacitors and integrator
* ---------------------------------------------------------------------------
* CS 0.1 pF: a quarter of CINT, so each transfer corrects a quarter of the error
XCSA CSA VSS sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCSB CSB VSS sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* CINT 0.4 pF; top plate on SUM, bottom plate parasitic on the low-impedance VTH
XCINT SUM VTH sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14

* ---------------------------------------------------------------------------
* Reset switches
* ---------------------------------------------------------------------------
* 0.42/0.15: about 5 kOhm, resets 1.1 pF in tens of ns; 18 pA off at ff 105 C
XRSTA IA RSTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSTB IB RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Sample and transfer switches
* ---------------------------------------------------------------------------
* minimum size: charge injected on opening stays near 0.3 fC, 3 mV on CS
XSMPA IA SMPA CSA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSMPB IB SMPB CSB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XXFRA CSA XFRA SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XXFRB CSB XFRB SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Integrator short under ARM
* ---------------------------------------------------------------------------
* SUM stays near 0.5 V, so an NMOS conducts whatever VTH has run to
XINIT SUM ARM VTH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Comparators and error amplifier
* ---------------------------------------------------------------------------
XCMPA VDD VSS IA VTH IBIAS CMPA luatic_cmp
XCMPB VDD VSS IB VTH IBIAS CMPB luatic_cmp
XEA VDD VSS VREF SUM IBIAS VTHO luatic_ea

* ---------------------------------------------------------------------------
* Overrun detectors
* ---------------------------------------------------------------------------
* A ramp past two NMOS gate-source drops (about 1 V at tt) pulls its detect
* node low against a 27 nA pull-up; a ramp at its normal 0.5 V peak draws
* picoamps from the stack, so the detectors cost nothing in operation.
* pull-up: two lvt 0.42/20 in series, W/L a quarter of the 0.875/20 unit
XPUA1 PUA IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUA2 DETA IBIAS PUA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUB1 PUB IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPUB2 DETB IBIAS PUB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 4/0.5 stack: 27 nA is 3.4 nA/sq, deep weak inversion, 0.48 V per device at tt
XDNA1 DETA IA NSA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNA2 NSA NSA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNB1 DETB IB NSB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNB2 NSB NSB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NAND: OVR high when either detect node falls; long channel for the slow edges
XOVN1 OVR DETA OVM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOVN2 OVM DETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOVP1 OVR DETA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOVP2 OVR DETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends luatic_core
