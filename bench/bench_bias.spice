* ----------------------------------------------------------------------------
* bench_bias.spice  the corner's VREF/R on the IBIAS line, from the bench
* ----------------------------------------------------------------------------
* The deck that includes this file supplies vdd and includes luatic_vi for
* its trim string. 0.5 V across the macro's own string at code 25 is copied
* into the IBIAS line by a current source of 1 GOhm output resistance.

vrbias  rtop    0       0.5
xres    vdd 0 rtop vdd 0 0 vdd vdd 0 luatic_vi_res
fbias   ibias   0       vrbias  -1
rbias   ibias   0       1g

* diode-connected copy of the master mirror unit, four lvt 3.5/20 in series
xd1     d1      ibias   vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd2     d2      ibias   d1      vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd3     d3      ibias   d2      vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd4     ibias   ibias   d3      vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 ad=1.015 as=1.015 pd=7.58 ps=7.58

* the line's mirror gates and wiring
cline   ibias   vdd     5p
