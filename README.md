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

RESULTS_TABLE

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
by a wide margin until the resistor's temperature coefficient is compensated.

## 5. Verification

Each bench runs at the corners of `signoff/luatic.limits.toml` (tt at 1.8 V
and 27 C; ss, 1.62 V, -40 C with res and cap high; ff, 1.98 V, 105 C with res
and cap low). The CPU time of one run of each bench at tt is listed below
beside the budget of the plan.

BENCH_TABLE
