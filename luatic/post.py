# ----------------------------------------------------------------------------
# post.py  bench figures from the records a deck wrote
# ----------------------------------------------------------------------------
"""Print a bench's figures as `name = value` lines.

    python3 -m luatic.post BENCH [--dir FOLDER]

FOLDER defaults to $SIGNOFF_DIR, the run folder of the deck.  A missing or
garbled record ends the script with an error and a non-zero status.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from luatic import measure
from luatic.measure import MeasureError

NOMINAL_HZ = 100e3
MEASURE_FROM = 200e-6
SUPPLY_LEVELS = (1.8, 1.62, 1.98)
# the levels are 180 mV apart; edge currents move the rail by about 1 mV
SUPPLY_BAND = 20e-3
DRIFT_TEMPERATURES = (-40, 27, 105)
# end of the supply and reference ramp of bench/slow_ramp.sp
SLOW_RAMP_END = 1e-3
# frequency windows around the overruns forced from 200 us (ramp A) and 300 us
# (ramp B); bench/overrun.sp forces inside 25 us windows that start there
OVERRUN_WINDOWS = {"before": (150e-6, 200e-6), "a": (250e-6, 300e-6), "b": (350e-6, 400e-6)}
# events of bench/supply_step.sp and bench/brownout.sp: phases count from
# the first time, settling from the second, and the last 50 us before the
# third give the settled phases and frequency. A supply step is judged from
# its start, a dip and a reset pulse from their release, because RST_N and a
# supply below the range end the running phase by design.
SUPPLY_STEP_EVENTS = {
    "ramp": (150e-6, 450e-6, 550e-6),
    "down": (550e-6, 550e-6, 670e-6),
    "up":   (670e-6, 670e-6, 790e-6),
}
BROWNOUT_EVENTS = {
    "late_reference": (10e-6, 110e-6, 400e-6),
    "dip":            (422e-6, 422e-6, 650e-6),
    "reset":          (660e-6, 660e-6, 800e-6),
}
SETTLED_WINDOW = 50e-6

# res_xhigh_po body coefficients of the kit's combined model card, which
# ngspice drops. The per-device card has tc1 = -1.47e-3 alone, so an estimate
# with these errs towards more drift.
CARD_TNOM = 25.0
CARD_TC2 = 2.7e-6
SHEET_OHMS = {"low": 1700.0, "typ": 2000.0, "high": 2300.0}


def card_tc1(sheet_ohms):
    return -1.47e-3 - 5e-7 * sheet_ohms


def show(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def latch_changes(folder):
    """Latch changes that no comparator edge or ARM explains, over every latch record."""
    records = sorted(folder.glob("latch*.txt"))
    if not records:
        raise MeasureError(f"{folder}: no latch*.txt record")
    count = 0
    for record in records:
        time, vectors = measure.load_record(record, 5)
        count += measure.unexplained_changes(time, *vectors)
    show("unexplained_changes", count)


def loop(folder):
    records = sorted(folder.glob("loop*.txt"))
    if not records:
        raise MeasureError(f"{folder}: no loop*.txt record")
    margins = []
    for record in records:
        frequency_hz, (gain,) = measure.load_record(record, 1)
        if not np.iscomplexobj(gain):
            raise MeasureError(f"{record}: loop gain is not complex")
        margin = measure.phase_margin(frequency_hz, gain)
        label = record.stem[len("loop"):].strip("_") or "main"
        show(f"phase_margin_{label}_deg", margin, 4)
        show(f"unity_{label}_khz", measure.unity_frequency(frequency_hz, gain) / 1e3, 4)
        margins.append(margin)
    show("phase_margin_deg", min(margins), 4)


def vi_start(folder):
    times = []
    for ramp in ("fast", "slow"):
        time, (supply, current) = measure.load_record(folder / f"start_{ramp}.txt", 2)
        settle = measure.current_settling(time, supply, np.abs(current))
        show(f"settle_{ramp}_us", settle * 1e6, 4)
        times.append(settle)
    show("settle_us", max(times) * 1e6, 4)


def osc(folder):
    time, (clock, supply, current) = measure.load_record(folder / "osc.txt", 3)
    threshold = float(np.mean(supply[time >= MEASURE_FROM])) / 2
    show("freq_khz", measure.frequency(time, clock, threshold, MEASURE_FROM) / 1e3)
    show("duty_pct", 100 * measure.duty_cycle(time, clock, threshold, MEASURE_FROM), 4)
    show("short_phases", measure.short_phases(time, clock, threshold, MEASURE_FROM))
    # the supply source reports current into its positive node, so the
    # macro draws its negative; edges send spikes of both signs
    drawn = -measure.average_over_periods(time, current, clock, threshold, MEASURE_FROM)
    if drawn <= 0:
        raise MeasureError(f"supply current averages {drawn:.3g} A, not a draw")
    show("idd_ua", drawn * 1e6, 4)
    # transfer pulse against the shortest half period of the window
    time, (transfer,) = measure.load_record(folder / "transfer.txt", 1)
    width = float(np.max(measure.high_widths(time, transfer, threshold, MEASURE_FROM)))
    halves = measure.phase_lengths(time, clock, threshold)
    show("transfer_us", width * 1e6, 4)
    show("transfer_share", width / float(np.min(halves[-10:])), 4)
    latch_changes(folder)


def supply(folder):
    time, (clock, rail) = measure.load_record(folder / "supply.txt", 2)
    found = {}
    for level in SUPPLY_LEVELS:
        held = np.nonzero(np.abs(rail - level) < SUPPLY_BAND)[0]
        if len(held) == 0:
            raise MeasureError(f"supply never held at {level} V")
        # the longest stretch at this level (the steps pass through the
        # others), second half only
        pieces = np.split(held, np.nonzero(np.diff(held) > 1)[0] + 1)
        longest = max(pieces, key=lambda piece: time[piece[-1]] - time[piece[0]])
        begin, end = time[longest[0]], time[longest[-1]]
        found[level] = measure.frequency(time, clock, level / 2, (begin + end) / 2, end)
        show(f"freq_{int(round(level * 100))}_khz", found[level] / 1e3)
    reference = found[1.8]
    deviation = max(abs(found[level] / reference - 1) for level in SUPPLY_LEVELS)
    show("deviation_pct", 100 * deviation, 4)
    latch_changes(folder)


def card_correction(temperature, sheet_ohms):
    """Body resistance at temperature over its value at the card's tnom."""
    delta = temperature - CARD_TNOM
    return 1 + card_tc1(sheet_ohms) * delta + CARD_TC2 * delta ** 2


def temperature_label(temperature):
    return f"m{-temperature}" if temperature < 0 else f"{temperature}"


def deviation_from_room(values):
    return max(abs(value / values[27] - 1) for value in values.values())


def drift(folder, sheet_ohms):
    simulated = {}
    shares = {}
    for temperature in DRIFT_TEMPERATURES:
        label = temperature_label(temperature)
        time, (clock, rail, top, tap, bottom) = measure.load_record(folder / f"drift_{label}.txt", 5)
        threshold = float(np.mean(rail[time >= MEASURE_FROM])) / 2
        simulated[temperature] = measure.frequency(time, clock, threshold, MEASURE_FROM)
        shares[temperature] = measure.voltage_share(time, top, tap, bottom, MEASURE_FROM)
        show(f"freq_{label}_khz", simulated[temperature] / 1e3)
        show(f"share_{label}", shares[temperature], 4)
        show(f"short_phases_{label}", measure.short_phases(time, clock, threshold, MEASURE_FROM))

    # card coefficient on the res_xhigh_po share
    estimated = {}
    uncompensated = {}
    for temperature, frequency_hz in simulated.items():
        share = shares[temperature]
        factor = card_correction(temperature, sheet_ohms)
        estimated[temperature] = frequency_hz / (share * factor + 1 - share)
        # The res_xhigh_po body does not move in the run, so the simulated R
        # is that body over its share. Scaling by the share removes the
        # res_high_po coefficient before the card's is applied to all of R.
        uncompensated[temperature] = frequency_hz / (share * factor)
        show(f"freq_est_{temperature_label(temperature)}_khz", estimated[temperature] / 1e3)

    show("deviation_sim_pct", 100 * deviation_from_room(simulated), 4)
    show("deviation_uncomp_pct", 100 * deviation_from_room(uncompensated), 4)
    show("deviation_pct", 100 * deviation_from_room(estimated), 4)
    latch_changes(folder)


def startup(folder):
    time, (clock, rail) = measure.load_record(folder / "startup.txt", 2)
    show("first_edge_us", measure.first_full_swing_edge(time, clock, rail) * 1e6, 4)
    threshold = float(np.mean(rail[-max(1, len(rail) // 20):])) / 2
    show("settle_us", measure.settling_time(time, clock, threshold, 0.01) * 1e6, 4)
    latch_changes(folder)


def slow_ramp(folder):
    time, (clock, rail, init) = measure.load_record(folder / "slow_ramp.txt", 3)
    final = float(np.mean(rail[time >= SLOW_RAMP_END]))
    if abs(np.interp(SLOW_RAMP_END, time, rail) / final - 1) > 0.01:
        raise MeasureError("supply not at its final value at the end of the ramp")
    if abs(np.interp(SLOW_RAMP_END / 2, time, rail) / final - 0.5) > 0.05:
        raise MeasureError("supply not halfway up in the middle of the ramp")
    threshold = final / 2
    first_edge = measure.first_full_swing_edge(time, clock, rail)
    show("first_edge_us", first_edge * 1e6, 4)
    show("init_high_us", measure.high_time(time, init, rail) * 1e6, 4)
    show("short_phases", measure.short_phases(time, clock, threshold, first_edge))
    settle = measure.settling_time(time, clock, threshold, 0.01)
    show("settle_us", max(0.0, settle - SLOW_RAMP_END) * 1e6, 4)
    latch_changes(folder)


def overrun(folder):
    time, (clock, rail, _) = measure.load_record(folder / "overrun.txt", 3)
    threshold = float(np.mean(rail[time >= MEASURE_FROM])) / 2
    before = measure.frequency(time, clock, threshold, *OVERRUN_WINDOWS["before"])
    worst = 0.0
    for ramp in ("a", "b"):
        after = measure.frequency(time, clock, threshold, *OVERRUN_WINDOWS[ramp])
        deviation = abs(after / before - 1)
        show(f"deviation_{ramp}_pct", 100 * deviation, 4)
        worst = max(worst, deviation)
    show("deviation_pct", 100 * worst, 4)
    latch_changes(folder)


def supply_events(folder, record, events):
    """Shortest phase and recovery time after each event of a supply or reset record."""
    time, (clock, rail) = measure.load_record(folder / record, 2)
    if time[-1] < max(stop for _, _, stop in events.values()):
        raise MeasureError(f"{record} ends at {time[-1]:.4g} s, before its last event is over")
    ratios, settles = [], []
    for name, (start, settle_from, stop) in events.items():
        ratio = measure.shortest_phase(time, clock, rail, start, stop, stop - SETTLED_WINDOW)
        settle = measure.recovery_time(time, clock, rail, settle_from, stop)
        show(f"phase_ratio_{name}", ratio, 4)
        show(f"settle_{name}_us", settle * 1e6, 4)
        ratios.append(ratio)
        settles.append(settle)
    show("phase_ratio", min(ratios), 4)
    show("settle_us", max(settles) * 1e6, 4)
    latch_changes(folder)


def supply_step(folder):
    supply_events(folder, "supply_step.txt", SUPPLY_STEP_EVENTS)


def brownout(folder):
    supply_events(folder, "brownout.txt", BROWNOUT_EVENTS)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=["loop", "vi_start", "osc", "supply", "drift", "startup", "slow_ramp", "overrun",
                                                "supply_step", "brownout"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(args.dir)
    try:
        if args.bench == "drift":
            res = os.environ.get("SIGNOFF_RES", "typ")
            if res not in SHEET_OHMS:
                raise MeasureError(f"unknown resistor corner {res!r}")
            drift(folder, SHEET_OHMS[res])
        else:
            globals()[args.bench](folder)
    except MeasureError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
