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
VTH up to about 1.05 V before it settles, so the frequency is still 0.5%
from final 150 us after the supply ramp. The error amplifier is stable as a
follower (63.7 degrees at ff_hot in ``ea_loop``), but its first stage starts
cold: the gates of its NMOS load mirror (about 1 pF) charge from the 44 nA
tail in about 10 us after the bias is up, and ARM holds for only about 5 us
after INIT falls. The rows still passed (startup_settling 125 us at tt in that cut). The
hold is now 15 us at tt (see 2.3), longer than the cold start; whether VTH
now leaves ARM at VREF after power-up was not checked. A hold that ends on
VTH reaching VREF instead of on a timer would remove the case at every
corner and is not built yet. Run: a scratch copy of ``osc`` at tt saving ARM, VTH,
SUM and the first-stage nodes of the amplifier over the first 20 us.

2.2 INIT does not assert on a slow supply ramp at ff_hot
--------------------------------------------------------

luatic_vi judges the bias ready against VREF/R, and VREF ramps with VDD, so
on a 100 us ramp at ff_hot the current is always near its target and INIT
never goes high. ARM is then held only by the overrun detectors until the
bias is up. The startup bench ramps the supply in 10 us and is not affected.
This stays open in ``signoff/pending`` (key slow_ramp_init). Run:
``signoff sim vi_start`` at ff_hot.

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

The row stays open at tt in ``signoff/pending``. A hold that ends on VTH
settling at VREF, or an amplifier that settles as a follower within the
hold, is the next step.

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

The frequency follows 1/R, and nothing in the circuit compensates the
resistor's body coefficient (about -2.5e-3/K from the model card, which
ngspice drops). With the card's coefficients applied to the simulated
frequency the drift is 21.6% at tt, 23.4% at ss_cold and 19.3% at ff_hot
(limit 12%), against 0.17%, 0.20% and 0.37% as simulated. No attempt at the
limit has been made yet; resistor temperature compensation is the first
mode the plan puts beyond this cut. The row stays open in
``signoff/pending``. Run: the sign-off run of CI, bench drift.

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

The solver is the likely cause, but a circuit cause is not ruled out.
startup now runs with the 2 ns limit. The other transient benches keep a
20 ns step, which the 30-minute sign-off can afford, and osc prints the
number of short phases in its window (row osc_short_phases), which reads 1
at ss_cold. Both stay open in ``signoff/pending`` (key short_phase_ss_cold
and row osc_short_phases).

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
