# Luatic

Luatic is a 100 kHz always-on RC relaxation oscillator hard macro in SKY130
with 1.8 V devices, specified from 1.62 V to 1.98 V and from -40 C to 105 C.
It clocks the sleep timer, the watchdog and the DC-DC burst-mode controller
of a power-management chip. A V-I converter forces the 0.5 V reference VREF
across a trimmed resistor R, and mirrored copies of that current ramp two
1 pF MIM capacitors in turn. R is res_xhigh_po in series with res_high_po
of about the same resistance in every part of its trim string, so the
positive coefficient of res_high_po takes out about half of the negative
one of res_xhigh_po (section 4). A PMOS-input comparator on each ramp fires
at the threshold VTH and toggles an SR latch. A switched-capacitor
integrator around a two-stage error amplifier with indirect compensation
compares each sampled ramp peak with VREF and moves VTH until the two agree,
so comparator delay and offset drop out and the period is 2·R·C. A 6-bit
static bus trims R from 0.75·R0 to 1.38·R0.

The circuits are hand-written SPICE on the kit's transistors, resistors and
capacitors, sized from gm/ID and delay tables that `sizing/sweep.py` builds
from ngspice sweeps. The core (comparators, amplifier, capacitors and
switches) is drawn by `layout/luatic_core.py` and every bench simulates its
extracted netlist.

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
          |  EA + CINT (SC integrator) --> VTHO    VTH --> CMP   |
          +-------+----------------+------------------------+----+
             CMPA |            CMPB|   ^ RST/SMP/XFR, ARM   | OVR
          +-------v----------------v---+--------------------v----+
          | luatic_latch  NOR SR latch, non-overlap, transfer     |
          |               one-shot, ARM hold with VTH window, CLK |---> CLK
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
| `layout/luatic_core.py`  | gdstk script that draws luatic_core                             |

The amplifier output VTHO and the threshold VTH are separate ports of the
core, joined in the top level, so that the loop benches can break the loop
there. The test-mode logic (TEST, GATE, RST_N, SOUT) and the real-number
model are not built yet. They stand in `signoff/pending`.

## 2. Results

Every figure below was made by one run of `make signoff` (both
configurations) on commit 8023d26, with luatic_core as its extracted
layout and luatic_vi and luatic_latch as schematics (hand-written SPICE on
the kit's devices, with estimated wire loads). Where a row runs at several
corners the worst figure is given, with the others beside it. No figure
comes from a model. The CI run of the same circuits gives the verdict.

| Row | Limit | Figure (worst) | At | Others | Status |
|-----|-------|----------------|----|--------|--------|
| typical_frequency | 97 to 103 kHz | 99.987 kHz | tt | | met |
| corner_frequency | 70 to 140 kHz | 79.991 kHz | ss_cold | 127.67 kHz ff_hot | met |
| trimmed_frequency | ±1% | -0.277% (code 56) | ff_hot, 27 C, 1.8 V | -0.013% tt (code 25), -0.006% ss_cold (code 4) | met |
| supply_sensitivity | 1% | 0.257% | ss_cold, -40 C | 0.12% to 0.24% at the other eight | met |
| temperature_drift | 12% | 8.12% | ss_cold | 7.12% tt, 6.32% ff_hot; card coefficient on the res_xhigh_po share, an estimate (section 4) | met |
| mismatch_sigma | 0.01 | 0.0067 | tt, 30 samples | 98.96 kHz to 102.69 kHz | met |
| supply_current | 3 uA | 0.970 uA | tt | | met |
| duty_cycle (stretch) | 48% to 52% | 50.53% | ff_hot | 50.11% tt, 50.09% ss_cold | met |
| ea_phase_margin | 60 deg | 66.81 deg | ff_hot | 67.91 tt, 68.73 ss_cold | met |
| vi_phase_margin | 60 deg | 69.19 deg | ff_hot | 71.29 tt, 73.26 ss_cold | met |
| startup_first_edge | 50 us | 28.71 us | tt | 28.06 ss_cold, 24.27 ff_hot | met |
| startup_settling | 1000 us | 175.7 us | ss_cold | 118.7 tt, 98.8 ff_hot | met |
| bias_startup | 40 us | 24.78 us | tt | 17.23 ss_cold, 22.08 ff_hot | met |
| model_agreement | ±2% | none | | the model is not built | pending |
| logic_reads, logic_count_misses, logic_reset_unknowns | | none | | the test logic is not built | pending |
| flow_violations, flow_setup_slack, flow_hold_slack | | none | | the test logic is not built | pending |

The drawn core has a configuration of its own, `signoff/core.toml`, whose
row judges luatic_core alone on its extracted netlist, with a bench bias in
place of luatic_vi. It ended in SIGNOFF PASS in the same run: DRC clean in
Magic and in the kit's KLayout deck, LVS matched, and the planted layout
fault caught by LVS.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|-----|-------|----|---------|--------|--------|
| core_ea_phase_margin | 60 deg | 68.0 deg | 68.8 deg | 66.8 deg | met, extracted |
| core_loop_summing_node | ±10 mV | -0.05 mV | -0.02 mV | -0.09 mV | met, extracted |

Rows of the project's own in `signoff/luatic.toml`, from the same run:

| Row | Limit | Figure (worst) | At | Status |
|-----|-------|----------------|----|--------|
| *_resistor_voltage (nine benches) | 0.4 V to 0.6 V | 0.4995 V to 0.4999 V | all | met |
| *_unexplained_changes (osc, supply, trim, drift, startup, slow_ramp, overrun) | 0 | 0 | all nominal runs | met; 2 of the 30 mismatch samples of osc had 1 and 3, which no row judges (listed in `signoff/pending`) |
| osc_short_phases | 0 | 0 | all | met |
| ea_loop_summing_node | ±10 mV | -0.091 mV | ff_hot | met |
| slow_ramp_settling | 1000 us | 31.8 us from the end of a 1 ms ramp | tt | met (31.4 ss_cold, 17.8 ff_hot) |
| overrun_forcing_a/b, overrun_caught_a/b | 1 V | 1.62 V and above | ss_cold | met |
| overrun_recovery | 1% | 4.21% | ss_cold | **unmet**, pending (1.72% tt, 0.55% ff_hot) |

The luatic run failed on overrun_recovery, on the rows of the parts not
built yet, and on two rows of `signoff/pending` that it showed met
(temperature_drift and osc_short_phases), which were then taken off the
list. The list now holds overrun_recovery, the rows and parts not built
yet, and two misses with no row: short phases left in 2 of the 30
mismatch samples and in a supply run on the schematic core, and the EA loop
bench's operating point at two crossing corners. The
crossing runs are recorded in Luatic crossing runs, and each design failure
with its cause, fix and run in Luatic design failures.

## 3. Use

The two commands below set the project up and run it. The first runs the
oscillator at typical and prints its frequency, duty cycle and supply
current. The second builds the sizing tables, passes the tests and runs the
whole sign-off.

```
make osc
make check
```

Both build the project's own Python environment in `build/venv` first.
`make sim BENCH=supply CORNER=ss_cold` runs one bench at one corner, `make
test` runs the unit tests of the measurements alone, `make layout` draws
the core into `build/layout/luatic_core.gds`, and `make crossings` runs the
crossing corners, which CI does not. CI runs `.ci/run`, which installs what
the project uses and calls `make check`.

The project needs ngspice, Magic, netgen, KLayout, the SKY130 kit under
`PDK_ROOT` and `signoff`, the sign-off command of the project. Only a run that ends in SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has failed only on the rows and
parts listed in `signoff/pending`, which CI prints.

## 4. Temperature drift

ngspice simulates res_xhigh_po as a behavioural resistor and drops the body
temperature coefficient of the kit's model card (tc1 of -1.47e-3 - 5e-7·rs
per kelvin, tc2 of 2.7e-6 per kelvin squared, from 25 C), while res_high_po
keeps its +0.514e-3 per kelvin. R is therefore a composite, and the drift
bench measures in each run the share of the voltage across R that falls on
res_xhigh_po (0.48 to 0.52) and applies the card's coefficients to that
share alone. This estimate is the specification's row. The table gives it
beside the frequency as simulated and beside the estimate for R of
res_xhigh_po alone, from the run named in section 2.

| Corner | Estimate (row) | As simulated | res_xhigh_po alone |
|--------|----------------|--------------|--------------------|
| tt | 7.12% | 2.09% | 21.65% |
| ss_cold | 8.12% | 2.01% | 23.45% |
| ff_hot | 6.32% | 2.27% | 19.75% |

The composite departs from a res_xhigh_po resistor alone, since about half
of VREF falls across res_high_po. It is the resistor temperature
compensation that the specification places later, built now because no
uncompensated res_xhigh_po meets the 12% row.

## 5. Drawn core

`layout/luatic_core.py` draws luatic_core in 168 um by 199 um
(33,542 um², the sign-off's figure). The comparator input pairs and the
amplifier input pair are cross-quads, and CA and CB are interdigitated in a
2 by 4 array of 0.25 pF units inside a ring of dummy units. The extraction
puts about 56 fF of wiring on each ramp, so R0 was set for the extracted
core (4.08 MOhm). `make layout-plot` renders the picture below with the
kit's layer colours.

![luatic_core](doc/plots/luatic_core.png)

## 6. Verification

Each bench runs at the corners of `signoff/luatic.limits.toml` (tt at 1.8 V
and 27 C; ss, 1.62 V, -40 C with res and cap high; ff, 1.98 V, 105 C with res
and cap low). Every transient bench starts from VDD at 0 V with a 20 ns step
limit under Gear's method, and counts the latch changes that no comparator
edge or ARM explains over its whole run. The table below gives the wall
time of each run in the sign-off run of section 2, from its run folders,
with eight runs sharing eight cores. It is therefore an upper bound of each
run's CPU time.

| Bench     | Runs | Wall time of one run (least, median, most) | Note |
|-----------|------|--------------------------------------------|------|
| startup   | 3    | 399 s, 463 s, 535 s                         | 1.5 ms transient |
| slow_ramp | 3    | 509 s, 520 s, 578 s                         | 2 ms transient, 1 ms ramp of VDD and VREF |
| osc       | 33   | 79 s, 86 s, 100 s                           | 0.3 ms, three corners and 30 samples at tt |
| trim      | 3    | 82 s, 194 s, 285 s                          | one to three 0.3 ms runs |
| supply    | 9    | 198 s, 221 s, 484 s                         | 0.7 ms, three temperatures at each corner |
| drift     | 3    | 246 s, 251 s, 396 s                         | three 0.3 ms runs in one deck |
| overrun   | 3    | 104 s, 119 s, 122 s                         | 0.4 ms, a bench of the project's own |
| ea_loop   | 3    | 1 s, 6 s, 6 s                               | AC, four cases |
| vi_loop   | 3    | 1 s, 2 s, 2 s                               | AC |
| vi_start  | 3    | 4 s, 4 s, 4 s                               | fast and slow supply ramps |

The luatic configuration took 1432 s of wall time and the core's 7 s, as
`build/signoff-run-*.log` records. `.ci/run` on a fresh clone of commit
efa305d with an empty HOME (the same circuits, benches and configurations)
ended in SIGNOFF PASS for the core in 6 s and SIGNOFF OPEN for luatic in
1508 s, with only the rows of `signoff/pending` failing, and exited 0. The runs start in the order of the
locked rows, so startup and slow_ramp begin about 13 minutes in and end the
run. The model, logic and flow benches of the plan do not exist yet.
