# Luatic

Luatic is a 100 kHz always-on RC relaxation oscillator hard macro in SKY130
with 1.8 V devices, specified from 1.62 V to 1.98 V and from -40 C to 105 C.
It clocks the sleep timer, the watchdog and the DC-DC burst-mode controller
of a power-management chip. A V-I converter forces the 0.5 V reference VREF
across a trimmed resistor R, and mirrored copies of that current ramp two
1 pF MIM capacitors in turn. R is res_xhigh_po in series with res_high_po
of about the same resistance in every part of its trim string, so the
positive coefficient of res_high_po takes out about half of the negative
one of res_xhigh_po. A PMOS-input comparator on each ramp fires at the
threshold VTH and toggles an SR latch. A switched-capacitor integrator
around a two-stage error amplifier with indirect compensation compares each
sampled ramp peak with VREF and moves VTH until the two agree, so
comparator delay and offset drop out and the period is 2·R·C. A 6-bit
static bus trims R from 0.75·R0 to 1.38·R0, and a production test mode
counts the clock over 1000 periods of a tester's gate clock and shifts the
count out, so that a tester can choose the code.

The circuits are hand-written SPICE on the kit's transistors, resistors and
capacitors, sized from gm/ID and delay tables that `sizing/sweep.py` builds
from ngspice sweeps. The core (comparators, amplifier, capacitors and
switches) is drawn by `layout/luatic_core.py` and every bench simulates its
extracted netlist. The test logic is synthesisable SystemVerilog that the
stock OpenROAD flow places and routes, and a real-number SystemVerilog
model, fed by block runs of the netlists, stands for the macro in digital
simulation. The Luatic datasheet gives the pins, the figures at every
corner, the trim procedure and the curves.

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
  RST_N --> luatic_latch  NOR SR latch, non-overlap, transfer     |
          |               one-shot, ARM hold with VTH window, CLK |---> CLK
          +-------------------------------------------------------+
                                                         |
          CLK, TEST, GATE, RST_N --> luatic_test (SystemVerilog) --> SOUT
```

The sources are laid out as the table below shows.

| File                     | Contents                                                        |
|--------------------------|-----------------------------------------------------------------|
| `ip/luatic.spice`        | transistor top level, the analog part of the macro              |
| `ip/luatic_vi.spice`     | V-I converter, trim string, bias mirror, start-up, INIT         |
| `ip/luatic_core.spice`   | timing and sampling capacitors, switches, overrun detectors     |
| `ip/luatic_cmp.spice`    | continuous-time ramp comparator                                 |
| `ip/luatic_ea.spice`     | two-stage error amplifier, common-gate indirect compensation    |
| `ip/luatic_latch.spice`  | phase latch, non-overlap, transfer one-shot, ARM hold, CLK      |
| `layout/luatic_core.py`  | gdstk script that draws luatic_core                             |
| `rtl/luatic_test.sv`     | test logic: gate window, synchroniser, counter, shift register  |
| `model/luatic.sv`        | real-number model of the macro, with the test logic inside      |
| `flow/`                  | OpenROAD flow settings, constraints and runner of the test logic|
| `bench/`                 | ngspice decks, Icarus testbenches, configurations outside CI    |
| `luatic/`                | measurements, post scripts and command benches                  |

The amplifier output VTHO and the threshold VTH are separate ports of the
core, joined in the top level, so that the loop benches can break the loop
there. The test logic is a block of its own. The SystemVerilog model joins
it to the oscillator, and no transistor bench runs it.

## 2. Results

Every figure below comes from one run of `make signoff` on commit 1389042,
with luatic_core as its extracted layout and luatic_vi and luatic_latch as
schematics. The Luatic datasheet, section 4, gives each row at every corner
with its margin, its source (model, schematic or extracted) and its run.

The table below gives the worst figure of each row and where it falls.

| Row | Limit | Worst figure | At | Source | Status |
|-----|-------|--------------|----|--------|--------|
| typical_frequency | 97 to 103 kHz | 99.987 kHz | tt | extracted core | met |
| corner_frequency | 70 to 140 kHz | 79.991 kHz | ss_cold | extracted core | met |
| trimmed_frequency | ±1% | -0.277% (code 56) | ff_hot, 27 C, 1.8 V | extracted core | met |
| supply_sensitivity | 1% | 0.257% | ss_cold, -40 C | extracted core | met |
| temperature_drift | 12% | 8.12% | ss_cold | extracted core, card coefficient applied | met |
| mismatch_sigma | 0.01 | 0.0067 | tt, 30 samples | extracted core | met |
| supply_current | 3 uA | 0.970 uA | tt | extracted core | met |
| duty_cycle (stretch) | 48% to 52% | 50.53% | ff_hot | extracted core | met |
| ea_phase_margin | 60 deg | 66.81 deg | ff_hot | extracted core | met |
| vi_phase_margin | 60 deg | 69.19 deg | ff_hot | schematic | met |
| startup_first_edge | 50 us | 28.71 us | tt | extracted core | met |
| startup_settling | 1000 us | 175.7 us | ss_cold | extracted core | met |
| bias_startup | 40 us | 24.77 us | tt | schematic | met |
| model_agreement | ±2% | +0.51% | tt | model against extracted core | met |
| logic_reads | 5 or more | 6 | | model and RTL | met |
| logic_count_misses | 0 | 0 | | model and RTL | met |
| logic_reset_unknowns | 0 | 0 | | RTL | met |
| flow_violations | 0 | 0 | | routed test logic | met |
| flow_setup_slack | 0 ns or more | 48.86 ns | slow and fast | routed test logic | met |
| flow_hold_slack | 0 ns or more | 0.289 ns | slow and fast | routed test logic | met |
| core_ea_phase_margin (core) | 60 deg | 66.79 deg | ff_hot | extracted core alone | met |
| overrun_recovery (own) | 1% | 4.21% | ss_cold | extracted core | **not met** |

The run ended in SIGNOFF OPEN, failing only on overrun_recovery, a row of
the project's own, which stands in `signoff/pending` with the listed misses
that no row judges. The core's configuration ended in SIGNOFF PASS. The
crossing runs are recorded in Luatic crossing runs, and each design failure
with its cause, fix and run in Luatic design failures.

## 3. Use

The two commands below set the project up and run it. The first runs the
oscillator at typical and prints its frequency, duty cycle and supply
current. The second builds the sizing tables, draws the core, passes the
tests and runs the whole sign-off.

```
make osc
make check
```

Both build the project's own Python environment in `build/venv` first.
The other targets are these.

| Target | Does |
|--------|------|
| `make sim BENCH=supply CORNER=ss_cold` | one bench at one corner |
| `make test` | the unit tests of the scripts |
| `make layout`, `make layout-plot` | the core's GDS, and its picture |
| `make flow` | the test logic through the stock OpenROAD flow, in `build/flow` |
| `make datasheet-plots` | the datasheet's curves, from the run folders of the last `make signoff` |
| `make jitter` | the jitter estimate at the three corners (outside CI) |
| `make crossings` | the crossing corners (outside CI) |

CI runs `.ci/run`, which installs what the project uses and calls `make
check`. The project needs ngspice, Magic, netgen, KLayout, Icarus Verilog,
Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, the SKY130 kit
under `PDK_ROOT` and `signoff`, the sign-off command of the project. Only a
run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF
OPEN has failed only on the rows and parts listed in `signoff/pending`,
which CI prints.

## 4. Verification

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
| osc       | 33   | 79 s, 88 s, 103 s                           | 0.3 ms, three corners and 30 samples at tt |
| supply    | 9    | 193 s, 220 s, 494 s                         | 0.7 ms, three temperatures at each corner |
| startup   | 3    | 355 s, 395 s, 454 s                         | 1.2 ms |
| slow_ramp | 3    | 260 s, 354 s, 381 s                         | 1.25 ms, 1 ms ramp of VDD and VREF |
| drift     | 3    | 246 s, 259 s, 411 s                         | three 0.3 ms runs in one deck |
| trim      | 3    | 82 s, 187 s, 257 s                          | one to three 0.3 ms runs |
| model     | 3    | 168 s, 186 s, 187 s                         | block runs, the model and one 0.3 ms run of the macro |
| overrun   | 3    | 124 s, 127 s, 136 s                         | 0.4 ms, a bench of the project's own |
| flow      | 1    | 81 s                                        | stock OpenROAD flow on two cores, OpenSTA at two corners |
| logic     | 1    | 48 s                                        | Icarus, reads and reset test |
| vi_start  | 3    | 4 s, 4 s, 4 s                               | fast and slow supply ramps |
| ea_loop   | 3    | 1 s, 6 s, 6 s                               | AC, four cases |
| vi_loop   | 3    | 1 s, 2 s, 2 s                               | AC |

The luatic configuration took 1446 s of wall time, 1398 s for the rows
and 48 s for its three planted faults, and the core's took 6 s, as
`build/signoff-run-*.log` records. signoff starts the runs in the order of
the rows, so the long startup and slow_ramp runs begin after some 16
minutes and bound the wall time. `.ci/run` on a fresh clone of commit
9cf465a (the same circuits, benches and configurations) with an empty HOME
exited 0 after 1478 s: SIGNOFF PASS for the core in 6 s and SIGNOFF OPEN for
luatic in 1381 s, failing only on the rows of `signoff/pending`.

Each planted fault is a patch that signoff applies to a copy of the project,
and each must fail its row. All four were caught in the run of section 2.
On a patched copy, `signoff sim signoff/luatic.toml model --corner tt` and
`osc --corner tt` showed what `ramp_copy_length` does to the model and to the
macro: the model's ramp current A rose from 123.09 nA to 164.16 nA and its
frequency to 115.4 kHz, against 114.6 kHz on transistors, which misses
typical_frequency as well.

| Fault | Slip | Caught by |
|-------|------|-----------|
| `vi_comp_cap` | the V-I amplifier's compensation drawn at a tenth of its width | vi_phase_margin |
| `ramp_copy_length` | ramp copy A drawn at L = 15 um for 20 um, a third more current | vi_start_copy_match |
| `layout_cd_via` | a missing via on the EA's CD capacitor in the core's layout script | LVS of the core |
| `logic_count_wrap` | the count's saturation check dropped, so a long window wraps | logic_count_misses |

