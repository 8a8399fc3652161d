* ----------------------------------------------------------------------------
* macro.spice  Luatic with its bench sources and loads
* ----------------------------------------------------------------------------
* The deck that includes this file sets the trim code (param code) and
* drives node vsrc with its supply waveform from 0 V. Its transients use
* uic: the all-zero state is then the true operating point, and the solve it
* skips is where the resistor model can run off to hundreds of volts.

.include ip/luatic.spice

* Gear integration: with the trapezoidal rule at a 20 ns step the
* cross-coupled phase latch rang and flipped back within one step, which
* gave 14 ns to 1.4 us clock pulses at ss_cold and ff_hot.
.option method=gear

* supply and reference
rsup  vsrc  vdd  10
vref  vrefs 0    pwl(0 0 10u 0.5)
rref  vrefs vref 10k

* static trim bus, logic high at the macro supply
et0 t0s 0 vdd 0 {floor(code/1)-2*floor(code/2)}
et1 t1s 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et2 t2s 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et3 t3s 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et4 t4s 0 vdd 0 {floor(code/16)-2*floor(code/32)}
et5 t5s 0 vdd 0 {floor(code/32)-2*floor(code/64)}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k
rt4 t4s trim4 1k
rt5 t5s trim5 1k

* reset, logic high at the macro supply while the control source vreset is
* at 1; a deck that pulses RST_N alters its pwl
vreset resetc 0 pwl(0 1 1 1)
brsn   rsts   0 v = v(vdd) * v(resetc)
rrsn   rsts   rst_n 1k

* macro and clock load
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 rst_n clk luatic
cclk clk 0 200f
