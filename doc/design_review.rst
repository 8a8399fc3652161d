.. ----------------------------------------------------------------------------
.. design_review.rst  review findings, their fixes and coverage
.. ----------------------------------------------------------------------------

=========================
Luatic design review
=========================

1. Plan review
==============

The plan was reviewed by reading, before design work, against the
specification and the kit's model cards. The figures in the failing cases
are hand calculations from the plan and the model cards, not simulation
results; the runs that now cover them are named in the last column and made
on the schematic. Each finding below is kept with its
failing case, its severity, the fix taken into the design, and the bench, row
or test that now covers it. Bench names are those of ``signoff/luatic.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The plain pfet_01v8 threshold (-1.06 V, -1.16 V at -40 C) leaves no
       room at 1.62 V for the mirror diode above the follower or for a tail
       above a 0.5 V input pair, so I falls and follows VDD.
     - high
     - Every analog PMOS is a pfet_01v8_lvt, sized for its larger mismatch.
     - Rows supply_sensitivity (at -40 C on every corner) and
       vi_phase_margin at ss_cold; the ss_cold corner of every bench.
   * - R2
     - The summing node has no DC path. At power-up the open EA rails VTH,
       no comparator fires and the oscillator stays dead; ea_loop would read
       its margin at that railed point.
     - high
     - ARM (INIT, or an overrun) shorts CINT and holds the latch; every
       transient bench starts from VDD at 0 V; ea_loop closes a DC path with a
       corner below 1 Hz.
     - Rows startup_first_edge and startup_settling; row
       ea_loop_summing_node (within 10 mV of VREF); bench overrun (VTH forced
       high, rows overrun_recovery and overrun_forcing_a/b).
   * - R3
     - A plain-PMOS mirror sized for a 0.2% share puts about 32 pF on IBIAS,
       which slews for 250 us at power-up.
     - high
     - lvt mirror near gm/ID 6 and 300 um2 per device; a start-up leg sinks
       at least 1 uA from IBIAS until the bias is up.
     - Row bias_startup (bench vi_start, fast and slow supply ramps, current
       read at a ramp copy); row mismatch_sigma with 30 samples.
   * - R4
     - ngspice drops the body temperature coefficient of res_xhigh_po. With
       the card's coefficients the frequency moves by about +21% at 105 C,
       so the drift row passes only through the omission.
     - high (figure untrue)
     - The drift bench reports deviation_pct with the card's body
       coefficients applied to the simulated frequency, and the figure as
       simulated under deviation_sim_pct. The row stays open until the
       design meets it.
     - Row temperature_drift; tests ``test_drift_applies_the_card_coefficients``.
   * - R5
     - A first-edge measure can fire during the supply ramp when CLK powers
       up high and follows VDD.
     - medium
     - The first full-swing edge is the first CLK transition from 10% to
       90% of VDD (or back) that starts after VDD reaches 95% of its final
       value.
     - Row startup_first_edge; test
       ``test_first_edge_ignores_a_clock_that_follows_the_ramp``.
   * - R6
     - The supply-current budget left out C·V·f and the crossing current of
       inverters after slow nodes.
     - medium
     - Budget by branch; long-channel or current-starved stages after every
       slow node.
     - Row supply_current, from a transient over whole periods.
   * - R7
     - The sign-off run costs more CPU than the plan first said.
     - medium
     - Runs counted from the lock; transients of 0.3 ms.
     - CI log records the wall time of the sign-off run; CPU per bench in
       the README.
   * - R8
     - The shortest half period is 2.85 us (code 0, res and cap low), not
       3.6 us.
     - low
     - The transfer one-shot stays under a third of the half period.
     - Listed in the crossing runs (``signoff/pending``, key crossing_runs).
   * - R9
     - A GATE slower than about 170 Hz saturates the 20-bit count.
     - low
     - GATE from 200 Hz; the counter saturates at all ones.
     - Logic bench: a read at 200 Hz on the slowest code, and a read at
       66 Hz on the slowest code that must give all ones (rows logic_reads
       and logic_count_misses).

2. Second review
================

A second reading of the plan raised the cases below, found by reading and
not by simulation. The INIT rule of S1 was never built as the plan first
wrote it: the circuit had ARM closing both reset switches from its first cut,
and the overrun bench forces the case on that circuit at every corner. S2 was
checked with the drift bench at every corner. S3 was checked with the
logic bench around the model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After an overrun of ramp A, INIT holds the latch in the state that
       ramps CA while RST_A stays open, so CA stays above 1 V and INIT never
       releases. CLK is dead until the supply is cycled.
     - high
     - ARM closes both reset switches and shorts CINT, and is held for a
       current-starved delay (15 us at tt) after the overrun clears. The
       clock resumes at every corner; at tt VTH has not yet settled to
       VREF when ARM releases, and row overrun_recovery stays open there.
     - Bench overrun (VTH forced above 1 V during ramp A, then ramp B,
       until ARM is seen), rows overrun_forcing_a/b, overrun_caught_a/b and
       overrun_recovery.
   * - S2
     - The temperature drift row passes at about 1% while the frequency
       with the card's resistor coefficients moves by about 21%.
     - high (figure untrue)
     - drift.deviation_pct carries the card's coefficients; the row stays
       in ``signoff/pending`` with its figure.
     - Row temperature_drift.
   * - S3
     - Dropping TEST between trim readings can leave the count window open,
       so the next count is too large.
     - medium
     - TEST low must clear the window, both counters and the shift register
       asynchronously, with release synchronised in each domain; TRIM
       changes only while TEST is low.
     - Logic bench: TEST dropped and GATE stopped for 50 ms between reads,
       with a new code set while TEST is low, and a fresh count expected
       after TEST rises (rows logic_reads and logic_count_misses). The
       reset test releases RST_N in the middle of a shift (row
       logic_reset_unknowns).

3. Review of the revision after the first cut
=============================================

The first cut was read as a design review would read it: its netlists, the
waveforms of its ss_cold oscillation, its sign-off run and a set of stress
runs. The plan was then revised (composite resistor, latch rule, core bench
and port pair, budget) and read once more against the specification and the
first cut. The findings are below with the fix built and the test or run
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - A core-alone EA bench with a fixed gate voltage on IBIAS gives about
       half the bias at ss_cold and 1.5 times at ff_hot, so its margin would
       be read at a bias the macro never has.
     - high
     - core_loop feeds 0.5 V over the macro's own trim string at code 25,
       copied by a current source of 1 GOhm output resistance, into a
       diode-connected master unit (four pfet_01v8_lvt 3.5/20 in series)
       with 5 pF on the line, and keeps the DC path to SUM.
     - Row core_ea_phase_margin of the core's configuration at every
       corner; its own row core_loop_summing_node (10 mV).
   * - R11
     - The layout's device list missed nfet_01v8_lvt and the plain
       pfet_01v8 of the core.
     - medium
     - The layout script draws all four MOS types and the MIM, with LVTN
       over the lvt devices alone.
     - DRC (Magic and the kit's KLayout deck) and LVS of the drawn core.
   * - R12
     - The composite resistor departs from a res_xhigh_po resistor alone,
       since about half of VREF falls across res_high_po.
     - medium
     - Kept, because no res_xhigh_po alone meets the drift row. Every part
       of the trim string is split in the same ratio, so the coefficient
       does not move with the code.
     - Bench drift: deviation_pct (card coefficient on the measured
       res_xhigh_po share), deviation_sim_pct and deviation_uncomp_pct;
       rows temperature_drift and trimmed_frequency.
   * - R13
     - Short clock phases follow the solver's details, and a 10-period
       window sees a one-in-400-us event only a quarter of the time.
     - high
     - Found as far as runs can show it: the Newton solve of a step that
       crosses a high-gain edge settles the fast latch in either state, with
       every input of the latch at its rail (design failures, section 3.8).
       50 fF on each latch node and a slow reset of the ARM hold timer
       (section 2.7) are built. startup now runs at the 20 ns step of the
       other benches. Every nominal run of the sign-off is clean, but 2 of
       the 30 mismatch samples at tt and one supply run on the schematic
       core still show the case, so it stays open.
     - Every transient bench counts, over its whole run after the supply
       settles, the latch changes that no comparator edge or ARM explains:
       rows osc_, supply_, drift_, startup_, overrun_ and
       slow_ramp_unexplained_changes at every corner; tests
       ``test_unexplained_changes_*``.
   * - R14
     - The CPU budget left out the overrun bench and the planted faults'
       reruns.
     - low
     - Budget from measured times; the sign-off log gives the wall time of
       each configuration.
     - ``build/signoff-run-*.log`` of CI.
   * - R15
     - ARM ended on a 15 us timer before VTH had settled at VREF, so the
       frequency was 1.65% off after an overrun at tt.
     - medium
     - After an overrun ARM holds until VTH has stayed for 7.5 us (tt)
       inside a window of about ±60 mV around VREF, sensed by a pair that
       is powered only under ARM. A power-up ARM keeps the timer alone,
       because the cold amplifier would delay the first edge past 50 us.
     - Row overrun_recovery at every corner; rows startup_first_edge and
       startup_settling.
   * - R16
     - ea_loop rebuilt the core's capacitors and switches in the bench, so
       it would still read the schematic's loop once the core was drawn.
     - medium
     - luatic_core brings out VTHO (the EA output) and VTH (comparators and
       CINT), joined in the top level; ea_loop and core_loop instantiate
       luatic_core and break the loop between them.
     - Rows ea_phase_margin and core_ea_phase_margin.
   * - R17
     - ``make check`` needed pytest and matplotlib, which only CI
       installed.
     - low
     - make builds the project's own environment (build/venv) from
       requirements.txt before any target that runs Python or the
       sign-off, and puts it first on PATH.
     - .ci/run calls ``make check`` alone, on a fresh clone with an empty
       HOME.

4. Review of the signed-off core
================================

The drawn core and the model were read again with their waveforms and
short stress runs (supply steps and ramps, a brown-out, a late reference,
a trim change), and the plan was revised for the solver setting, supply
events, RST_N, the drawn macro and the spread mode. The findings are below
with the fix taken and the run that covers each. R24 to R27 and R29 to
R31 belong to the drawing of the whole macro, and R32 to the spread mode,
so they stay open until those parts are built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - Mismatch samples of osc at tt had phases cut short in one solver
       step at the end of a transfer pulse, with the latch's inputs at
       their rails.
     - high
     - trtol 3 in the [spice] options of every configuration. Without the
       50 fF on the latch nodes no setting tried (trtol 1 to 3, reltol
       1e-4, chgtol 1e-16, newtrunc, itl4) removed the changes, and with
       them one change still came in a full sign-off at trtol 2 and at
       trtol 3, so the 50 fF stays and the case is listed in
       ``signoff/pending``. The slow reset of the ARM hold timer stays for
       a race of its own (design failures, section 2.13).
     - Row osc_unexplained_changes_mismatch over the 30 samples; every
       transient bench's count; design failures, sections 3.13 and 3.19
       (figures at trtol 1 and reltol 1e-4).
   * - R19
     - The EA input pair's n-well on VDD coupled a supply step onto SUM
       and cut three half periods short.
     - high
     - The pair's bodies on TAIL, in n-wells of their own (one a row).
     - Bench supply_step at every corner: rows supply_step_phases,
       supply_step_settling and supply_step_unexplained_changes.
   * - R20
     - Half of the V-I compensation returned to VDD, so a supply step
       moved TOP by 26%.
     - medium
     - Both halves on VSS; GATE held at VDD/2 by a switched res_high_po
       divider while ARMED restores the start-up speed.
     - Row bias_startup at every corner; bench supply_step.
   * - R21
     - INIT chattered in a dip to 1.0 V and released with VREF absent.
     - high
     - RST_N reaches the latch and holds ARM; INIT is also high while VREF
       is absent. The bias sense node has no hysteresis yet (design
       failures, section 2.11).
     - Bench brownout at every corner: rows brownout_phases,
       brownout_settling, brownout_unexplained_changes,
       brownout_reset_arm; row logic_reset_hold for the model.
   * - R22
     - The comparator delay put VTH 64 mV below VREF, so overrun_recovery
       missed.
     - medium
     - Comparator tails of two mirror units and an lvt gain device, with
       the STAGE1 trunks kept apart.
     - Row overrun_recovery at every corner; row supply_current.
   * - R23
     - ea_loop found no operating point at two crossing corners.
     - low
     - The loop benches start Newton from a 250 us settling transient of
       the macro's own power-up.
     - ea_loop at the four crossing corners (design failures, section
       3.14); rows ea_phase_margin and core_ea_phase_margin. After the
       converter's changes ea_loop finds a railed operating point at
       ss_cold, which stays open (section 3.16).
   * - R24
     - No guard rings in the core, and tap strips reach metal only at
       their ends.
     - medium
     - Open: part of the drawn macro.
     - DRC and LVS of every drawn block, once drawn.
   * - R25
     - No fill-blocking shapes over the matched groups and capacitors.
     - medium
     - Open: part of the drawn macro.
     - The layout plots and DRC of the drawn macro, once drawn.
   * - R26
     - The ramp exits are balanced by padding.
     - low
     - Open: part of the drawn macro.
     - Extracted IA and IB capacitance; duty_cycle.
   * - R27
     - The core's ports are labels inside the block, without antenna
       diodes.
     - low
     - Open: part of the drawn macro.
     - The LEF check of the macro's configuration and the antenna bench,
       once built.
   * - R28
     - The sign-off's CPU time with a tighter truncation setting.
     - high
     - The configurations run side by side, the longest own benches' rows
       come first, startup and supply are shorter, and each log gives its
       wall time. The sign-off still takes about 45 minutes and is listed
       in ``signoff/pending``.
     - ``build/signoff-run-*.log`` of CI.
   * - R29
     - A LEF of the assembled macro would miss the test logic's pins.
     - high
     - Open: part of the drawn macro.
     - The macro's LEF check, once built.
   * - R30
     - The spread depth depends on the trim code.
     - medium
     - Open: part of the spread mode.
     - The spread bench, once built.
   * - R31
     - The trim search's probes name no net of a flat extraction.
     - medium
     - Open: part of the drawn macro.
     - macro_trimmed_frequency, once built.
   * - R32
     - The ramp copies follow a step of R through the IBIAS pole.
     - medium
     - Open: part of the spread mode.
     - The spread bench's period comparison, once built.

5. Review of the first-release cut
==================================

The ARM hold of the first-release cut was run again over mismatch samples.
The finding is below with its fix and the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Window edges spread 18 mV to 25 mV sigma, so some parts exclude the
       follower's VTH and hold ARM for good after RST_N or an overrun.
     - high
     - Each side compares its own current, with larger devices.
     - Bench window at every corner, 30 samples.

6. Kit hazards found in design
==============================

The sizing tables showed that short pfet_01v8_lvt devices leak heavily at
ff and 105 C (181 nA per um at L = 0.35 um, 0.44 nA per um at L = 4 um), and
a plain pfet_01v8 at L = 0.15 um leaks 4.7 nA per um there. Logic and switch
PMOS are therefore plain pfet_01v8 at L = 0.35 um or more, and lvt PMOS are
used only in bias and signal paths at long L. Run: ``make tables``, device sweeps on the kit's models
(``build/sizing/summary.txt``).
