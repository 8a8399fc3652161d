# Luatic

Luatic is a 100 kHz always-on RC relaxation oscillator hard macro in SKY130
with 1.8 V devices, specified from 1.62 V to 1.98 V and from -40 C to 105 C.
It clocks the sleep timer, the watchdog and the DC-DC burst-mode controller
of a power-management chip. A V-I converter forces the 0.5 V reference VREF
across a trimmed res_xhigh_po resistor R, and mirrored copies of that current
ramp two 1 pF MIM capacitors in turn. A PMOS-input comparator on each ramp
fires at the threshold VTH and toggles an SR latch. A switched-capacitor
integrator around a two-stage error amplifier with indirect compensation
compares each sampled ramp peak with VREF and moves VTH until the two agree,
so comparator delay and offset drop out and the period is 2·R·C. A 6-bit
static bus trims R from 0.75·R0 to 1.38·R0.

The circuits are hand-written SPICE on the kit's transistors, resistors and
capacitors, sized from gm/ID and delay tables that `sizing/sweep.py` builds
from ngspice sweeps.

## 1. Block diagram

```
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
          |  EA + CINT (SC integrator) --> VTH --> comparators   |
          +-------+----------------+------------------------+----+
             CMPA |            CMPB|   ^ RST/SMP/XFR, ARM   | OVR
          +-------v----------------v---+--------------------v----+
          | luatic_latch  NOR SR latch, non-overlap, transfer     |
          |               one-shot, ARM hold, CLK driver          |---> CLK
          +-------------------------------------------------------+
```

| File                     | Contents                                                        |
|--------------------------|-----------------------------------------------------------------|
| `ip/luatic.spice`        | top level                                                       |
| `ip/luatic_vi.spice`     | V-I converter, trim string, bias mirror, start-up, INIT         |
| `ip/luatic_core.spice`   | timing and sampling capacitors, switches, overrun detectors     |
| `ip/luatic_cmp.spice`    | continuous-time ramp comparator                                 |
| `ip/luatic_ea.spice`     | two-stage error amplifier, common-gate indirect compensation    |
| `ip/luatic_latch.spice`  | phase latch, non-overlap, transfer one-shot, ARM hold, CLK      |

The test-mode logic (TEST, GATE, RST_N, SOUT), the drawn core and the
real-number model are not built yet. They stand in `signoff/pending`.

## 2. Results

Every figure below is from the schematic (hand-written SPICE on the kit's
devices, with estimated wire loads and no layout), made by the sign-off run
of `.ci/run` on commit 1b2d1fc. Where a row runs at several corners the
worst figure is given, with the others beside it. No figure comes from a
model or an extracted layout yet.

| Row | Limit | Figure (worst) | At | Others | Status |
|-----|-------|----------------|----|--------|--------|
| typical_frequency | 97 to 103 kHz | 99.993 kHz | tt | | met |
| corner_frequency | 70 to 140 kHz | 134.19 kHz | ff_hot | 78.933 kHz ss_cold (a run with one short phase, see below) | met |
| trimmed_frequency | ±1% | -0.2138% (code 2) | ss_cold, 27 C, 1.8 V | -0.0074% tt (code 25), 0.0419% ff_hot (code 59) | met |
| supply_sensitivity | 1% | 0.4412% | ff_hot, 27 C | 0.11% to 0.26% at the other eight | met |
| temperature_drift | 12% | 23.41% | ss_cold | 21.61% tt, 19.25% ff_hot; card coefficients applied, an estimate (section 4) | **unmet**, pending |
| mismatch_sigma | 0.01 | 0.0053 | tt, 30 samples | | met |
| supply_current | 3 uA | 0.8911 uA | tt | | met |
| duty_cycle (stretch) | 48% to 52% | 53.47% | ss_cold | 49.97% tt, 49.99% ff_hot | missed at ss_cold through one short phase; gates nothing |
| ea_phase_margin | 60 deg | 63.24 deg | ff_hot | 66.71 tt, 67.39 ss_cold | met |
| vi_phase_margin | 60 deg | 69.04 deg | ff_hot | 71.25 tt, 73.22 ss_cold; sub-blocks of luatic_vi | met |
| startup_first_edge | 50 us | 32.69 us | ss_cold | 28.84 tt, 25.27 ff_hot | met |
| startup_settling | 1000 us | 159.4 us | ss_cold | 113.8 tt, 64.38 ff_hot | met |
| bias_startup | 40 us | 23.8 us | tt | 18.53 ss_cold, 22.38 ff_hot | met |
| model_agreement | ±2% | none | | the model is not built | pending |
| logic_reads, logic_count_misses, logic_reset_unknowns | | none | | the test logic is not built | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | | none | | the test logic is not built | pending |

Rows of the project's own, from the same run:

| Row | Limit | Figure (worst) | At | Status |
|-----|-------|----------------|----|--------|
| *_resistor_voltage (eight benches) | 0.4 V to 0.6 V | 0.49954 V to 0.49993 V | all | met |
| ea_loop_summing_node | ±10 mV | -0.090 mV | ff_hot | met |
| overrun_forcing_a/b, overrun_caught_a/b | 1 V | 1.62 V and above | ss_cold | met |
| overrun_recovery | 1% | 1.65% | tt | **unmet**, pending (0.86% ss_cold, 0.019% ff_hot) |
| osc_short_phases | 0 | 1 | ss_cold | **unmet**, pending |

The run ended in SIGNOFF OPEN: every failed row is in `signoff/pending`,
which also lists the parts not built yet (the drawn core, the model, the
test logic, the datasheet, the crossing runs and three planted faults). The
planted fault vi_comp_cap is caught. Short clock phases, which the latch
takes within one solver step at a 20 ns step limit, set the ss_cold osc
figures above (section 5 and the design failures).

## 3. Use

The two commands below set the project up and run it. The first runs the
oscillator at typical and prints its frequency, duty cycle and supply
current. The second builds the sizing tables, passes the tests and runs the
whole sign-off.

```
make osc
make check
```

`make sim BENCH=supply CORNER=ss_cold` runs one bench at one corner, and
`make test` runs the unit tests of the measurements alone. CI runs
`.ci/run`, which installs what the project uses and calls `make check`.

The project needs ngspice, the SKY130 kit under `PDK_ROOT` and `signoff`,
the sign-off command of the project. Only a run that ends in SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has failed only on the rows and
parts listed in `signoff/pending`, which CI prints.

## 4. Temperature drift

ngspice simulates res_xhigh_po as a behavioural resistor and drops the body
temperature coefficient of the kit's model card (tc1 of -1.47e-3 - 5e-7·rs
per kelvin, tc2 of 2.7e-6 per kelvin squared, from 25 C). The simulated
frequency therefore hardly moves with temperature. The drift bench prints
that figure as `deviation_sim_pct` and reports `deviation_pct` with the
card's coefficients applied to the simulated frequency, which is an estimate.
The specification's row is judged on the estimate, which misses the 12% limit
by a wide margin until the resistor's temperature coefficient is compensated:
21.6% at tt, 23.4% at ss_cold and 19.3% at ff_hot, against 0.17%, 0.20% and
0.37% as simulated (the CI run named in section 2). The row stays open in
`signoff/pending`.

## 5. Verification

Each bench runs at the corners of `signoff/luatic.limits.toml` (tt at 1.8 V
and 27 C; ss, 1.62 V, -40 C with res and cap high; ff, 1.98 V, 105 C with res
and cap low). The CPU time of one run of each bench at tt is listed below
beside the budget of the plan.

| Bench    | Runs at each sign-off | CPU of one run at tt | Plan budget | Note |
|----------|-----------------------|----------------------|-------------|------|
| osc      | 3 corners, 30 samples | 61 s                 | 45 s        | 0.3 ms transient, Gear, 20 ns step |
| trim     | 3                     | 59 s                 | 140 s       | one simulation at tt, where the reset code is already the nearest |
| supply   | 9                     | 129 s                | 100 s       | 0.7 ms transient |
| drift    | 3                     | 149 s                | 140 s       | three 0.3 ms transients in one deck |
| startup  | 3                     | 1597 s          | 220 s       | 1.5 ms transient with a 2 ns step limit; 222 s at a 20 ns step |
| overrun  | 3                     | 79 s                 | none        | a bench of the project's own, 0.4 ms |
| ea_loop  | 3                     | 5.0 s                | 5 s         | AC, transfer and hold |
| vi_loop  | 3                     | 1.4 s                | 5 s         | AC |
| vi_start | 3                     | 3.5 s                | 20 s        | fast and slow supply ramps |

Each CPU figure is the user time of `signoff sim signoff/luatic.toml BENCH
--corner tt --samples 0` with the post script, on the circuits and decks of commit 1b2d1fc, with
nine such runs sharing eight cores (supply's figure is a third of its three
runs at tt; startup's was made beside the CI run). The model, logic and flow benches of the plan do not exist yet.
The sign-off run of CI took 2328 s (39 minutes, over the 30 minutes CI aims at; startup's three runs take 21 to 27 CPU minutes each) of wall time on eight cores, as its
log records.

All transient benches integrate with Gear's method: the trapezoidal rule
rang across the phase latch and cut clock phases short (design failures,
section 3.6). Short phases still come, rarely, at a 20 ns step (section
3.8); osc counts them in its window, and startup runs with a 2 ns limit.
