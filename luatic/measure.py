# ----------------------------------------------------------------------------
# measure.py  waveform and loop-gain measurements of the benches
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A record that can't give the figure asked for."""


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def load_record(path, vectors):
    """Read an ngspice wrdata file of `vectors` vectors.

    wrdata writes the scale beside every vector, so a real record has
    2 * vectors columns and a complex one 3 * vectors.  Returns the scale
    and one array per column of values.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: empty record")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable record ({error})") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: record holds nan or inf")
    width = data.shape[1]
    if width == 2 * vectors:
        step = 2
    elif width == 3 * vectors:
        step = 3
    else:
        raise MeasureError(f"{path}: {width} columns, expected {2 * vectors} or {3 * vectors}")
    scale = data[:, 0]
    for index in range(1, vectors):
        if not np.allclose(data[:, step * index], scale):
            raise MeasureError(f"{path}: vector {index} has another scale")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale does not increase")
    columns = [data[:, step * index + 1: step * index + step] for index in range(vectors)]
    columns = [column[:, 0] if step == 2 else column[:, 0] + 1j * column[:, 1] for column in columns]
    return scale, columns


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def crossings(time, value, level, direction):
    """Interpolated times at which value crosses level (direction +1 rising, -1 falling)."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def full_swing_edges(time, value, low, high):
    """Edges that travel from one band to the other.

    Returns (start, end, direction) triples: a rising edge starts at its
    last crossing of low and ends at its crossing of high, a falling one
    the reverse.  A crossing of one level that is not followed by the
    other is no edge.
    """
    events = [(t, "low", 1) for t in crossings(time, value, low, 1)]
    events += [(t, "low", -1) for t in crossings(time, value, low, -1)]
    events += [(t, "high", 1) for t in crossings(time, value, high, 1)]
    events += [(t, "high", -1) for t in crossings(time, value, high, -1)]
    events.sort()
    edges = []
    start = None
    for moment, level, direction in events:
        if direction > 0:
            if level == "low":
                start = (moment, 1)
            elif start is not None and start[1] == 1:
                edges.append((start[0], moment, 1))
                start = None
        else:
            if level == "high":
                start = (moment, -1)
            elif start is not None and start[1] == -1:
                edges.append((start[0], moment, -1))
                start = None
    return edges


def first_full_swing_edge(time, clock, supply, settled_share=0.95, low=0.1, high=0.9):
    """End time of the first full-swing clock edge that starts after the supply settles.

    The supply counts as settled when it first reaches settled_share of its
    final value; the levels are shares of that final value.  An edge that
    began while the supply was still rising does not count.
    """
    final = float(np.mean(supply[-max(1, len(supply) // 20):]))
    if final <= 0:
        raise MeasureError("supply never rises")
    settled = crossings(time, supply, settled_share * final, 1)
    if len(settled) == 0:
        raise MeasureError("supply never reaches its settled level")
    edges = [edge for edge in full_swing_edges(time, clock, low * final, high * final)
             if edge[0] >= settled[0]]
    if not edges:
        raise MeasureError("no full-swing clock edge after the supply settled")
    return edges[0][1]


# ---------------------------------------------------------------------------
# Clock figures
# ---------------------------------------------------------------------------

def rising_edges(time, clock, threshold, start=0.0):
    edges = crossings(time, clock, threshold, 1)
    return edges[edges >= start]


def frequency(time, clock, threshold, start=0.0, stop=None):
    """Mean frequency over the whole periods between start and stop."""
    edges = rising_edges(time, clock, threshold, start)
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 2:
        raise MeasureError("fewer than two rising clock edges in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(time, clock, threshold, start=0.0):
    """High time over period, averaged over the whole periods after start."""
    rises = rising_edges(time, clock, threshold, start)
    falls = crossings(time, clock, threshold, -1)
    if len(rises) < 2:
        raise MeasureError("fewer than two rising clock edges in the window")
    high = 0.0
    for begin, end in zip(rises, rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError("clock does not fall exactly once in a period")
        high += inside[0] - begin
    return high / (rises[-1] - rises[0])


def phase_lengths(time, clock, threshold, start=0.0):
    """Times between successive clock crossings of threshold after start."""
    edges = np.sort(np.concatenate([crossings(time, clock, threshold, 1),
                                    crossings(time, clock, threshold, -1)]))
    return np.diff(edges[edges >= start])


def short_phases(time, clock, threshold, start=0.0, share=0.6):
    """Clock phases after start shorter than share of the median phase of their level.

    A phase is the time between two successive crossings of threshold; high
    phases are held against the median high phase and low phases against the
    median low phase. A clock that flips and flips back shows as short phases.
    """
    phases = phase_lengths(time, clock, threshold, start)
    if len(phases) < 4:
        raise MeasureError("fewer than five clock edges in the window")
    short = 0
    for level in (phases[0::2], phases[1::2]):
        short += int(np.count_nonzero(level < share * np.median(level)))
    return short


def unexplained_changes(time, clock, supply, cmpa, cmpb, arm, before=200e-9, after=50e-9,
                        settled_share=0.9, cause_share=0.25):
    """Clock edges that no comparator output or ARM accounts for.

    The latch leaves phase A (clock falls) only on CMPA, and leaves phase B
    (clock rises) only on CMPB or ARM.  An edge is accounted for when its
    cause rises above cause_share of the supply at some point from `before`
    ahead of the edge to `after` past it.  A comparator pulse can be a runt,
    because the latch resets the ramp before the comparator output reaches
    the rail (0.97 V at 1.98 V seen at ff and 105 C), so the cause level sits
    well below the latch threshold.  Edges count from the moment the supply
    first reaches settled_share of its final value; clock edges are the
    transitions of clock_edges, against the supply at each instant, so a
    supply step moves the levels.
    """
    vectors = (clock, supply, cmpa, cmpb, arm)
    if any(len(vector) != len(time) for vector in vectors):
        raise MeasureError("latch record vectors differ in length")
    final = float(np.mean(supply[-max(1, len(supply) // 20):]))
    if final <= 0:
        raise MeasureError("supply never rises")
    reached = np.nonzero(supply >= settled_share * final)[0]
    if len(reached) == 0:
        raise MeasureError("supply never reaches its settled level")
    settled = time[reached[0]]
    rises, falls = clock_edges(time, clock, supply)
    rises = rises[rises >= settled]
    falls = falls[falls >= settled]
    if len(rises) + len(falls) < 2:
        raise MeasureError("fewer than two clock edges after the supply settled")

    def seen(signal, moment):
        inside = (time >= moment - before) & (time <= moment + after)
        level = signal - cause_share * supply
        at_edge = np.interp(moment, time, level)
        return bool(np.any(level[inside] > 0) or at_edge > 0)

    count = sum(1 for moment in falls if not seen(cmpa, moment))
    count += sum(1 for moment in rises if not (seen(cmpb, moment) or seen(arm, moment)))
    return count


def clock_edges(time, clock, supply, low=0.4, high=0.6):
    """Rising and falling clock transitions against the supply at each instant.

    A rise is the crossing of high times the supply after the clock was
    last below low times it, and a fall the crossing of low after it was
    last above high, so a slow edge that wobbles about half the supply
    with the supply's own ripple gives one transition, not three.
    """
    ups = crossings(time, clock - high * supply, 0.0, 1)
    downs = crossings(time, clock - low * supply, 0.0, -1)
    events = sorted([(moment, 1) for moment in ups] + [(moment, -1) for moment in downs])
    state = 1 if clock[0] > supply[0] / 2 else -1
    rises, falls = [], []
    for moment, direction in events:
        if direction != state:
            (rises if direction > 0 else falls).append(moment)
            state = direction
    return np.array(rises), np.array(falls)


def shortest_phase(time, clock, supply, start, stop, settled_from):
    """Shortest clock phase from an event on, over the settled median of its level.

    Phases run between successive crossings of half the supply. Every phase
    that ends after start and before stop counts, the one in progress at
    start too, and each is held against the median phase of its own level
    (high or low) among the phases that lie between settled_from and stop.
    """
    rises, falls = clock_edges(time, clock, supply)
    edges = sorted([(moment, 1) for moment in rises] + [(moment, -1) for moment in falls])
    edges = [edge for edge in edges if edge[0] <= stop]
    phases = [(later[0] - earlier[0], earlier[1], earlier[0], later[0])
              for earlier, later in zip(edges, edges[1:])]
    ratio = None
    for level in (1, -1):
        settled = [length for length, kind, begin, _ in phases if kind == level and begin >= settled_from]
        if len(settled) < 2:
            raise MeasureError(f"fewer than two settled phases between {settled_from:.4g} s and {stop:.4g} s")
        median = float(np.median(settled))
        after = [length for length, kind, _, end in phases if kind == level and end > start]
        if not after:
            raise MeasureError(f"no clock phase after {start:.4g} s")
        level_ratio = min(after) / median
        ratio = level_ratio if ratio is None else min(ratio, level_ratio)
    return ratio


def recovery_time(time, clock, supply, start, stop, tolerance=0.01, final_periods=4):
    """Time from start after which every clock period up to stop stays within
    tolerance of the mean of the last final_periods periods before stop.

    A period in progress at start counts. Returns 0 when none leaves the
    band, and fails when the band is left within the final periods.
    """
    rises, _ = clock_edges(time, clock, supply)
    before = rises[rises <= start]
    edges = rises[(rises > start) & (rises <= stop)]
    if len(before):
        edges = np.concatenate([before[-1:], edges])
    if len(edges) < final_periods + 2:
        raise MeasureError(f"too few clock periods between {start:.4g} s and {stop:.4g} s")
    periods = np.diff(edges)
    final = np.mean(periods[-final_periods:])
    outside = np.nonzero(np.abs(final / periods - 1) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(periods) - final_periods:
        raise MeasureError(f"frequency still outside the band before {stop:.4g} s")
    return max(0.0, edges[outside[-1] + 1] - start)


def high_widths(time, value, threshold, start=0.0):
    """Widths of the whole high pulses of value that begin after start."""
    rises = crossings(time, value, threshold, 1)
    falls = crossings(time, value, threshold, -1)
    rises = rises[rises >= start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no whole high pulse in the window")
    return np.array(widths)


def average_over_periods(time, value, clock, threshold, start=0.0):
    """Mean of value over the whole clock periods after start (trapezoidal)."""
    rises = rising_edges(time, clock, threshold, start)
    if len(rises) < 2:
        raise MeasureError("fewer than two rising clock edges in the window")
    grid = np.linspace(rises[0], rises[-1], 20 * len(time))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (rises[-1] - rises[0]))


def settling_time(time, clock, threshold, tolerance, final_periods=10):
    """Time after which every clock period stays within tolerance of the final one.

    The final frequency is the mean of the last final_periods periods.  The
    figure is the end of the last period outside the band, or the end of
    the first period if none is outside.
    """
    edges = crossings(time, clock, threshold, 1)
    if len(edges) < final_periods + 2:
        raise MeasureError("too few clock periods to find the final frequency")
    periods = np.diff(edges)
    final = np.mean(periods[-final_periods:])
    outside = np.nonzero(np.abs(final / periods - 1) > tolerance)[0]
    if len(outside) == 0:
        return edges[1]
    if outside[-1] >= len(periods) - final_periods:
        raise MeasureError("frequency still outside the band in the final periods")
    return edges[outside[-1] + 1]


def high_time(time, signal, supply, share=0.5):
    """Total time for which signal stays above share of the supply."""
    high = signal > share * supply
    steps = np.diff(time)
    return float(np.sum(steps[high[:-1] & high[1:]]))


# ---------------------------------------------------------------------------
# Resistor string
# ---------------------------------------------------------------------------

def voltage_share(time, top, tap, bottom, start=0.0):
    """Share of the voltage from top to bottom that falls between top and tap.

    Each voltage is averaged over the record from start on.  The tap must
    lie between the two ends, so a share outside 0 to 1 (a swapped or
    wrong node) is an error.
    """
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two points in the window")
    across = float(np.mean(top[window] - bottom[window]))
    upper = float(np.mean(top[window] - tap[window]))
    if across <= 0:
        raise MeasureError(f"no voltage across the string ({across:.3g} V)")
    share = upper / across
    if not 0 < share < 1:
        raise MeasureError(f"tap outside the string (share {share:.3g})")
    return share


# ---------------------------------------------------------------------------
# Bias and loops
# ---------------------------------------------------------------------------

def current_settling(time, supply, current, tolerance=0.01, supply_share=0.99, final_share=0.1):
    """Time from the supply settling to the current's last exit from its band.

    The supply settles when it first reaches supply_share of its final
    value; the final current is the mean over the last final_share of the
    record.  Returns 0 if the current is within its band from then on.
    """
    final_supply = float(np.mean(supply[-max(1, len(supply) // 20):]))
    settled = crossings(time, supply, supply_share * final_supply, 1)
    if len(settled) == 0:
        raise MeasureError("supply never reaches its settled level")
    tail = time >= time[-1] - final_share * (time[-1] - time[0])
    final = float(np.mean(current[tail]))
    if final == 0:
        raise MeasureError("final current is zero")
    band = np.abs(current / final - 1) > tolerance
    after = time >= settled[0]
    outside = np.nonzero(band & after)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[0] + (1 - final_share) * (time[-1] - time[0]):
        raise MeasureError("current still outside its band at the end of the record")
    return time[last + 1] - settled[0]


def phase_margin(frequency_hz, gain):
    """Phase margin in degrees of a complex loop gain, worst over its unity crossings.

    The loop gain of a negative-feedback loop is positive and real at low
    frequency; the margin is 180 degrees plus its unwrapped phase where
    its magnitude crosses 1 going down.
    """
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain is not positive at low frequency (phase {phase[0]:.0f} deg)")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    level = np.log(magnitude)
    index = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if len(index) == 0:
        raise MeasureError("loop gain never falls through 1")
    margins = []
    for point in index:
        share = level[point] / (level[point] - level[point + 1])
        crossing = phase[point] + share * (phase[point + 1] - phase[point])
        margins.append(180.0 + crossing)
    return min(margins)


def unity_frequency(frequency_hz, gain):
    """First frequency at which the loop gain falls through 1 (log interpolation)."""
    level = np.log(np.abs(gain))
    index = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if len(index) == 0:
        raise MeasureError("loop gain never falls through 1")
    point = index[0]
    share = level[point] / (level[point] - level[point + 1])
    return math.exp(math.log(frequency_hz[point]) * (1 - share) + math.log(frequency_hz[point + 1]) * share)
