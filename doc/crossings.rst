.. ----------------------------------------------------------------------------
.. crossings.rst  crossing runs outside CI
.. ----------------------------------------------------------------------------

=========================
Luatic crossing runs
=========================

1. Corners
==========

The locked corners move process, supply, temperature and passives
together. The crossing corners below split them where the specification's
ranges allow. They are defined in ``bench/crossings.toml`` and run by
``make crossings``, which is not part of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistor and capacitor
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - fast_hot_low
     - ff
     - 1.62 V
     - 105 C
     - low
   * - slow_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_rc_high
     - ff
     - 1.98 V
     - 105 C
     - high

2. Results
==========

Each block's shortest bench ran once at each crossing corner: osc for the
latch and the whole loop, vi_loop and vi_start for luatic_vi, and ea_loop
for the amplifier in luatic_core. The trim search ran where passives cross
transistors, and osc ran at code 0 at ff_hot, the shortest half period.
Every figure is from the extracted core with luatic_vi and luatic_latch as
schematics, on the circuits of the sign-off run named in the README. The
osc and trim figures come from ``signoff sim bench/crossings.toml osc`` and
``trim`` at those corners, and the code-0 figure from ``signoff sim
signoff/luatic.toml osc --corner ff_hot --at code=0``, rerun after the last
change to the latch. vi_loop, vi_start and ea_loop, which hold no latch,
come from the ``make crossings`` run made just before that change.

.. list-table::
   :header-rows: 1

   * - Corner
     - osc
     - Transfer pulse over half period
     - ea_loop margin
     - vi_loop margin
     - vi_start settling
   * - slow_cold
     - 102.86 kHz, duty 50.15%, no unexplained change
     - 0.195
     - no operating point (see below); 68.5 deg by hand
     - 71.7 deg
     - 15.8 us
   * - fast_hot_low
     - 127.29 kHz, duty 50.18%, no unexplained change
     - 0.138
     - 65.5 deg
     - 70.8 deg
     - 36.5 us
   * - slow_rc_low
     - 136.59 kHz, duty 50.24%, no unexplained change
     - 0.193
     - 68.2 deg
     - 70.0 deg
     - 17.2 us
   * - fast_rc_high
     - 74.92 kHz, duty 50.40%, no unexplained change
     - 0.171
     - resistor model overflow in the operating point
     - 73.1 deg
     - 31.4 us

The trim search found code 60 at slow_rc_low (-0.01%) and code 1 at
fast_rc_high (+0.59%), inside the range at both crossings but within four
codes of its ends. At ff_hot and code 0 the oscillator ran at 170.03 kHz
with a duty cycle of 50.53%, no unexplained latch change, and a transfer
pulse of 0.50 us, 0.171 of the half period, against the plan's third.

3. Misses
=========

The runs found two cases, listed in ``signoff/pending``:

- ea_loop found no valid operating point at slow_cold (a loop gain of 1e-5
  in the hold case) and met a resistor-model overflow at fast_rc_high, so
  its post script refused both runs. The start that the bench gives Newton
  (the bias line at VDD - 0.75 V) is the cause at slow_cold: the same deck
  with the line started at 0.70 V converged in every case and gave 68.5 deg
  and a summing node 0.03 mV from VREF. This is a fault of the bench, not
  of the amplifier, which core_loop covers on its own bias.
- vi_start settles in 36.5 us at fast_hot_low, within the 40 us of
  bias_startup but with less margin than at the locked corners (17 us to
  25 us).

An earlier run, with the reset of the transfer one-shots slowed by mistake
(design failures, section 2.7), gave transfer pulses of 0.456 and 0.471 of
the half period at slow_cold and slow_rc_low. The runs above were made
after that change was taken back.
