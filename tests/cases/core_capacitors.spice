* extracted core, cut down to its capacitors
.subckt luatic_vi VDD VSS IA
X0 IA VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends luatic_vi
.subckt luatic_core VDD VSS IA VTH
X0 IA VSS sky130_fd_pr__cap_mim_m3_1 l=11.18 w=11.18
X1 IA VSS sky130_fd_pr__cap_mim_m3_1 l=11.18 w=11.18
X2 csa VSS sky130_fd_pr__cap_mim_m3_1 l=7.07 w=7.07
X3 sum VTH sky130_fd_pr__cap_mim_m3_1 l=14.14 w=14.14
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11.18 w=11.18
X5 csa SMPA IA VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw1 IA VSS 3.0e-14
Cw2 IA csa 2.0f
Cw3 csa sum 1.5e-15
.ends luatic_core
