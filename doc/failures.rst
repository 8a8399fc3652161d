.. ----------------------------------------------------------------------------
.. failures.rst  design failures, their causes and fixes
.. ----------------------------------------------------------------------------

==========================
Luatic design failures
==========================

Each failure met in design is kept here with its cause, its fix and the run
that showed it. Runs named ``signoff sim BENCH`` were made with
``signoff sim signoff/luatic.toml BENCH --corner CORNER``; scratch copies of
a bench were run the same way with more nodes saved. Every figure here is
from the schematic, or from device sweeps where ``make tables`` is named;
none is from a model or an extracted layout.

1. Kit and devices
==================

1.1 Logic PMOS leak at ff and 105 C
-----------------------------------

The starved-inverter rows of the delay table gave no delay at ff and 105 C:
the output never fell. A plain pfet_01v8 of 0.84/0.15 um leaks about 11 nA
there with 0.9 V across it, more than the 10 nA to 300 nA pull-downs. The
short pfet_01v8_lvt is far worse (181 nA per um at L = 0.35 um). Logic and
switch PMOS are plain pfet_01v8 at L = 0.35 um or more, which leaks under
1 pA per um. Run: ``make tables``.

1.2 No model for nfet_01v8 at W = 0.42 um and L = 20 um at ss
-------------------------------------------------------------

That size stops ngspice at ss with a fatal model error (Pclm not positive).
Long NMOS devices are drawn at W = 0.5 um. Runs: scratch decks of luatic_vi
and luatic_latch at ss_cold.

1.3 Resistor model diverges in the operating point
--------------------------------------------------

One of 30 mismatch samples of ``osc`` at tt stopped in the first operating
point with an overflow in the body expression of res_xhigh_po (``out of
range for ^`` in ``xres.xrf3.brbody``). Every transient bench starts from
VDD, VREF and TRIM at 0 V, so the all-zero state is the true operating point,
and the transients now start from it with ``uic``. Run: ``signoff sim osc``
with 30 samples at tt, an early integration with first cuts of the comparator
and the error amplifier.

2. Circuits
===========

2.1 VTH far from VREF when ARM releases at power-up
---------------------------------------------------

At power-up VTH sits near 0 V while ARM shorts CINT, and the loop then runs
VTH up to about 1.05 V before it settles, so the frequency was still 0.5%
from final 150 us after the supply ramp. The amplifier's first stage starts
cold: the gates of its NMOS load mirror (about 1 pF) charge from the 44 nA
tail in about 10 us after the bias is up. A hold that waits for VTH to
settle at VREF after power-up was tried with the settling window of 2.3:
the cold amplifier left VTH outside the window until 33 us (tt) to 48 us
(ss_cold), and the first edge came at 67 us at ss_cold (limit 50 us). The
window therefore acts only on an ARM that did not see INIT, and a power-up
ARM ends on the hold timer (7.5 us at tt) as before. The settling rows
cover what follows (startup_settling, 119 us at tt and 153 us at ss_cold
at a 20 ns step). Runs: scratch copies of ``startup`` at tt and ss_cold
with ARM, VTH and the window output saved.

2.2 INIT does not assert on a slow supply ramp at ff_hot
--------------------------------------------------------

luatic_vi judges the bias ready against VREF/R, and VREF ramps with VDD, so
on a slow ramp at ff_hot the current is always near its target and INIT
never goes high (0 us of INIT in ``slow_ramp`` at ff_hot, against 303 us at
tt and 335 us at ss_cold). The oscillator still starts and settles: with
VDD and VREF ramped together over 1 ms, the first edge comes at 952 us to
955 us and the frequency stays within 1% from 16 us to 28 us after the end
of the ramp at every corner (rows slow_ramp_settling, limit 1000 us). A
scratch copy at ff_hot with ARM and OVR saved showed ARM high from 160 us
to 233 us (VDD from 0.32 V to 0.46 V) from the latch's own power-up state,
no overrun, and VTH following VREF up the ramp. INIT was left as it is.
Runs: ``signoff sim signoff/luatic.toml slow_ramp`` at each corner (on the
schematic core, before the drawn core was taken in).

2.3 Slow recovery of VTH after an overrun
-----------------------------------------

With the overrun really forced (3.7), VTH was far from VREF when ARM
released, and the frequency was still 4.1% (tt) and 6.9% (ss_cold) from
its value before the overrun 25 us to 75 us after the forcing window
(row overrun_recovery, limit 1%). At the start of ARM, SUM holds about 1 V
from the forced transfers, so the amplifier, now a follower through the
CINT short, pulls VTH and SUM to 0 V. It then lifts them only at the slew of
its 57 nA output load into its own 0.7 pF of input gate on SUM, about
0.08 V/us, and its slow first-stage mirror lets it overshoot. ARM held for
5 us at tt, so VTH left ARM between 0.26 V and 0.55 V, and SUM away from
VREF. Attempts, each with ``signoff sim overrun`` at the corners named:

- Four mirror units (0.44 uA) added to the amplifier output under ARM:
  0.93% at tt, 2.27% at ss_cold, 0.50% at ff_hot. The follower rang at
  about 1 MHz under ARM (0.41 V to 0.68 V), so SUM still left ARM 47 mV
  from VREF. Removed.
- One mirror unit under ARM: at tt VTH sat at 0 V for 1.5 us, then
  overshot to 0.75 V at the release. Removed without a corner run.
- ARM hold from 5 us to 15 us at tt (hold capacitor 85 fF to 255 fF):
  1.65% at tt, 0.86% at ss_cold, 0.02% at ff_hot. VTH still overshoots to
  0.87 V under ARM at tt and leaves ARM at 0.59 V. Kept; the first edge at
  tt moved from 18.4 us to 28.8 us (limit 50 us).
- ARM held until VTH has stayed inside a window around VREF for the hold
  time. A window detector in luatic_latch (an lvt pair of 1.4/0.5 um on
  VTH and VREF, a tail of four bias copies switched by ARM, the VTH-side
  current compared at 3:1 and 1:3) gives edges of -57/+58 mV at ss_cold,
  -60/+67 mV at tt and -66/+77 mV at ff_hot, draws nothing while ARM is
  low, and restarts the hold timer while VTH is outside. With a 5 us hold
  ss_cold read 1.16%, with 10 us 0.82% to 0.94%, and with 7.5 us 0.41% at
  tt, 0.41% at ss_cold and 0.25% at ff_hot. Kept, at 7.5 us.

Row overrun_recovery was met at every corner on the schematic core. On the
drawn core it misses again: 1.72% at tt, 4.21% at ss_cold and 0.55% at
ff_hot (``make signoff``). ARM now returns VTH to VREF, but the extracted
comparators are slower, and in operation VTH works 64 mV below VREF at tt
and 66 mV at ss_cold, where the loop takes out their delay. After the
release the loop walks VTH back over about ten half periods, inside the
measured window. The window pair's offset (about 13 mV sigma, estimated
from the kit's lvt coefficient) stays inside the window, but no mismatch
run of the overrun bench was made. A hold that keeps the integrator's
charge after an overrun, so that VTH returns near its working point, or a
comparator with less delay, is the next step. The row stays open in
``signoff/pending``.

2.4 Unequal half periods under mismatch
---------------------------------------

In the 30 mismatch samples of ``osc`` at tt the two half periods differ by
up to 0.8 us (4.57 us against 5.38 us in one sample), so the duty cycle
spreads from 47.3% to 54.0% (sigma 1.8%), while the frequency holds to
0.53% sigma over mean. Seven samples had a short phase (3.8), one of them
inside the measured window. The loop sets the sum of the two ramp peaks, not each one, so
what differs between the A and B sides (the two ramp copies, the two
comparators and the two capacitors) stays in the duty cycle. The duty-cycle
row is a stretch row at the corners and has no mismatch run; nothing
gates this. Which side term dominates is not yet found. Run: ``signoff sim
osc --corner tt`` with its 30 samples.

2.5 Temperature drift with the model card's resistor coefficients
-----------------------------------------------------------------

The frequency follows 1/R, and with R all res_xhigh_po the card's body
coefficient (about -2.5e-3/K, which ngspice drops) moved the frequency by
21.6% at tt, 23.4% at ss_cold and 19.3% at ff_hot (limit 12%). R is now a
composite: every part of the trim string is res_xhigh_po in series with
res_high_po of about the same resistance, whose +0.514e-3/K ngspice keeps.
The drift bench measures the res_xhigh_po share at the tap of the fixed
part (0.48 to 0.52) in each run and applies the card's coefficient to that
share alone. The estimate reads 7.08% at tt, 8.08% at ss_cold and 6.58% at
ff_hot, against 2.12%, 2.05% and 2.55% as simulated and 21.6%, 23.4% and
19.4% for R of res_xhigh_po alone. Runs: ``signoff sim signoff/luatic.toml
drift`` at each corner, on the schematic core before the drawn core was
taken in; the sign-off run gives the figures on the drawn core.

2.6 res_xhigh_po runs off inside a shorted trim segment
-------------------------------------------------------

In one of 30 mismatch samples of ``osc`` at tt on the first composite
string, the middle node of shorted segment 2 jumped to 643 V in one 8 ns
step. The 58 um res_xhigh_po piece then had about 645 V across it, where
the model's voltage term makes its resistance negative, and the lower
string froze at false values. R fell to about a third and the sample ran at
193 kHz, while vr_v still read 0.498 V because the loop holds TOP, so the
rows on the voltage across R do not catch this state. The same deck with a
10 ns step limit stayed clean. A string of res_xhigh_po at w 2.85 with
30 um units ran that sample clean but moved the operating point of
``vi_loop`` at ff_hot to TOP = 0.361 V under the sign-off's compatibility
mode, and was not kept. After R0 was recentred for the drawn core (2.8),
the 30 samples drew other values and none showed the run-off. Runs: a
scratch copy of the sample's deck with the string's inner nodes saved;
``signoff sim signoff/luatic.toml osc --corner tt --samples 30``.

2.7 ARM raised with no request by a solver step
-----------------------------------------------

In the 30 mismatch samples at tt one sample read 83.4 kHz (sigma over mean
3.09%, limit 1%). ARM rose for 6.5 us at 214.04 us, at the CMPA edge that
should have ended phase A, with INIT and OVR low. Saving the hold logic
showed that in one 7.8 ns step the hold timer's 128 fF ramp fell from
1.80 V to 0.09 V while ARM, the window output and HOLD rose together: the
hold loop (ARM powers the window, the window holds HOLD while VTH is out,
HOLD resets the timer, the reset timer holds ARM) has a second consistent
state, and a 0.42/0.15 reset switch could move the ramp there within one
Newton solve. That sample runs at 0.44 V of VTH in operation, 60 mV below
VREF and outside the window. The hold timer now resets through one 0.5/20
device (about 6 uA), so its ramp needs tens of nanoseconds to fall, and
the same sample then shows ARM only at power-up and runs at 99.75 kHz. A
first version slowed the reset of the transfer one-shots as well, which
doubled the transfer pulse (0.89 us to 1.83 us at tt), so their reset
stays at 0.42/0.15. Runs:
``signoff sim signoff/luatic.toml osc --corner tt --samples 30``; the
sample's deck run by hand with the hold nodes saved.

2.8 Frequency of the drawn core
-------------------------------

The drawn core carries about 56 fF of wiring on each ramp (IA and IB,
against the 20 fF estimate of the schematic), so ``osc`` at tt read
94.84 kHz at code 25 on the extracted core, outside the 97 kHz to 103 kHz
of typical_frequency, and the trim search at ss_cold ran out of codes
(code 0, -2.21%). R0 was scaled from 4.3 MOhm to 4.08 MOhm (the unit
lengths of both resistor kinds by 0.949), which gave 99.97 kHz at tt.
Runs: ``signoff sim signoff/luatic.toml osc --corner tt`` and ``trim
--corner ss_cold`` with the core's layout key set.

2.9 Supply steps coupled onto SUM through the EA well
-----------------------------------------------------

The EA input pair had its n-well on VDD, shared with every other PMOS of
the core. A 1.62 V to 1.98 V step in 1 us coupled through the well onto
SUM, and the new ``supply_step`` bench on the drawn core read a shortest
phase of 0.394 of the settled median after the step up and 73.3 us to
settle after the step down at tt (limits 0.6 and 50 us). A scratch copy of
``osc`` with the same step showed VTH falling to 0.088 V. The pair's
bodies now sit on TAIL, in n-wells of their own. One well round both rows
put 147 fF on TAIL and took the EA margin at ff_hot to 59.86 deg (limit
60 deg). Zeroing the well capacitance in a copy of the extracted netlist
gave 65.19 deg, 100 fF gave 61.47 deg, CC at 10.5 um gave 60.47 deg and
the EA tail at one mirror unit 60.12 deg. A well for each row (103 fF on
TAIL) with the EA output load at one mirror unit gave 62.08 deg, which
is kept. After the change SUM stayed within 4 mV of its normal ripple on
the same step, and the shortest phase was 0.94 (tt) and 0.955 (ff_hot) of
the median. Runs: ``signoff sim signoff/luatic.toml supply_step`` and
``ea_loop`` at tt and ff_hot; scratch copies of ``osc`` with a supply step
and of the extracted ``ea_loop`` deck.

2.10 V-I compensation returned to VDD
-------------------------------------

Half of the V-I amplifier's compensation (0.48 pF) returned to VDD, so a
1 us supply step moved the follower gate and TOP went from 0.500 V to
0.632 V for about 5 us at tt. With both halves on VSS the fast-ramp
bias start-up read 42.5 us at tt (limit 40 us), because GATE then slews
from 0 V at 57 nA into 1 pF. Attempts at a start-up aid while ARMED:

- A stack of three or four nfet_01v8_lvt diodes driving an NMOS puller on
  GATE: 19.3, 24.8 and 31.5 us at tt, ss_cold and ff_hot. The stack moves
  with four thresholds and GATE with one, 0.135 V high at tt and 0.07 V low
  at ff_hot. Dropped.
- A boost amplifier while ARMED, in several variants: 19.3 to 28.4 us, but
  it leaked about 4 nA onto GATE at ff_hot, opened a 1.5 uA path from TOP
  into SENSE (48.5 us on the slow ramp at tt), let TOP overshoot to 0.57 V
  to 0.61 V, and left vi_loop without an operating point at every corner.
  Dropped.
- A res_xhigh_po divider: vi_loop read -32 dB of loop gain at DC at
  ss_cold, because the model misbehaves in AC between two open switches.
- A res_high_po divider of two 0.35/500 strips, switched by READY and
  ARMED, holding GATE at VDD/2 while ARMED for 1.6 to 2 uA: 27.7, 16.3 and
  27.9 us at tt, ss_cold and ff_hot, kept. At l = 400 um the operating
  point of vi_start converged to TOP = 10 V at ss_cold; 300 um and 500 um
  were clean.

With both halves on VSS, TOP still moves by +6.5% and -4.6% at the steps
and by -1% 5 us after the step down. The same deck without the pre-charge
gives the same figures, which points at the V-I amplifier's input pair,
whose bodies stay on VDD. Runs: ``signoff sim signoff/luatic.toml
vi_start`` and ``vi_loop`` at each corner; a scratch deck of luatic_vi
alone with the supply step.

2.11 INIT with a late reference and a supply dip
------------------------------------------------

INIT checked only the bias current against VREF/R. In a dip of VDD to
1.0 V for 20 us at ff_hot the original INIT rose six times and a 1.18 us
half period (30% of the median) followed. INIT is now also high while VREF
is below 0.12 V (ff_hot) to 0.36 V (ss_cold), sensed by an nfet_01v8_lvt
on VREF against 0.06 of a mirror unit (7 nA at tt). With it, ARM held from
power-up until VREF had arrived at 110 us, and the first phases after it
were long, never short. Hysteresis on the bias sense node was tried as a
Schmitt inverter and with VREF folded into ARMED: every version left
vi_loop without an operating point or on a false one (TOP at -0.95 V,
0.10 V or 0.37 V), so the detector was moved to INIT alone and SENSE has no
hysteresis yet. INIT still toggles a few times while VREF ramps in, under
one ARM pulse, and does not rise at all in the dip to 1.0 V, where the bias
detector still counts the bias as ready. Runs: scratch decks of the whole
macro from ``osc`` run folders at tt and ff_hot with VREF held at 0 V until
100 us and with the dip; ``signoff sim signoff/luatic.toml slow_ramp`` at
ff_hot and ``startup`` at tt.

2.12 Comparator delay and the threshold offset
----------------------------------------------

On the drawn core VTH worked 65 mV to 68 mV below VREF, so after an
overrun the loop walked VTH back over some ten half periods and
overrun_recovery read 1.72% at tt and 4.21% at ss_cold (limit 1%). A
comparator bench with the drawn wiring capacitances gave 0.76 us of delay
at tt, 0.12 us without the wiring; the coupling between DIODE and STAGE1
alone cost 0.22 us. Two-unit tails with an lvt gain device gave 0.234 us,
and three units 0.085 us for about 0.25 uA more. Two units are kept. The
first drawing of them left offsets of -7.4, -8.3 and -6.3 mV and overrun
deviations of 0.35%, 0.49% and 0.06%. Spacing the STAGE1 trunks and moving
DETA, DETB and OVR together put 17.9 fF between DETA and DETB, and the
ramp-B overrun at ss_cold read 1.79% at trtol 2 and 0.27% at trtol 1: VTH
passed through the settling window on the follower's way up to 0.867 V and
the hold released at 0.458 V. DETA went back to its place, and the offsets
are now -3.2, -5.5 and -0.8 mV with overrun deviations of 0.065%, 0.157%
and 0.022%. Runs: ``signoff sim signoff/luatic.toml overrun`` and ``osc``
at each corner on the drawn core; a comparator-only deck with the drawn
wiring capacitances.

2.13 RST_N into the analog macro
--------------------------------

RST_N was on the test logic alone. It now enters the phase latch's ARM
request beside INIT and OVR through a NAND whose stacked pull-down is twice
as wide, so the INIT and OVR trip point does not move. After RST_N rises
the hold runs as after an overrun. With RST_N low for 10 us while running,
VTH was at VREF at the release (0.4991 V, 0.4991 V, 0.4987 V), ARM ended
4.8 us to 8.6 us after it, and no phase afterwards was short. The phase
running when RST_N falls ends at once (1.0 us to 1.7 us long), as the
asynchronous reset forces phase A. Runs: scratch copies of ``osc`` at each
corner with RST_N pulsed.

The same change took the hold timer's reset to the one-shots' 0.42/0.15.
The first sign-off after it gave a first edge of 71.52 us at ss_cold
(limit 50 us). When the timer expired at 23 us, ARM_N rising cleared
INIT_SEEN and handed the hold to the settling window, the EA follower was
still swinging (VTH 0.23 V), and the window reset the timer in nanoseconds,
before ARM had fallen, so ARM stayed up until VTH settled at 65 us. The
slow reset (one 0.5/20) lets ARM fall before the timer can restart, and
gave a first edge of 31.2 us at ss_cold. Runs: the startup run folder at
ss_cold rerun to 120 us with the latch's hold nodes saved.

2.14 Settling window that misses the follower's VTH under mismatch
------------------------------------------------------------------

After RST_N or an overrun, ARM ends only once VTH has stayed inside the
settling window for the hold time, and under ARM the EA holds VTH at VREF
plus its own offset. The window's low edge compared a third of the VTH
side's current against one tail copy. At that 3:1 point the larger current
moves four times as far in the gate voltage for a copy's error as the
smaller one, and the pair (0.7 um²) and diode units (2 um²) were small.
The window bench gave margins with a sigma of 24 mV to 25 mV on the low
side and 18 mV on the high side, and at ss_cold sample 2 the low edge lay
0.37 mV above the follower's VTH, so that part would hold ARM for good
after its first RST_N pulse or overrun. Power-up did not show it, because
the INIT path runs the hold timer from the request alone.

Each side now compares its own, smaller current against one copy, with the
VREF side mirrored by three diode units of its own, the pair is 5.6/2 um
and the units 1/8 um. The low and high margins are 47.2 mV and 50.9 mV at
ss_cold (mean of 30 samples, sigma 5.0 mV and 5.3 mV, worst 36.1 mV and
39.8 mV), against 55.7/59.1 mV at tt and 63.8/67.4 mV at ff_hot. The
follower's offset is within 2.9 mV in every sample. The nominal run at tt
at reltol 1e-4 with a 5 ns step moved both margins by under 0.1 mV. The
pair leaves about 16 fF on VTH while ARM is low, which the loop benches now
carry and which moved the EA margin by 0.04 deg at ff_hot. Runs: ``signoff sim
signoff/luatic.toml window --corner tt,ss_cold,ff_hot --samples 30`` on
the latch of commit 455afcf and of commit 2f95b9a (extracted core,
schematic latch).

3. Benches and measurements
===========================

3.1 Supply current read from the magnitude of a bipolar current
---------------------------------------------------------------

The first ``osc`` post script averaged the magnitude of the supply
current. Edge spikes of both signs (up to 90 uA) then read 3.32 uA at tt,
against 0.85 uA for the signed average. The figure is now the negative of
the signed average over whole periods, and a test with cancelling spikes
guards it. Run: ``signoff sim osc`` at tt.

3.2 Supply plateau taken from a step
------------------------------------

The ``supply`` post script took the last stretch of samples within 2 mV of
each level. The 1 us step from 1.62 V to 1.98 V passes through 1.8 V, so the
1.8 V window held no clock edge. The script now takes the longest stretch
within 20 mV. Run: ``signoff sim supply`` at tt, three temperatures.

3.3 Overrun forcing of ramp B did nothing
-----------------------------------------

The first ``overrun`` deck changed the forced ramp with ``alterparam``
between two transients, and the behavioural gate of the forcing device kept
its first value, so VTH reached only 0.49 V in the ramp-B run. Both overruns
are now forced in one transient from two windows, and rows
overrun_forcing_a and overrun_forcing_b require VTH above 1 V. Run:
``signoff sim overrun`` at tt.

3.4 Numerical ringing in the bias start-up current
--------------------------------------------------

With trapezoidal integration the current read at a ramp copy carried about
1% of numerical ringing, which alone kept it out of its 1% band. vi_start
uses Gear integration. Run: ``signoff sim vi_start`` at tt.

3.5 Loop-gain operating point of the error amplifier
----------------------------------------------------

Under the sign-off's compatibility mode the EA loop bench needed gmin
stepping at every corner, and at ff_hot the operating point failed with the
sampling capacitors floating. The bench parks each CS at SUM through
1 TOhm and sets gmin to 1e-15. Run: ``signoff sim ea_loop`` at ff_hot.

3.6 Clock pulses from trapezoidal ringing in the phase latch
------------------------------------------------------------

The first full sign-off run gave a duty cycle of 46.2% at ss_cold (one
1.4 us half period at 283 us), a supply deviation of 1.39% at ff_hot and
-40 C, an overrun recovery of 16.9% at ff_hot and no settled frequency in
the startup run at ff_hot. Each came from clock pulses of 14 ns to 1.4 us.
Saving the latch nodes at ff_hot showed a true CMPA edge setting the latch
to phase B, then LB falling and LA rising one 20 ns step later with CMPB,
ARM and CMPA all low, and node voltages alternating by about 40 mV from
step to step: the ringing of the trapezoidal rule across the cross-coupled
gates. The same overrun deck with Gear integration at the same step had no
short half period, and the ss_cold osc deck with a 2 ns step limit had none
in 300 us. Every transient bench now runs with Gear integration (in
``bench/macro.spice``). Gear did not remove every short phase at ss_cold;
see 3.8. At tt the frequency moved by 0.01% (100.01 kHz
against 99.997 kHz) and the supply current by 3% (0.921 uA against
0.891 uA, the trapezoidal figure carrying the ringing). Runs: the first
``signoff run``; scratch copies of ``osc`` and ``overrun`` with their latch
nodes saved, at ss_cold and ff_hot, and ``osc`` at tt with both methods at
20 ns, 5 ns and 2 ns step limits.

3.7 The overrun deck forced no overrun
--------------------------------------

The overrun deck forced VTH only while CLK showed the chosen ramp inside a
2 us window. After R0 was centred, CLK stayed high through the ramp-B window
at tt, VTH reached only 0.49 V, and row overrun_forcing_b failed. Windows
of 8 us then forced VTH to 1.8 V, but saving ARM showed that no overrun was
caught at all: a ramp climbs at about 0.1 V/us, so it needs about 10 us to
pass the detector (1.16 V and 15 us at ss_cold), and rows on VTH alone could
not tell. Each window is now 25 us long and forcing stops once ARM has been
seen in it; rows overrun_caught_a and overrun_caught_b require ARM high in
each window. Runs: the first ``signoff run``; ``signoff sim overrun`` at tt
with ARM, SUM and the ramps saved.

3.8 Short clock phases left at ss_cold and ff_hot
-------------------------------------------------

Under Gear integration short clock phases remain, about one in 400 us at
ss_cold: a phase of 1.35 us (0.68 us at ff_hot), which is the width of the
transfer pulse, or a clock pulse of 6 ns to 8 ns. In the ss_cold startup run
one at 1169 us sets the settling figure to 1239 us (limit 1000 us); in the
ss_cold osc run one at 258 us gives 78.9 kHz and a duty cycle of 53.5%
against 76.8 kHz and 50.0% in runs without one.

Saving the latch, its inputs and the transfer-pulse chain at one of them
(osc at ss_cold, 259.29 us) showed: the timer detector of the running
pulse had fallen to 0.74 V; in the next step, 8 ns long, the latch went
from phase B to phase A while CMPA, CMPB, ARM and ARM_N stayed at their
rails at both ends of the step; the new phase then reset the timer and
ended the pulse. At the other 116 falls of that pulse in the same run the
solver took steps of 0.1 ns to 0.7 ns and the latch nodes did not move by
1 mV. Nothing but the supply joins that chain to the latch. Attempts, each
on a scratch copy of a bench at ss_cold, counting short phases after
100 us:

- reltol 1e-4: startup, one in 1.5 ms, and twice the run time.
- trtol 1: startup, five in 1.5 ms; osc, none in 0.3 ms.
- chgtol 1e-16, so that the error control sees femtofarad nodes:
  startup, four in 1.5 ms.
- A 5 ns step limit: startup, one in 1.5 ms.
- 1 nF from VDD to ground, and the supply resistance from 10 Ohm to
  1 Ohm: startup, four and three in 1.5 ms, so the supply does not carry it.
- Trapezoidal integration with a 2 ns step limit (before the Gear change):
  osc, none in 0.3 ms, which is too short a run to decide.
- Gear with a 2 ns step limit: startup, none in 1.5 ms, where the runs
  above give three to five; settling 159 us. The run took 21 CPU minutes
  against about 4.

A later hunt used a shorter deck: osc at ss_cold with VREF at 0.45 V, where
the event comes about every 90 us, run as the sign-off runs it (SPARSE,
"hs a", Gear, 20 ns). In every unexplained change the running one-shot's
DONE_N was falling through 0.7 V to 1.6 V with EXPIRED still low, and the
latch changed phase in one step of 1.7 ns to 8 ns with CMPA, CMPB, ARM and
VDD at their rails at both ends. The latch also switched 20 to 27 times per
ms in the step in which a comparator output had only begun to rise (0.05 V
to 0.1 V). A scan of every latch node found no gate input resting near a
threshold. With a few femtofarads per node the latch resolves in about
0.1 ns, far inside one step, so the Newton solve of a step that crosses a
high-gain edge picks its state, and the truncation-error test does not
reject it. This is inferred: the Newton iterations were not observed. The
attempts below count after 40 us:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Kind
     - Run
     - Short phases
     - Unexplained changes
     - CPU
   * - first cut
     - none
     - 300 us
     - 2
     - 2
     - 56 s
   * - itl4 = 5
     - solver
     - 1 ms
     - 2
     - 3
     - 199 s
   * - cshunt = 1e-15 (1 fF on every node)
     - solver
     - 300 us, 1 ms
     - 0, 2
     - 0, 2
     - 58 s, 175 s
   * - 2 ns step limit
     - solver
     - 300 us
     - 0
     - 0
     - 336 s
   * - snap PMOS of the one-shot gated by RUNNING
     - circuit
     - 300 us
     - 1
     - 3
     - 59 s
   * - two inverters between QA/QB and the one-shots' HOLD
     - circuit
     - 300 us, 1 ms
     - 0, 2
     - 0, 2
     - 62 s, 206 s
   * - keeper on DONE_N
     - circuit
     - 1 ms
     - 1
     - 1
     - 199 s
   * - 50 fF MIM on LA and LB
     - circuit
     - 1 ms
     - 0
     - 0
     - 278 s

The 50 fF load on each latch node is kept. At ff_hot with VREF at 0.45 V
over 1 ms the first cut had one unexplained change and the loaded latch
none, which proves little there. The load is not a full cure: the supply
bench at tt gave 1.04 us phases at 578.7 us and 648.6 us at 27 C, the
second inside the 1.98 V window (0.981% against a limit of 1%, met only by
luck). 200 fF on each node removed them in that run (0.181%), but startup
at a 20 ns step then had not finished after 22 CPU minutes at tt and
ss_cold, about the cost of the 2 ns limit, and was not kept. With the
50 fF load, startup at a 20 ns step showed no short phase at tt, ss_cold or
ff_hot on the schematic core (first edges 22.4 us, 29.3 us and 21.8 us), so
it now runs at 20 ns like the other benches, and its row of unexplained
changes guards it. In the sign-off run on the drawn core every nominal run
of every transient bench had no unexplained change, but 2 of the 30
mismatch samples of osc at tt had them (one in sample 9, three in sample
28), each a return to phase A about 0.9 us after a fall, at the end of the
transfer pulse, so the cause is still there. A latch that regenerates slowly through current-starved
gates, which keeps its state out of one solver step without the
capacitance, is the next attempt. The rows of unexplained changes stand in
every transient bench, and what they read at each corner is in
``signoff/pending``. Runs: scratch copies of ``osc`` and ``supply`` at
ss_cold, ff_hot and tt with the latch and one-shot nodes saved.

3.9 EA loop operating point on the macro's bias at ff_hot
---------------------------------------------------------

With ea_loop holding luatic_core itself and the loop broken at the
VTHO/VTH port pair, the operating point at ff_hot failed (gmin and source
stepping both failed) in some cases and landed in others on the V-I
converter's zero-current state, which gave a loop gain of 0.07 at 1 Hz in
the hold case. The same core on the bench bias of core_loop converged at
every corner, so the converter's second state was the cause. ea_loop now
starts Newton from the bias line at VDD - 0.75 V and the follower at 0.5 V
(``.nodeset``), and every case converges with no failed stepping at
ff_hot. Runs: ``signoff sim signoff/luatic.toml ea_loop --corner ff_hot``,
and the deck run by hand with the operating point printed for each case.

3.10 Runt comparator pulses read as unexplained latch changes
-------------------------------------------------------------

The first count of unexplained latch changes took a comparator output as a
cause only above half the supply. At ff_hot and code 0 it reported 9
changes where there was one: CMPB peaked at 0.97 V to 1.01 V against a
0.99 V level, because the latch resets the ramp before the comparator
output reaches the rail. A cause now counts from a quarter of the supply,
and a test with pulses cut off at 0.6 V guards it. Run: ``signoff sim
signoff/luatic.toml osc --corner ff_hot --at code=0``.

3.11 Drawing the core
---------------------

The first layout of luatic_core failed DRC on contacts too close at the
ends of the tap strips, on 0.075 um of local-interconnect enclosure on
1 um wide devices and on off-grid contacts of the 0.875 um device. The
contact count and the strip ends were mended and every edge is snapped to
the 5 nm grid. LVS then refused the schematic's wire-estimate capacitors,
which left ``ip/luatic_core.spice`` because the extraction replaces them.

On the first extraction the EA margin at ff_hot fell to 56.2 deg, with
24.7 fF of wiring on STAGE1. Taking the parasitics out of a copy of the
extracted netlist one net at a time showed STAGE1 as the cause (64.3 deg
without it, 60.2 deg with half of it; VTHO, VTH, SUM and CASB made no
difference). The output device was moved beside the common-gate device,
the rows of the input quad were swapped and CD was drawn beside the STAGE1
trunk, which brought STAGE1 to 5.3 fF.

The ramps first carried 140 fF (IA) and 122 fF (IB) of wiring, unequal
because IA had two lines into the capacitor array and IB one, and large
metal 4 pads over the MIM plates added to it. Both ramps now have two
lines of equal length, the pads are two vias at one edge and the VSS plate
under the lines is slotted: 56.1 fF on IA and 53.6 fF on IB. Neighbouring
trunks coupled IA to CMPA by 7.5 fF and SUM to a comparator's second stage
by 6.2 fF; after the trunks were reordered every coupling to a switching
node is 1.4 fF or less. Runs: ``signoff run signoff/core.toml --only
drawn``, ``signoff extract signoff/core.toml luatic_core`` and ``signoff
sim signoff/core.toml core_loop`` at each corner.

3.12 Sign-off over 30 minutes
-----------------------------

With the model, logic and flow benches added, ``make signoff`` on commit
2d9a34d took 1882 s for the luatic configuration (spec 1783 s, faults 98 s),
over the 30 minutes that the sign-off may take on 8 cores. signoff starts
the runs in the order of the rows, so startup began 16 minutes in and
slow_ramp, whose rows are the project's own and come last, 17.5 to 19.5
minutes in. slow_ramp (2 ms, 569 s to 618 s a run) ended the spec, and the
planted ramp-copy fault then reran osc at tt (98 s) alone.

startup now ends at 1.2 ms, where its last ten periods still let a
settling time of up to 1.1 ms be read against the 1 ms limit, and slow_ramp
ends 250 us after its 1 ms ramp, where a settling time of up to about
150 us can be read (the runs gave 18 us to 32 us). A later settling leaves
either measure without a figure, which fails its row. The ramp-copy fault
is caught by a new row of vi_start, the match of the two ramp copies
(4 s a run), in place of typical_frequency.

3.13 Latch changes settled by the solver
----------------------------------------

The sign-off on the drawn core had two mismatch samples of ``osc`` at tt
with phases cut short, each at the end of a transfer pulse. Saving the
latch and one-shot nodes of one of them without the 50 fF on the latch
nodes (sample 8, trtol 2) showed the running one-shot's DONE_N falling
through 1.384 V as its snap began at 57.14312 us. The next accepted step,
3.58 ns later, held the latch in its other state (LA 0.010 V, LB 1.688 V)
and the one-shot reset by it, with CMPA, CMPB and ARM at 0 V and VDD at
1.7999 V at both ends of the step. Nothing in the circuit drives the latch
there. Both states solve the step's equations, because the latch nodes
carry only a few fF and resolve in well under a nanosecond, so the cause is
the solver's, and the runs below looked for a setting that removes it.
Without the 50 fF, at osc and tt:

- trtol 2: 4 changes in 30 mismatch samples (samples 8, 19 twice, 28).
- trtol 1: one change in sample 28, and 2 in 1 ms of the osc deck at
  ss_cold with VREF at 0.45 V, where the first cut changed every 90 us.
- trtol 3: one change in that deck.
- trtol 2 with chgtol 1e-16, so that the error control sees femtofarad
  nodes: sample 19 still changed once; samples 8 and 28 and the VREF deck
  were clean.
- trtol 2 with reltol 1e-4: sample 19 changed once, at 2.2 times the run
  time.
- trtol 2 with newtrunc: samples 8 and 19 changed once and twice.
- trtol 2 with itl4 5 and 3, so that a hard step is cut: samples 8 and 19
  changed once and twice.

With the 50 fF and trtol 2, all 30 samples, the VREF deck, overrun and
RST_N runs were clean, but the first full sign-off with the new core gave
one change at ff_hot (supply and drift at 27 C, 67.125 us, 0.59 us after a
CMPA edge), which trtol 1, trtol 3 and KLU each removed from that deck, and
the second, at trtol 3 with KLU, one in mismatch sample 5. The 50 fF
therefore stays, a load for the solver with no circuit reason of its own,
and the case is listed in ``signoff/pending``. The slow reset of the ARM
hold timer (section 2.7) was taken out at first, since no ARM without a
request came in 30 samples at trtol 2, 14 at trtol 1, or the overrun and
RST_N runs, and then put back for a race of its own (section 2.13). trtol 1 took about 1.23 times the
wall time of trtol 2 and trtol 3 about 0.84 times on the same deck; the
50 fF itself took osc at tt from 117 s to 149 s. Runs: ``signoff sim
signoff/luatic.toml osc --corner tt --samples 30`` with and without the
capacitors; the samples rerun from their run folders with each setting.

3.14 Operating point of the loop benches at the crossing corners
----------------------------------------------------------------

ea_loop found a railed operating point at slow_cold (loop gain below 1 at
1 Hz) and a resistor-model overflow at fast_rc_high, because Newton started
from its nodesets, which suited the locked corners only. ngspice's optran
was tried first: it runs its transient with every source at its DC value,
so ARM stayed low, the integrator railed and SUM sat 458 mV above VREF.
The bench now runs a 250 us transient from all nodes at 0 V, with ARM
holding CINT shorted until 150 us as at power-up, and hands the end values
of the bias line, VTH, VTHO, SUM and the EA's inner nodes to Newton as
nodesets through alterparam and reset. ea_loop then met at all four
crossing corners (65.47 deg to 68.51 deg, SUM within 0.1 mV of VREF) and
gave the same margins as before at the locked corners (66.81 deg to
68.73 deg, and 66.79 deg to 68.72 deg for core_loop). Runs: ``signoff sim
bench/crossings.toml ea_loop`` at the four crossing corners, ``signoff sim
signoff/luatic.toml ea_loop`` and ``signoff sim signoff/core.toml
core_loop`` at the locked corners, on the core before the changes of 2.9
and 2.12.

3.15 A longer step limit
------------------------

osc at tt took 27,086 points at the 20 ns step limit. At 50 ns it took
18,417 points and 0.92 times the wall time, and gave 99.985 kHz against
99.975 kHz; at 100 ns it gave one unexplained change and a duty cycle of
47.69%. The saving was too small for the risk, and every bench keeps the
20 ns limit. Runs: the osc run folder at tt rerun with each limit, trtol 2.

3.16 EA loop operating point at ss_cold after the converter's changes
---------------------------------------------------------------------

With the V-I converter's gate pre-charge and reference detector in place,
ea_loop at ss_cold reads no margin: its 250 us settling transient ends with
SUM at 0.50004 V and VTH at 0.5006 V, but Newton, started there, lands on a
railed state of the EA follower (VTH 1.63 V, SUM 1.35 V, the bias line
23 mV away from its transient value and TOP at 0.505 V to 0.508 V).
Nodesets on TOP and on the converter's ready logic did not move it. The
core alone with a bench bias (core_loop) still gives 67.26 deg there. The
row stays in ``signoff/pending``. Runs: ``signoff sim signoff/luatic.toml
ea_loop --corner ss_cold`` and its deck rerun by hand with the nodesets.

3.17 Sign-off over 30 minutes again
-----------------------------------

With trtol 2, the 50 fF on the latch nodes (1.27 times the run time of
osc at tt on their own) and the supply-step and brownout benches, the
luatic configuration ran about 45 minutes on 8 cores: osc 33 runs of 129 s
to 229 s, supply 9 runs of 312 s to 605 s and drift 3 runs of 415 s to
665 s, about 11,200 CPU-s, before startup, slow_ramp, brownout,
supply_step, overrun and model. The configurations now run side by side,
the own rows of the longest benches come first, startup ends at 0.7 ms and
supply at 0.6 ms. KLU took osc at tt from 195 s to 158 s with the same
figures (99.608 and 99.607 kHz), but left vi_loop at ff_hot and a block
run of the model at ss_cold on false operating points (resistor voltage
0.114 V) and ran overrun at ff_hot for over 18 minutes at trtol 3, against
251 s with SPARSE, so SPARSE stays. The sign-off still exceeds 30 minutes
and is listed in ``signoff/pending``. Runs: ``make signoff`` twice, and run
folders rerun with each solver.

The CI run of commit d146fd1 took 5063 s for the luatic configuration. Its
runs took about twice as long as those of commit 04b57bf (osc 367 s
against 178 s at the median), about 38,900 s in all, of which the new
window bench took 1,679 s. Run: ``.ci/run`` on a fresh clone of d146fd1.

3.18 Clock edges read twice on a slow edge
------------------------------------------

Under ARM at tt (overrun bench) CLK rose over 4 ns while VDD rippled by
about 1 mV, and its crossing of half the supply read as a rise, a fall and
a rise, so the fall counted as an unexplained change. Clock edges are now
read with hysteresis, a rise at 60% of the supply after the clock was
below 40% and a fall the reverse, and a test holds a wobbling edge to one
transition. Runs: the overrun run of the first ``make signoff`` of this
cut; ``make test``.

3.19 Tighter settings on osc
----------------------------

osc at tt and ss_cold was rerun from the run folders of the second
sign-off (trtol 3, with KLU) at trtol 1 and at trtol 3 with reltol 1e-4,
with KLU as well. KLU against SPARSE moved the frequency at tt by
0.001 kHz (section 3.17). At tt the frequency read 99.610, 99.610 and
99.618 kHz, the duty cycle 49.78%,
49.79% and 49.79% and the supply current 1.501, 1.503 and 1.507 uA; at
ss_cold 79.868, 79.869 and 79.864 kHz and 49.86%, 49.87% and 49.87%. Each
moves by under a tenth of its margin (0.26 kHz at tt for
typical_frequency, 0.18 points for the duty cycle, 0.15 uA for the supply
current). Runs: copies of the osc run folders of the second ``make
signoff`` with the option line changed.

3.20 Sign-off at trtol 3
-----------------------

The sign-off run of commit 04b57bf (SPARSE, trtol 3, ``make check`` on a
fresh clone) gave, at ff_hot and 105 C, 13 V across R from 228 us on in the
supply run, with ARM held from then and no clock, and a negative voltage
across the string in the drift deck's 105 C run: the false state of the
res_xhigh_po model (section 1.3), reached in the transient. At ff_hot and
27 C it gave two latch changes in the supply run (deviation 3.117%) and two
in the trim search, and two in mismatch sample 11 of osc at tt. The run
before it, at trtol 2 with the hold timer's fast reset, ran every ff_hot
bench without a false resistor state and had one latch change, at ff_hot.
No truncation setting is chosen yet. Run: ``.ci/run`` on a fresh clone of
04b57bf.

3.21 Latch changes after the window change
------------------------------------------

The window change of section 2.14 adds no current while ARM is low, but
it changes the netlist, and with it the solver's steps. Each bench was run
once at every corner with ``signoff sim`` on commit 2f95b9a (trtol 3), and
four runs had latch changes in new places, each in a 4.62 ns step just
after the snap of a transfer one-shot, with CMPA, CMPB and ARM low, as in
section 3.13. The supply run at tt and 27 C had two at 1.98 V (523.89 us
and 552.64 us), which gave a deviation of 2.962%. The supply_step run at
tt had two in the supply ramp (396.63 us and 521.70 us), after which the
post found the frequency still outside its band at the down step and gave
no figure. The trim search at ff_hot had two in its run at code 55, whose
100.58 kHz led it to code 56 (-0.84%). Mismatch sample 14 of osc at tt had
one at 217.38 us, where sample 11 had had two before. The same supply and
supply_step runs at trtol 1 had no change and gave 0.1065% and 0.972 with
10.75 us.

In the startup run at ff_hot, INIT fell in one 4.63 ns step at 14.06 us
and the INIT_SEEN latch fell with it 1.75 ns later, although INIT_SEEN
holds itself until ARM_N rises. The hold then passed to the window while
the EA was still swinging, and ARM fell at 41.3 us, so the first edge came
at 45.39 us against 24.32 us before (limit 50 us). The count of latch
changes does not see it, because ARM explains the held phase.

The same runs lost none of the figures that had failed before: supply at
ff_hot now reads 0.007% to 0.127% at the three temperatures with no false
resistor state, and the drift runs 6.94%, 7.97% and 6.23% at tt, ss_cold
and ff_hot with no change. These figures rest on the same solver setting,
no tighter run of them was made, and the truncation setting stays open.

4. Model
========

4.1 Model frequency off the transistors by 5%
---------------------------------------------

The first model run at tt gave 105.24 kHz against 99.987 kHz for the
transistors (model_agreement, limit ±2%). Its integrator deck released ARM
at 30 us, while the EA follower was still swinging between 0 V and 1.1 V,
so the threshold ran off to 0.88 V and the sampled integrator's balance
point and step (0.096 against 0.273 from the netlist's capacitors) were
read from a loop that had not settled. ARM now releases at 100 us. VTH had
settled at VREF by 40 us at tt and by 65 us at ss_cold.

Three further attempts were made at reading the per-cycle change of VTH.
Taken from the sample to 4.5 us later and corrected for the drift read
early in the ramp, the model was 2.1% low at tt and 2.4% low at ss_cold,
because the ramp couples into SUM through 1.9 fF of wiring between CS_A
and SUM and the correction took that coupling for drift. Taken over a whole
10 us cycle, the coupling drops out (the reset undoes it), and the model
was within 1.0% at tt and 0.2% at ff_hot but 4.5% high at ss_cold, where
the EA had not finished settling from a 0.57 V sample 9.8 us after the
ramp began. With 20 us cycles the step reads 0.258 to 0.260 at the three
corners (0.272 to 0.274 from the netlist with the EA gain), the balance
lies within 2 mV of VREF, and the model agrees within 0.50% (tt +0.50%,
ss_cold +0.43%, ff_hot -0.02%). The largest single term is the pedestal of
-11 mV to -15 mV on the held peak, mostly the coupling of the ramp node
into CS (2.3 fF) as RST pulls the ramp to 0 V; without it the model would
be some 2.6% fast. Runs: ``signoff sim signoff/luatic.toml model`` at each
corner, its block decks rerun by hand in the same run folders.

4.2 Block runs of the V-I converter on a false operating point
--------------------------------------------------------------

Since the converter's gate pre-charge and reference detector, the model's
block run of the V-I converter (an operating point with the copies held at
0.25 V) lands on a false state: 0.20 V across R in the 1.62 V case at tt
and -0.97 V in the corner case at ss_cold, so model_agreement has no figure
there. At ff_hot the model agrees within +0.19%. The block deck has not
been given a start from a settling transient as the loop benches were
(section 3.14). Run: the sign-off run of 3.20.
