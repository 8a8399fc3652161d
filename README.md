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

Every figure below comes from one run of `.ci/run` (`make check`) on a
fresh clone of commit d146fd1 (SPARSE, trtol 3), with luatic_core as its
extracted layout and luatic_vi and luatic_latch as schematics. The Luatic
datasheet, section 4, gives each row at every corner with its margin and
its source.

The table below gives the worst figure of each row and where it falls.

| Row | Limit | Worst figure | At | Source | Status |
|-----|-------|--------------|----|--------|--------|
| typical_frequency | 97 to 103 kHz | 99.591 kHz | tt | extracted core | met |
| corner_frequency | 70 to 140 kHz | 79.881 kHz | ss_cold | extracted core | met |
| trimmed_frequency | ±1% | -0.836% (code 56) | ff_hot, 27 C, 1.8 V | extracted core | met |
| supply_sensitivity | 1% | 2.962% | tt, 27 C | extracted core | **open** |
| temperature_drift | 12% | 7.97% | ss_cold | extracted core, combined card's -2.47e-3/K applied, which overstates the drift if the per-device card's -1.47e-3/K holds (datasheet, section 6) | met |
| mismatch_sigma | 0.01 | 0.0054 | tt, 30 samples | extracted core | met |
| supply_current | 3 uA | 1.499 uA | tt | extracted core | met |
| duty_cycle (stretch) | 48% to 52% | 49.70% | ff_hot | extracted core | met |
| ea_phase_margin | 60 deg | 62.04 deg; no figure | ff_hot; ss_cold | extracted core | **open** |
| vi_phase_margin | 60 deg | 69.68 deg | ff_hot | schematic | met |
| startup_first_edge | 50 us | 45.39 us | ff_hot | extracted core | met |
| startup_settling | 1000 us | 120.7 us | ss_cold | extracted core | met |
| bias_startup | 40 us | 27.85 us | ff_hot | schematic | met |
| model_agreement | ±2% | +0.17%; no figure | ff_hot; tt, ss_cold | model against extracted core | **open** |
| logic_reads | 5 or more | 6 | | model and RTL | met |
| logic_count_misses | 0 | 0 | | model and RTL | met |
| logic_reset_unknowns | 0 | 0 | | RTL | met |
| flow_violations | 0 | 0 | | routed test logic | met |
| flow_setup_slack | 0 ns or more | 48.86 ns | slow and fast | routed test logic | met |
| flow_hold_slack | 0 ns or more | 0.289 ns | slow and fast | routed test logic | met |
| core_ea_phase_margin (core) | 60 deg | 62.02 deg | ff_hot | extracted core alone | met |
| overrun_recovery (own) | 1% | 0.172% | ss_cold | extracted core | met |
| window rows (own) | 25 mV, 8 mV sigma | 36.1 mV, 5.30 mV | ss_cold, 30 samples | extracted core | met |
| supply_step rows (own) | phase 0.6, 50 us | 0.963, 14.2 us; no figure | ss_cold; tt | extracted core | **open** |
| brownout rows (own) | phase 0.6, 1000 us | 0.764, 87.3 us | ss_cold | extracted core | met |
| unexplained latch changes (own) | 0 | 2 | tt supply and supply_step, ff_hot trim, tt sample 14 | extracted core | **open** |

The run ended in SIGNOFF OPEN: every row that failed stands in
`signoff/pending` with its reason. The core's configuration ended in
SIGNOFF PASS. The latch changes are the solver's. They moved the supply
figure at tt, the supply-step figures at tt, the trim search at ff_hot and
the first edge at ff_hot, which read 24.3 us in the run of commit 04b57bf.
The same supply and supply-step runs at trtol 1 have no change (Luatic
design failures, sections 3.13 and 3.21). Each design failure with its
cause, fix and run is kept in Luatic design failures.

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

| Bench       | Runs | Wall time of one run (least, median, most) | Note |
|-------------|------|--------------------------------------------|------|
| osc         | 33   | 229 s, 367 s, 480 s                         | 0.3 ms, three corners and 30 samples at tt |
| supply      | 9    | 490 s, 648 s, 1328 s                        | 0.6 ms, three temperatures at each corner |
| drift       | 3    | 866 s, 897 s, 1472 s                        | three 0.3 ms runs in one deck |
| supply_step | 3    | 904 s, 927 s, 1181 s                        | 0.79 ms, supply ramp and two steps |
| brownout    | 3    | 739 s, 924 s, 1009 s                        | 0.8 ms, late reference, dip, RST_N pulse |
| slow_ramp   | 3    | 801 s, 1034 s, 1178 s                       | 1.25 ms, 1 ms ramp of VDD and VREF |
| startup     | 3    | 770 s, 798 s, 1008 s                        | 0.7 ms |
| trim        | 3    | 272 s, 475 s, 1099 s                        | one to three 0.3 ms runs |
| model       | 3    | 2 s, 5 s, 525 s                             | block runs, the model and one 0.3 ms run (two stopped early) |
| overrun     | 3    | 383 s, 470 s, 559 s                         | 0.4 ms |
| window      | 93   | 9 s, 18 s, 32 s                             | 0.37 ms of core and latch under RST_N, 30 samples at each corner |
| flow        | 1    | 112 s                                       | stock OpenROAD flow, OpenSTA at two corners |
| logic       | 1    | 75 s                                        | Icarus, reads, reset hold and reset test |
| vi_start    | 3    | 5 s, 7 s, 59 s                              | fast and slow supply ramps |
| ea_loop     | 3    | 9 s, 17 s, 34 s                             | settling transient, then AC, four cases |
| vi_loop     | 3    | 1 s, 2 s, 5 s                               | AC |

The luatic configuration took 5063 s of wall time and the core's 14 s, run
side by side, as `build/signoff-run-*.log` records; the runs alone add up
to about 38,900 s of wall time. The same runs took about twice as long as
in the run of commit 04b57bf (2559 s, about 17,000 s), and the window
bench adds 1,679 s of them. This is over the 30 minutes that the sign-off
may take, which `signoff/pending` lists. The configuration uses trtol 3
(`[spice]` options), because ngspice's default of 7 accepts a step across
which the phase latch has jumped state, and trtol 1 and reltol 1e-4 moved
the osc figures by under a tenth of their margins (Luatic design failures,
section 3.19).

Each planted fault is a patch that signoff applies to a copy of the project,
and each must fail its row. In the run of section 2 every one was caught:
vi_comp_cap by vi_phase_margin (42.13 deg at ff_hot), ramp_copy_length by
vi_start_copy_match (-25.0%), logic_count_wrap by logic_count_misses, and
layout_cd_via by the core's LVS.

| Fault | Slip | Caught by |
|-------|------|-----------|
| `vi_comp_cap` | the V-I amplifier's compensation drawn at a tenth of its width | vi_phase_margin |
| `ramp_copy_length` | ramp copy A drawn at L = 15 um for 20 um, a third more current | vi_start_copy_match |
| `layout_cd_via` | a missing via on the EA's CD capacitor in the core's layout script | LVS of the core |
| `logic_count_wrap` | the count's saturation check dropped, so a long window wraps | logic_count_misses |

