.. ----------------------------------------------------------------------------
.. failures.rst  design failures, their causes and fixes
.. ----------------------------------------------------------------------------

==========================
Luatic design failures
==========================

Each failure met in design is kept here with its cause, its fix and the run
that showed it. Runs named ``signoff sim BENCH`` were made with
``signoff sim signoff/luatic.toml BENCH --corner CORNER`` on the schematic.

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
after INIT falls. The rows still pass (startup_settling 125 us at tt), and
an overrun, which finds the amplifier biased, recovers within the hold. Not
fixed in this cut; a hold that ends on VTH reaching VREF instead of on a
timer would remove it. Run: a scratch copy of ``osc`` at tt saving ARM, VTH,
SUM and the first-stage nodes of the amplifier over the first 20 us.

2.2 INIT does not assert on a slow supply ramp at ff_hot
--------------------------------------------------------

luatic_vi judges the bias ready against VREF/R, and VREF ramps with VDD, so
on a 100 us ramp at ff_hot the current is always near its target and INIT
never goes high. ARM is then held only by the overrun detectors until the
bias is up. The startup bench ramps the supply in 10 us and is not affected.
This stays open in ``signoff/pending`` (key slow_ramp_init). Run:
``signoff sim vi_start`` at ff_hot.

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
