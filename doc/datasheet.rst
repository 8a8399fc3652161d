.. ----------------------------------------------------------------------------
.. datasheet.rst  Luatic oscillator macro datasheet
.. ----------------------------------------------------------------------------

===============================================
Luatic 100 kHz RC oscillator, SKY130, datasheet
===============================================

1. Design
=========

Luatic is a 100 kHz always-on RC relaxation oscillator hard macro for the
power-management domain of a SKY130 chip, built with 1.8 V devices. A V-I
converter forces the 0.5 V reference VREF across a trimmed resistor R, and
two mirrored copies of that current charge the timing capacitors CA and CB
in turn. A PMOS-input comparator on each ramp fires when the ramp reaches
the threshold VTH, and a NOR latch with non-overlap ends that ramp and
starts the other. The edge that ends a ramp also opens the switch through
which the sampling capacitor CS tracked it, so CS holds the ramp's peak.
A transfer pulse then dumps that charge into a switched-capacitor
integrator built around a two-stage error amplifier (EA) with indirect
compensation, whose output is VTH. The loop settles when the held peak
equals VREF, so comparator delay and offset drop out and each half period
is C·VREF/I, which makes the period 2·R·C.

The block diagram below shows the signal path.

::

                 VREF              TRIM[5:0]
                  |                    |
          +-------v--------------------v--------+
          | luatic_vi   5T OTA, lvt follower,   |--- IBIAS (PMOS gate line)
          |             trimmed R, mirror,      |--- INIT (bias not ready)
          |             start-up leg            |
          +-------+----------------+------------+
               IA |             IB |
          +-------v----------------v-----------------------------+
          | luatic_core  CA, CS_A, CMP_A       CMP_B, CB, CS_B   |
          |  reset, sample and transfer switches, overrun detect |
          |  EA + CINT (SC integrator) --> VTHO    VTH --> CMP   |
          +-------+----------------+------------------------+----+
             CMPA |            CMPB|   ^ RST/SMP/XFR, ARM   | OVR
          +-------v----------------v---+--------------------v----+
  RST_N --> luatic_latch  NOR SR latch, non-overlap, transfer     |
          |               one-shot, ARM hold with VTH window, CLK |---> CLK
          +-------------------------------------------------------+
                                                         |
          CLK, TEST, GATE, RST_N --> luatic_test (SystemVerilog) --> SOUT

R is res_xhigh_po in series with res_high_po of about the same resistance
in every part of its trim string, so the positive temperature coefficient
of res_high_po takes out about half of the negative one of res_xhigh_po
(section 6). At power-up the bias-ready signal INIT raises ARM, which
closes both reset switches, shorts the integrating capacitor CINT so that
the EA is a follower with VTH at VREF, and holds the latch in phase A with
CLK high. INIT stays high while VREF is absent. ARM also rises while RST_N
is low and when a ramp climbs past about 1 V without a latch edge
(overrun). After RST_N or an overrun, ARM is held after its cause clears
until VTH has stayed for 7.5 us inside a window of about ±50 mV (ss_cold)
to ±65 mV (ff_hot) around VREF. After power-up or a drop-out of the bias,
ARM ends 7.5 us after INIT falls, wherever VTH is, so the first phases can
be short until the loop settles.

The production test mode counts oscillator periods over 1000 periods of a
tester's gate clock and shifts the count out on SOUT (section 5).

2. Pins
=======

The macro has the pins below. Levels are referred to VSS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     -
   * - VREF
     - input
     - 0.5 V reference, gate load only (under 1 pF)
   * - TRIM[5:0]
     - input
     - static trim code, CMOS levels at VDD, reset code 25
   * - CLK
     - output
     - rail-to-rail clock, up to 200 fF of load
   * - TEST
     - input
     - test mode, active high
   * - GATE
     - input
     - tester gate clock, 200 Hz to one tenth of the CLK frequency
   * - RST_N
     - input
     - asynchronous reset, active low, from the chip's POR or brown-out
       detector: clears the test logic and holds the oscillator under ARM
   * - SOUT
     - output
     - serial count of the test logic, low at rest

The transistor netlist (``ip/luatic.spice``) holds the analog pins and
RST_N. The test pins belong to the test logic (``rtl/luatic_test.sv``),
which is synthesised and routed as a block of its own and joins the
oscillator in the macro's SystemVerilog view (``model/luatic.sv``). RST_N
reaches both.

3. Operating conditions
=======================

The macro is specified over the conditions below, and the corners of
section 4 lie at their ends.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 V to 1.98 V
   * - Junction temperature
     - -40 C to 105 C
   * - Reference VREF
     - 0.5 V from the chip's reference (every bench drives it through 10 kOhm)
   * - CLK load
     - 200 fF or less
   * - Supply ramp at power-up
     - 1 us to 1 ms, VREF ramping beside VDD (run at 1 us and 100 us on the
       V-I converter, at 10 us and 1 ms on the macro)

4. Characteristics
==================

The sign-off runs every bench at the three corners below, on transistors.
The core (comparators, EA, capacitors and switches) is the extracted layout
in every run, and the V-I converter and the latch are schematics with
estimated wire loads, so a transistor figure is marked *extracted core*.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 105 C
     - low

Every row of the specification is listed below with its limit, its figure at
each corner, its margin at the worst corner and its source. Each figure
comes from one run of ``.ci/run`` (``make check``) on a fresh clone of
commit d146fd1 with SPARSE and trtol 3, called the sign-off run in the rest
of this datasheet. A row that names fewer corners is run at those alone.
The margin is the distance from the worst figure to the nearest limit. A row marked
open has a run without a figure, or a figure that a solver event moved, and
stands in the sign-off's pending list (section 11).

.. list-table::
   :header-rows: 1
   :widths: 22 12 13 13 13 12 15

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
     - Source
   * - Frequency at code 25, typical
     - 97 to 103 kHz
     - 99.591 kHz
     -
     -
     - 2.59 kHz
     - extracted core
   * - Frequency at code 25, every corner
     - 70 to 140 kHz
     - 99.591 kHz
     - 79.881 kHz
     - 126.94 kHz
     - 9.88 kHz
     - extracted core
   * - Frequency error after trim, 27 C, 1.8 V
     - ±1%
     - -0.409% (code 25)
     - -0.236% (code 4)
     - -0.836% (code 56)
     - 0.16 points
     - extracted core; a solver event moved the ff_hot search (section 11)
   * - Supply sensitivity, 1.62 V to 1.98 V, at -40 C, 27 C and 105 C
     - 1%
     - 0.100%, **2.962%**, 0.048%
     - 0.173%, 0.057%, 0.146%
     - 0.127%, 0.007%, 0.056%
     - open (section 11)
     - extracted core
   * - Temperature drift, -40 C to 105 C, 1.8 V
     - 12%
     - 6.94%
     - 7.97%
     - 6.23%
     - 4.03 points
     - extracted core with the combined card's res_xhigh_po coefficient,
       which overstates the drift if the per-device card holds (section 6)
   * - Frequency sigma over mean under mismatch, 30 samples
     - 0.01
     - 0.0054
     -
     -
     - 0.0046
     - extracted core, with device mismatch
   * - Supply current, 1.8 V, 27 C
     - 3.0 uA
     - 1.499 uA (2.70 uW)
     -
     -
     - 1.50 uA
     - extracted core
   * - Duty cycle (stretch)
     - 48% to 52%
     - 49.78%
     - 49.86%
     - 49.70%
     - 1.70 points
     - extracted core
   * - EA phase margin, integrator with its real load
     - 60 deg
     - 64.56 deg
     - no figure
     - 62.04 deg
     - open (section 11)
     - extracted core
   * - EA phase margin, core alone with a bench bias (core configuration)
     - 60 deg
     - 64.54 deg
     - 67.24 deg
     - 62.02 deg
     - 2.02 deg
     - extracted core
   * - V-I loop phase margin
     - 60 deg
     - 71.81 deg
     - 73.78 deg
     - 69.68 deg
     - 9.68 deg
     - schematic
   * - First full-swing CLK edge after the supply ramp starts
     - 50 us
     - 26.63 us
     - 31.40 us
     - 45.39 us
     - 4.61 us
     - extracted core; a solver event moved the ff_hot figure (section 11)
   * - Time to stay within 1% of the final frequency
     - 1000 us
     - 100.7 us
     - 120.7 us
     - 57.5 us
     - 879 us
     - extracted core
   * - V-I current within 1% of final after the supply settles
     - 40 us
     - 27.72 us
     - 16.39 us
     - 27.85 us
     - 12.15 us
     - schematic
   * - Model frequency against transistors, code 25
     - ±2%
     - no figure
     - no figure
     - +0.17%
     - open (section 11)
     - model against extracted core
   * - Counts read by the self-checking bench
     - 5 or more
     - 6
     -
     -
     - 1
     - model and RTL in Icarus
   * - Counts more than 1 count from the expected value
     - 0
     - 0
     -
     -
     - met
     - model and RTL in Icarus
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     - met
     - RTL in Icarus
   * - Routing and DRC violations of the test logic
     - 0
     - 0
     -
     -
     - met
     - routed test logic
   * - Worst setup slack, slow and fast, 5% derate
     - 0 ns or more
     - 48.86 ns
     -
     -
     - 48.86 ns
     - routed test logic, extracted
   * - Worst hold slack, slow and fast, 5% derate
     - 0 ns or more
     - 0.289 ns
     -
     -
     - 0.289 ns
     - routed test logic, extracted

The logic and flow rows run once, because the RTL has no process corner and
the flow times its own corners: the slow corner is sky130_fd_sc_hd at
ss, -40 C, 1.60 V with the kit's maximum RC, and the fast corner ff,
-40 C, 1.95 V with its minimum RC. The worst setup path is the 50 ns bound
on the window's entry into the CLK domain, and the worst hold path lies
between synchroniser flops at the fast corner.

The rows below are the project's own. They guard hazards of the kit and of
the design that no row of the specification reaches.

.. list-table::
   :header-rows: 1
   :widths: 30 12 13 13 13 19

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - Frequency 25 us to 75 us after a forced overrun of either ramp,
       against the frequency before
     - 1%
     - 0.033%
     - 0.172%
     - 0.020%
     - met
   * - Follower's VTH under ARM above the settling window's low edge, and
       the high edge above it, worst of 30 mismatch samples (window bench)
     - 25 mV or more
     - 45.3 mV, 48.4 mV
     - 36.1 mV, 39.8 mV
     - 54.0 mV, 56.9 mV
     - met
   * - Sigma of those two margins over the 30 samples
     - 8 mV
     - 4.86 mV, 5.14 mV
     - 4.96 mV, 5.30 mV
     - 4.77 mV, 5.02 mV
     - met
   * - Shortest phase over the settled median after a 1 us supply step or
       a 0.3 ms supply ramp, 1.62 V to 1.98 V
     - 0.6 or more
     - no figure
     - 0.963
     - 0.973
     - open (section 11)
   * - Time to stay within 1% after a supply step or the ramp's end
     - 50 us
     - no figure
     - 14.2 us
     - 14.0 us
     - open (section 11)
   * - Shortest phase over the settled median after a late reference, a
       dip to 1.0 V or a reset pulse ends
     - 0.6 or more
     - 0.976
     - 0.764
     - 0.995
     - met
   * - Time to stay within 1% after the reference, the supply or RST_N
       returns
     - 1000 us
     - 42.0 us
     - 87.3 us
     - 35.8 us
     - met
   * - ARM while RST_N is low
     - 1.0 V or more
     - 1.80 V
     - 1.62 V
     - 1.98 V
     - met
   * - Settling after a 1 ms ramp of VDD and VREF together
     - 1000 us
     - 0 us
     - 1.9 us
     - 4.2 us
     - met
   * - Ramp copy B against ramp copy A
     - ±1%
     - 0.000%
     - 0.000%
     - 0.000%
     - met
   * - Summing node minus VREF at the EA loop's operating point, core
       alone
     - ±10 mV
     - 0.02 mV
     - 0.04 mV
     - -0.09 mV
     - met (the macro's ea_loop is open at ss_cold)
   * - Latch changes that no comparator edge or ARM explains, every
       transient bench
     - 0
     - 2 in the supply run at 27 C and 2 in supply_step; 1 in mismatch
       sample 14
     - 0
     - 2 in the trim search
     - open (section 11)
   * - CLK edges while RST_N is low, or no CLK after it rises, model bench
     - 0
     - 0
     -
     -
     - met

The window bench holds the macro's core and latch under RST_N on a bench
bias, reads the follower's VTH, and then sweeps VTH through the window and
back at 3 mV/us, in 30 mismatch samples at each corner.

The supply current gives 2.70 uW at 1.8 V, against the 5.4 uW that the
specification allows at typical. The trim codes are those of the trim
search, which runs the macro at code 25, moves to the code that the trim
law gives and confirms it.

Supply, reference and reset events behave as follows, from the supply_step
and brownout benches of the sign-off run. At ss_cold and ff_hot a step of
VDD between 1.62 V and 1.98 V in 1 us, either way, leaves every phase at
least 0.963 of the settled median, and the frequency stays within 1% of its
settled value from 14.2 us after the step on (ss_cold). A 0.3 ms ramp from
1.62 V to 1.98 V moves no phase below 0.999 of the median and leaves the
frequency within 1% at its end. At tt the run has two latch changes that
the solver made in the ramp and gives no figure (section 11). The EA input pair sits in wells of its own on its tail, and every
capacitor that holds an analog state returns to VSS, so a supply step
reaches neither SUM nor the follower gate.

Below the range the macro is held, not trusted. While VREF is absent INIT
holds ARM, so CLK stays high. After a reference that arrives 100 us late
and rises in 10 us, as in the brownout bench, the first phases are long,
never short, and the frequency is within 1% by 87 us (ss_cold). A
reference that rises faster can give a short phase, and one that rose in
1 us did at ff_hot. After a dip of VDD to 1.0 V for 20 us the shortest phase
is 0.764 of the median (ss_cold) and the frequency is within 1% by 47 us.
RST_N low raises ARM within nanoseconds, which ends the running phase with
CLK high, and after RST_N rises ARM is held until VTH has stayed near VREF
for the hold time, so the first phases are whole and the frequency is
within 1% by 25 us. The test logic's registers are cleared by the same
RST_N.

5. Trimming through the test mode
=================================

5.1 Test logic
--------------

While TEST is high, a counter in the GATE domain opens a window of exactly
1000 GATE periods. The window enters the CLK domain through a two-flop
synchroniser, where a 20-bit counter counts CLK rising edges while it is
open and stops at all ones. Four GATE periods after the window closes, the
count is loaded into a shift register in the GATE domain and shifted out on
SOUT, a start bit (1) first and then the count MSB first, one bit per GATE
period. The measurement then repeats while TEST stays high. The
synchroniser delays both window edges alike, so the count is within one
count of 1000·f_CLK/f_GATE.

TEST low clears the window, both counters and the shift register at once,
and each domain leaves that clear through its own two-flop synchroniser of
TEST. RST_N clears every register. The logic holds the registers below.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Clock
     - Function
   * - gate_release
     - 2
     - GATE
     - release of the GATE domain from TEST low or RST_N low
   * - step
     - 11
     - GATE
     - GATE periods since the measurement began, 0 to 1024
   * - window
     - 1
     - GATE
     - high for GATE periods 1 to 1000 of the measurement
   * - shift
     - 21
     - GATE
     - start bit and count, MSB on SOUT
   * - clock_release
     - 2
     - CLK
     - release of the CLK domain from TEST low or RST_N low
   * - window_sync
     - 3
     - CLK
     - two-flop synchroniser of the window and its edge detector
   * - count
     - 20
     - CLK
     - saturating count of CLK rising edges

A tester counts GATE rising edges from the first one after TEST rises, with
TEST set up before that edge, and samples SOUT at the falling edge after
each rising edge. The events fall on the edges below.

.. list-table::
   :header-rows: 1

   * - Event
     - GATE rising edge
   * - Window opens
     - 3
   * - Window closes
     - 1003
   * - Start bit (1) on SOUT
     - 1007
   * - Count bit 19 - i on SOUT
     - 1008 + i, for i from 0 to 19
   * - SOUT back to 0
     - 1028
   * - The same events of the next measurement
     - 1025 edges later

GATE must run between 200 Hz and one tenth of the CLK frequency. Below
about 177 Hz the count can reach all ones at the fastest corner and code
(the model gives 185 kHz at code 0 at ff_hot and 105 C in the sign-off
run), and it then reads 1,048,575.

5.2 Trim procedure
------------------

The frequency moves with the code by the trim law of R, R(code) =
R0·(0.75 + code/100), so one code moves it by at most 1.33% and the
nearest code is within 0.67% of 100 kHz. A tester trims each part as
follows.

1. Power the part with RST_N released and TEST low, at the trim code 25 (the
   reset code) and at 27 C, and wait 1 ms for the frequency to settle.
2. Run GATE at a known frequency f_GATE, for example 1 kHz, which gives a
   count near 100,000 (a resolution of 0.001%) in about 1 s.
3. Raise TEST ahead of a GATE rising edge, and read the start bit and the
   20 count bits on SOUT at the edges of section 5.1.
4. Compute the frequency at the present code, f0 = count·f_GATE/1000.
5. Compute the new code from the trim law, code = round((75 + c0)·f0 /
   100 kHz - 75), with c0 the present code, and limit it to 0 to 63.
6. Drop TEST, which clears the logic, set TRIM to the new code (TRIM may
   change only while TEST is low), and wait 1 ms.
7. Raise TEST and read again (the check read). A part within 1% of 100 kHz
   is trimmed. If the check read is further from 100 kHz than 0.67%, fit
   the law's offset to the two reads, k = (f1·c1 - f0·c0)/(f0 - f1), and
   set code = round((k + c1)·f1/100 kHz - k), as in steps 6 and 7.
8. Drop TEST. The logic then holds every register clear and draws only
   leakage.

The trim search of the sign-off (bench trim) follows steps 4, 5 and 7 on
transistors, with the frequency read from CLK instead of the count. Its
codes and errors are in section 4. The 1 ms waits are the start-up
settling limit. The settling after a code change was not simulated.
The logic bench runs the tester's side of the procedure around the model.
It makes six reads on four codes: at 200 Hz, at one tenth of the clock
(three reads, two of them in one session while TEST stays high), at 1 kHz
and, to reach all ones, at 66 Hz. TEST is dropped and GATE stopped for
50 ms between sessions, with the new code set while TEST is low. In the
sign-off run every read was within one count of 1000·f_CLK/f_GATE, and the
read at 66 Hz gave all ones.

6. Temperature compensation
===========================

The kit's two model cards of res_xhigh_po disagree on its body
coefficient. The per-device card puts tc1 = -1.47e-3 per kelvin and
tc2 = 2.7e-6 per kelvin squared, from 25 C, on the instance line of the
body element. Its term of -5e-7·Rsheet stands on a model that no element
uses, scaled by the resistor corner's deviation (0 at typical, ±0.15 at
the corners). The combined card, which the sign-off loads, moves that term
onto the body's model unscaled, tc1 = -1.47e-3 - 5e-7·Rsheet, which gives
-2.47e-3/K at the typical 2000 ohm/sq. ngspice drops the combined card's
coefficient, because the body is a behavioural resistor, so no sign-off
run carries a res_xhigh_po coefficient at all. The drift figures of this
datasheet apply -2.47e-3/K (-2.62e-3/K at res high, -2.32e-3/K at res
low), so they overstate the drift if the per-device card's -1.47e-3/K
holds. With -2.47e-3/K alone, res_xhigh_po would move the frequency by
about +21% at 105 C and -15% at -40 C. With -1.47e-3/K it would move it
less, and no run has judged an uncompensated res_xhigh_po against the 12%
limit with that coefficient. R is built as res_xhigh_po in series with
res_high_po (+0.514e-3/K, which ngspice keeps) in the same ratio in every
part of the trim string, and the coefficient of R does not move with the
code. This is the resistor temperature compensation that the specification
places later. It departs from a res_xhigh_po resistor alone, since about
half of VREF falls across res_high_po.

The drift bench runs the macro at -40 C, 27 C and 105 C, measures in each
run the share of the voltage across R that falls on res_xhigh_po, and
applies the combined card's coefficients to that share: the estimate is
f_sim(T) / (s(T)·K(T) + 1 - s(T)) with K(T) = 1 + tc1·(T - 25) +
tc2·(T - 25)². The table gives that estimate (the specification's row)
beside the frequency as simulated and beside the same estimate for R of
res_xhigh_po alone, from the sign-off run (extracted core). Both estimates
use -2.47e-3/K at tt and so overstate the drift if the per-device card
holds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Estimate (the row)
     - As simulated
     - res_xhigh_po alone, estimated
     - res_xhigh_po share of R at -40 C, 27 C, 105 C
   * - tt
     - 6.94%
     - 2.25%
     - 21.45%
     - 0.508, 0.501, 0.489
   * - ss_cold
     - 7.97%
     - 2.15%
     - 23.28%
     - 0.519, 0.511, 0.500
   * - ff_hot
     - 6.23%
     - 2.17%
     - 19.88%
     - 0.498, 0.491, 0.480

The model applies the same coefficients to its own temperature runs of the
V-I converter (section 9). In the sign-off run it gives 6.32% at ff_hot,
0.09 points above the drift bench, and no figure at tt and ss_cold, where
its V-I block run finds a false operating point (section 11).
Offset drift, switch resistance and hot leakage into the summing node are in
the transistor runs. Only the resistor's coefficient is added.

7. Curves
=========

The frequency over temperature in 5 C steps, over supply and over all 64
codes is too long a record for transistor runs in CI, so the curves below
come from the model (section 9) on the block figures of each corner, from
``make datasheet-plots`` on commit 5d4c96a. At each corner the model varies
only what its block runs give: the ramp current and the resistor share over
temperature (from runs at -40 C, 27 C and 105 C) and the ramp current over
supply (from runs at 1.62 V, 1.8 V and 1.98 V). The other figures are held
at the corner's own temperature and supply. The code curve is taken at
27 C, where a part is trimmed.

Frequency at code 25 against temperature. The solid lines apply the
combined card's -2.47e-3/K of res_xhigh_po (section 6), which overstates
the drift if the per-device card holds, and the dashed lines are as
simulated.

.. image:: plots/freq_temperature.png
   :width: 80%

Frequency at code 25 against supply, as a deviation from its 1.8 V value.

.. image:: plots/freq_supply.png
   :width: 70%

Frequency against trim code at 27 C and each corner's supply.

.. image:: plots/freq_code.png
   :width: 70%

The start-up below is a transistor run (extracted core) of the startup
bench at tt, from the same ``make datasheet-plots``. CLK follows VDD while
the latch powers up, stays high under ARM, and gives its first full-swing
edge at 28.7 us. The lower plot gives the frequency of each period.

.. image:: plots/startup.png
   :width: 70%

8. Jitter
=========

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter below is an estimate. Each source's noise spectrum
comes from a .noise run at the oscillator's operating point (the ramp
copies held at mid-ramp, comparator A held at its crossing, the EA closed
around CINT as in hold) and is weighted by the way it reaches a clock edge.
Ramp-current noise is integrated over each half period and divided by the
current, comparator noise is referred to its input over its first stage's
own response and divided by the ramp slope, and the EA's noise on VTH is
taken through the sampled loop, which cancels its slow part. The
behavioural res_xhigh_po makes only 0.1% of its 4kTR in .noise, so its
thermal noise is added by hand through the V-I loop's transfer to the
copies. res_high_po makes its full 4kTR and gets nothing added. The kT/C of
the reset and transfer switches is added by hand as well. Integrals run
from 1 Hz, the span of a 1 s record.

The table gives the rms period jitter and the rms cycle-to-cycle jitter at
code 25, in ns, from ``make jitter`` on commit fd546bf (extracted core).

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ff_hot
   * - Ramp current (transistors and res_high_po)
     - 2.28 / 2.85
     - 2.67 / 3.41
     - 1.93 / 2.37
   * - res_xhigh_po, added by hand
     - 0.53 / 0.53
     - 0.63 / 0.72
     - 0.42 / 0.38
   * - Comparators
     - 3.33 / 4.93
     - 4.87 / 7.30
     - 8.64 / 13.82
   * - EA noise on VTH
     - 4.51 / 6.99
     - 4.96 / 7.74
     - 13.33 / 22.41
   * - Reset and transfer kT/C, added by hand
     - 2.20 / 2.05
     - 2.29 / 2.13
     - 2.05 / 1.91
   * - Total
     - 6.46 / 9.26
     - 7.81 / 11.40
     - 16.13 / 26.50
   * - Total, ppm of the period
     - 646
     - 625
     - 2060

The table above is of the earlier core, with the comparators at half a
mirror unit and the EA input pair's wells on VDD. ``make jitter`` on the
present core ran at tt alone: 12.50 ns rms period jitter and 17.50 ns rms
cycle-to-cycle jitter (1250 ppm of the period), of which the EA's noise on
VTH is 10.90 ns, the comparators 5.22 ns and the ramp current 2.24 ns. The
EA's share rose with the wells on its tail. At ss_cold its noise deck found
no valid operating point, and at ff_hot ngspice stopped, so those corners
have no new figure.

The comparator and the EA are linearised at equal inputs, where a real
crossing is a large-signal event, so their terms may be off by some tens of
percent. At ff_hot the comparator's gain peaks near 100 kHz through the
shared bias line, which raises the VTH noise that it sees. No transient
noise run checks the estimate.

9. Real-number model
====================

The SystemVerilog model (``model/luatic.sv``) is the macro's view for
digital simulation. It is event driven with real numbers, runs in Icarus
(``iverilog -g2012``), drives CLK, and holds the test logic itself. One
pass of its loop is one half period. With I the ramp copy's current at the
code, C the timing capacitance of that ramp, t_cmp the comparator delay,
and t_rst and t_smp the delays from a comparator edge to the start of the
other ramp and to the opening of the sample switch, each half period and
its held peak are

    H = t_rst + C·VTH/I + t_cmp

    V_peak = (I/C)·(C·VTH/I + t_cmp + t_smp) + V_ped

where V_ped is the pedestal that the held peak carries. At the end of the
transfer pulse the charge on the summing node is kept when CS joins it,
CS·V_peak + CINT·(V_sum - VTH) = CS·V_sum' + CINT·(V_sum' - VTH'), with
V_sum = VREF + V_os - (VTH - VREF)/A for an EA of gain A and balance offset
V_os. The loop settles at V_peak = VREF + V_os, so

    H = C·(VREF + V_os - V_ped)/I + t_rst - t_smp.

The current follows the trim law, I(code) = I(25)/(0.75 + code/100), and
for the curves of section 7 the combined card's coefficient of
res_xhigh_po divides it by s·K(T) + 1 - s (section 6). ARM holds the first ramp until the time
that the latch run gives, and an overrun resets VTH to VREF.

The model bench takes every figure from block runs of the netlists at each
corner (the extracted core, the schematics of the V-I converter and the
latch), then runs the model at code 25 and one transistor run of the whole
macro at the same corner and code, and compares the two frequencies. The
comparison leaves out the card's coefficient of res_xhigh_po, which the
transistor run lacks as well. The block runs are these.

.. list-table::
   :header-rows: 1

   * - Run
     - Figures
   * - V-I converter, operating point, copies held at 0.25 V
     - ramp currents of copies A and B, res_xhigh_po share of R, and the same
       at -40 C, 27 C, 105 C, 1.62 V, 1.8 V and 1.98 V for the curves
   * - Capacitor sizes of the core's netlist at 1 MHz, core with its EA
       loop opened at VTHO/VTH
     - CS and CINT from the netlist's capacitors and wiring, EA gain at 0.1 Hz
   * - Latch alone, comparator edges of 20 ns
     - t_smp, t_rst, the CLK delay, the transfer pulse, the ARM release
   * - Core, each ramp charged by its copy's current, VTH held at 0.44 V
     - C (from the charge between 0.05 V and 0.40 V), t_cmp, the kick of
       the comparator's edge on the ramp
   * - Core, loop closed, switches on bench timing, samples at 0.53 V and
       0.57 V on each ramp, 20 us apart
     - V_ped, the balance point VREF + V_os and the integrator's step per
       transfer, read over whole cycles

The block figures and the agreement at code 25 below are from the sign-off
run of commit 1389042, on the earlier core. In the present sign-off run the
model agrees within +0.17% at ff_hot, and its V-I block run finds a false
operating point at tt and ss_cold (section 11). The timing capacitance read from the netlist's capacitors and wiring
alone (1.192, 1.345 and 1.050 pF for ramp A) is 0.5% to 0.6% below the
charge measurement, the rest being device capacitance on the ramp node.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Ramp current I, copies A and B
     - 123.09 nA
     - 110.78 nA
     - 139.20 nA
   * - Timing capacitance C, ramp A
     - 1.1986 pF
     - 1.3512 pF
     - 1.0564 pF
   * - CS and CINT (netlist)
     - 111.4 fF, 408.4 fF
     - 126.4 fF, 461.5 fF
     - 97.5 fF, 358.7 fF
   * - EA gain
     - 94.1 dB
     - 91.9 dB
     - 96.0 dB
   * - Integrator step per transfer, measured (netlist)
     - 0.258 (0.273)
     - 0.260 (0.274)
     - 0.260 (0.272)
   * - Balance offset V_os
     - -1.96 mV
     - -0.92 mV
     - +1.02 mV
   * - Pedestal V_ped
     - -13.2 mV
     - -11.5 mV
     - -15.4 mV
   * - Comparator delay t_cmp at 0.44 V
     - 726 ns
     - 923 ns
     - 623 ns
   * - t_smp, t_rst
     - 2.3 ns, 2.3 ns
     - 6.3 ns, 6.3 ns
     - 0.65 ns, 0.60 ns
   * - Transfer pulse end after the comparator edge
     - 0.92 us
     - 1.26 us
     - 0.69 us
   * - Model frequency
     - 100.49 kHz
     - 80.333 kHz
     - 127.64 kHz
   * - Transistor frequency (extracted core)
     - 99.987 kHz
     - 79.991 kHz
     - 127.67 kHz
   * - Error
     - +0.51%
     - +0.43%
     - -0.03%

The pedestal is the largest term after C and I. It is mostly the coupling
of the ramp node into CS through 2.3 fF of wiring as the reset switch pulls
the ramp to 0 V after the sample switch opens, and without it the model
would run some 2.6% fast. The attempts that led to this bench are recorded
in Luatic design failures, section 4.1.

10. Layout and area
===================

The core (both comparators, the EA, CA, CB, CS_A, CS_B, CINT, the switches
and the overrun detectors) is drawn by ``layout/luatic_core.py``. Its
comparator input pairs and the EA input pair are cross-quads, and CA and CB
are interdigitated in a 2 by 4 array of 0.25 pF units inside a ring of dummy
units. It is DRC-clean in Magic and in the kit's KLayout deck and matches
its schematic in LVS (signoff/core.toml, in the sign-off run). The picture
below is rendered from the GDS by ``make layout-plot``.

.. image:: plots/luatic_core.png
   :width: 60%

The areas below are drawn figures. The V-I converter and the latch are not
drawn yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Source
   * - luatic_core
     - 171 um by 200 um
     - 34,278 um²
     - sign-off, signoff/core.toml
   * - luatic_test
     - 83.6 um by 83.6 um (die)
     - 6,983 um² (3,669 um² of cells)
     - stock OpenROAD flow (sky130_fd_sc_hd), flow bench

11. Not built or not met
========================

The items below are open, and each stands in the sign-off's pending list
with its reason.

- Phase latch changes that the solver settles in one step. The 50 fF MIM
  capacitors on the latch nodes stay only for the solver, and even with
  them the sign-off run has latch changes that no comparator edge or ARM
  explains in the supply and supply_step runs at tt, in the trim search at
  ff_hot and in mismatch sample 14 at tt (section 4). Where they fall
  inside a measuring window they move that row's figure, so supply
  sensitivity and the supply-step rows stand open beside the changes
  themselves. The same supply and supply_step runs at trtol 1 have no
  change. In the startup run at ff_hot the INIT_SEEN latch fell in such a
  step and moved the first edge from 24.3 us to 45.4 us, inside its limit.
  No truncation setting is chosen yet (Luatic design failures, sections
  3.13 and 3.21).
- The model's block run of the V-I converter finds a false operating point
  at tt and ss_cold, so model agreement has a figure at ff_hot alone.
- The EA loop bench finds a railed operating point at ss_cold, so the EA
  margin of the whole macro has no figure there. The core alone with a
  bench bias gives 67.24 deg at ss_cold.
- The bias sense node of INIT has no hysteresis. INIT holds while VREF is
  absent through a detector of its own, but can toggle a few times while
  VREF ramps in, under one ARM pulse.
- The sign-off took 84 minutes on 8 cores in the sign-off run, against the
  30 minutes it may take.
- The jitter estimate was rerun at tt alone on the new comparators and EA
  (section 8).
- The V-I converter and the latch are not drawn, so the macro's area is not
  known yet, and no transient bench runs the test logic on transistors.
- The spread-spectrum mode, which the specification places later, is not
  built.
