# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from luatic import measure, post, trim
from luatic.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def square(frequency_hz, duty, stop, start=0.0, step=5e-9, rise=5e-9):
    """A clock of the given frequency and duty with finite edges."""
    time = np.arange(0.0, stop, step)
    phase = ((time - start) * frequency_hz) % 1.0
    clock = np.where(phase < duty, VDD, 0.0)
    clock[time < start] = 0.0
    width = max(1, int(rise / step))
    clock = np.convolve(clock, np.ones(width) / width, mode="same")
    return time, clock


def write_record(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled.txt", "three_columns.txt", "empty.txt", "other_scale.txt"])
def test_bad_records_fail(name):
    with pytest.raises(MeasureError):
        measure.load_record(CASES / name, 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        measure.load_record(tmp_path / "absent.txt", 1)


def test_complex_record(tmp_path):
    frequency_hz = np.array([1.0, 10.0, 100.0])
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack([frequency_hz, [3, 2, 1], [0, -1, -2]]))
    scale, (gain,) = measure.load_record(path, 1)
    assert np.allclose(scale, frequency_hz)
    assert gain[1] == pytest.approx(2 - 1j)


# ---------------------------------------------------------------------------
# Clock figures
# ---------------------------------------------------------------------------

def test_frequency_known_answer():
    time, clock = square(100e3, 0.5, 300e-6)
    assert measure.frequency(time, clock, VDD / 2, 200e-6) == pytest.approx(100e3, rel=1e-4)


def test_frequency_tells_a_factor_of_two():
    time, clock = square(50e3, 0.5, 300e-6)
    assert measure.frequency(time, clock, VDD / 2, 100e-6) == pytest.approx(50e3, rel=1e-4)


def test_frequency_needs_two_edges():
    time, clock = square(100e3, 0.5, 300e-6)
    with pytest.raises(MeasureError):
        measure.frequency(time, clock, VDD / 2, 295e-6)


def test_duty_is_high_time_not_low_time():
    time, clock = square(100e3, 0.3, 300e-6)
    assert measure.duty_cycle(time, clock, VDD / 2, 100e-6) == pytest.approx(0.3, abs=1e-3)


def test_short_phases_counts_a_flip_and_back():
    time, clock = square(100e3, 0.5, 300e-6)
    # a 0.5 us high pulse early in the low phase from 255 us to 260 us
    clock = np.where((time > 255.5e-6) & (time < 256e-6), VDD, clock)
    assert measure.short_phases(time, clock, VDD / 2, 200e-6) == 2


def test_short_phases_none_in_a_clean_clock():
    time, clock = square(100e3, 0.3, 300e-6)
    assert measure.short_phases(time, clock, VDD / 2, 200e-6) == 0


def test_short_phases_sees_a_halved_phase():
    time, clock = square(100e3, 0.5, 300e-6)
    # the high phase from 250 us ends at 252.4 us, not 255 us
    clock = np.where((time > 252.4e-6) & (time < 255e-6), 0.0, clock)
    assert measure.short_phases(time, clock, VDD / 2, 200e-6) == 1


def test_short_phases_needs_edges():
    time, clock = square(100e3, 0.5, 300e-6)
    with pytest.raises(MeasureError):
        measure.short_phases(time, clock, VDD / 2, 290e-6)


def latch_waves(stop=300e-6, step=5e-9):
    """A 100 kHz clock whose every edge follows its cause by 10 ns."""
    time, clock = square(100e3, 0.5, stop, start=20e-6, step=step)
    supply = np.minimum(time / 10e-6, 1.0) * VDD
    arm = np.where(time < 20e-6, supply, 0.0)
    cmpa = np.zeros_like(time)
    cmpb = np.zeros_like(time)
    for moment in measure.crossings(time, clock, VDD / 2, -1):
        cmpa[(time > moment - 10e-9) & (time < moment + 40e-9)] = VDD
    for moment in measure.crossings(time, clock, VDD / 2, 1):
        cmpb[(time > moment - 10e-9) & (time < moment + 40e-9)] = VDD
    return time, clock, supply, cmpa, cmpb, arm


def test_unexplained_changes_none_in_a_clean_run():
    assert measure.unexplained_changes(*latch_waves()) == 0


def test_unexplained_changes_sees_a_lost_cause():
    time, clock, supply, cmpa, cmpb, arm = latch_waves()
    # the CMPA pulse of the fall at 125 us never came
    cmpa[(time > 124e-6) & (time < 126e-6)] = 0.0
    assert measure.unexplained_changes(time, clock, supply, cmpa, cmpb, arm) == 1


def test_unexplained_changes_takes_a_runt_cause():
    time, clock, supply, cmpa, cmpb, arm = latch_waves()
    # comparator pulses cut off at 0.6 V by the ramp reset
    cmpa = np.minimum(cmpa, 0.6)
    cmpb = np.minimum(cmpb, 0.6)
    assert measure.unexplained_changes(time, clock, supply, cmpa, cmpb, arm) == 0
    cmpa = np.minimum(cmpa, 0.3)
    assert measure.unexplained_changes(time, clock, supply, cmpa, cmpb, arm) == 28


def test_unexplained_changes_sees_a_flip_and_back():
    time, clock, supply, cmpa, cmpb, arm = latch_waves()
    # phase B interrupted by an 8 ns phase A with every input still
    clock = np.where((time > 137e-6) & (time < 137.008e-6), VDD, clock)
    assert measure.unexplained_changes(time, clock, supply, cmpa, cmpb, arm) == 2


def test_unexplained_changes_takes_arm_only_for_phase_a():
    time, clock, supply, cmpa, cmpb, arm = latch_waves()
    # ARM held through the run explains rises, never falls
    arm = supply.copy()
    cmpb[:] = 0.0
    assert measure.unexplained_changes(time, clock, supply, cmpa, cmpb, arm) == 0
    cmpa[:] = 0.0
    assert measure.unexplained_changes(time, clock, supply, cmpa, cmpb, arm) == 28


def test_unexplained_changes_needs_edges_and_equal_vectors():
    time, clock, supply, cmpa, cmpb, arm = latch_waves()
    with pytest.raises(MeasureError):
        measure.unexplained_changes(time, np.zeros_like(time), supply, cmpa, cmpb, arm)
    with pytest.raises(MeasureError):
        measure.unexplained_changes(time, clock, supply, cmpa[:-1], cmpb, arm)


def test_high_widths_of_a_known_clock():
    time, clock = square(100e3, 0.3, 300e-6)
    widths = measure.high_widths(time, clock, VDD / 2, 199e-6)
    assert len(widths) == 10
    assert np.median(widths) == pytest.approx(3e-6, rel=1e-2)


def test_high_widths_needs_a_whole_pulse():
    time, clock = square(100e3, 0.3, 300e-6)
    with pytest.raises(MeasureError):
        measure.high_widths(time, clock, VDD / 2, 299e-6)


def test_average_over_periods():
    time, clock = square(100e3, 0.5, 300e-6)
    current = np.where(clock > VDD / 2, 3e-6, 1e-6)
    assert measure.average_over_periods(time, current, clock, VDD / 2, 100e-6) == pytest.approx(2e-6, rel=2e-3)


def test_settling_time_after_a_step():
    time = np.arange(0.0, 1.5e-3, 5e-9)
    # 90 kHz until 300 us, 100 kHz after
    phase = np.where(time < 300e-6, time * 90e3, 300e-6 * 90e3 + (time - 300e-6) * 100e3)
    clock = np.where(phase % 1.0 < 0.5, VDD, 0.0)
    settle = measure.settling_time(time, clock, VDD / 2, 0.01)
    assert 295e-6 < settle < 315e-6


def test_settling_time_fails_when_never_settled():
    time = np.arange(0.0, 1.5e-3, 5e-9)
    # frequency keeps sweeping by 3% per period
    phase = 100e3 * time + 3e10 * time ** 2
    clock = np.where(phase % 1.0 < 0.5, VDD, 0.0)
    with pytest.raises(MeasureError):
        measure.settling_time(time, clock, VDD / 2, 0.01)


# ---------------------------------------------------------------------------
# First edge
# ---------------------------------------------------------------------------

def ramp_supply(time, ramp=10e-6):
    return np.clip(time / ramp, 0, 1) * VDD


def test_first_edge_known_answer():
    time = np.arange(0.0, 100e-6, 5e-9)
    supply = ramp_supply(time)
    clock = np.where(time > 40e-6, supply, 0.0)
    edge = measure.first_full_swing_edge(time, clock, supply)
    assert edge == pytest.approx(40e-6, abs=20e-9)


def test_first_edge_ignores_a_clock_that_follows_the_ramp():
    time = np.arange(0.0, 100e-6, 5e-9)
    supply = ramp_supply(time)
    # powers up high with the supply, falls at 30 us, rises at 35 us
    clock = supply.copy()
    clock[(time > 30e-6) & (time < 35e-6)] = 0.0
    edge = measure.first_full_swing_edge(time, clock, supply)
    assert edge == pytest.approx(30e-6, abs=20e-9)


def test_first_edge_fails_without_an_edge():
    time = np.arange(0.0, 100e-6, 5e-9)
    supply = ramp_supply(time)
    with pytest.raises(MeasureError, match="no full-swing"):
        measure.first_full_swing_edge(time, supply.copy(), supply)


def test_half_swing_is_no_edge():
    time = np.arange(0.0, 100e-6, 5e-9)
    supply = ramp_supply(time)
    clock = np.where((time > 40e-6) & (time < 45e-6), 0.5 * VDD, 0.0)
    clock = np.where(time > 60e-6, supply, clock)
    edge = measure.first_full_swing_edge(time, clock, supply)
    assert edge == pytest.approx(60e-6, abs=20e-9)


# ---------------------------------------------------------------------------
# Resistor share
# ---------------------------------------------------------------------------

def test_voltage_share_known_answer():
    time = np.linspace(0.0, 300e-6, 301)
    top = np.full_like(time, 0.5)
    tap = np.full_like(time, 0.2)
    bottom = np.full_like(time, 0.1)
    # ramp before the window must not count
    tap[time < 100e-6] = 0.45
    assert measure.voltage_share(time, top, tap, bottom, 100e-6) == pytest.approx(0.75, abs=1e-9)


def test_voltage_share_refuses_swapped_ends():
    time = np.linspace(0.0, 300e-6, 301)
    top = np.full_like(time, 0.5)
    bottom = np.full_like(time, 0.1)
    tap = np.full_like(time, 0.2)
    with pytest.raises(MeasureError, match="no voltage"):
        measure.voltage_share(time, bottom, tap, top)
    with pytest.raises(MeasureError, match="outside"):
        measure.voltage_share(time, top, np.full_like(time, 0.6), bottom)


def test_voltage_share_needs_a_window():
    time = np.linspace(0.0, 300e-6, 301)
    value = np.full_like(time, 0.5)
    with pytest.raises(MeasureError):
        measure.voltage_share(time, value, value - 0.1, value - 0.4, 400e-6)


# ---------------------------------------------------------------------------
# Loops and bias
# ---------------------------------------------------------------------------

def two_pole(frequency_hz, gain, pole1, pole2):
    s = 1j * frequency_hz
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def analytic_margin(gain, pole1, pole2):
    grid = np.logspace(0, 12, 200001)
    value = two_pole(grid, gain, pole1, pole2)
    crossing = grid[np.argmin(np.abs(np.abs(value) - 1))]
    return 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))


def test_phase_margin_known_answer():
    frequency_hz = np.logspace(0, 9, 901)
    gain = two_pole(frequency_hz, 1e4, 10.0, 2e5)
    expected = analytic_margin(1e4, 10.0, 2e5)
    assert measure.phase_margin(frequency_hz, gain) == pytest.approx(expected, abs=0.5)
    assert measure.unity_frequency(frequency_hz, gain) == pytest.approx(1e5, rel=0.1)


def test_phase_margin_refuses_the_wrong_sign():
    frequency_hz = np.logspace(0, 9, 901)
    gain = -two_pole(frequency_hz, 1e4, 10.0, 2e5)
    with pytest.raises(MeasureError, match="not positive"):
        measure.phase_margin(frequency_hz, gain)


def test_phase_margin_needs_a_crossing():
    frequency_hz = np.logspace(0, 3, 31)
    gain = two_pole(frequency_hz, 1e4, 1e6, 1e7)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(frequency_hz, gain)


def test_current_settling_known_answer():
    time = np.arange(0.0, 150e-6, 10e-9)
    supply = ramp_supply(time, 1e-6)
    tau = 5e-6
    current = 111e-9 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / tau))
    # band of 1% entered when exp(-t/tau) = 0.01
    settle = measure.current_settling(time, supply, current)
    assert settle == pytest.approx(tau * np.log(100) + (1e-6 - 0.99e-6), abs=0.1e-6)


def test_current_settling_fails_if_still_moving():
    time = np.arange(0.0, 150e-6, 10e-9)
    supply = ramp_supply(time, 1e-6)
    current = 111e-9 * (1 + 0.05 * np.sin(time / 10e-6))
    with pytest.raises(MeasureError):
        measure.current_settling(time, supply, current)


# ---------------------------------------------------------------------------
# Bench figures, worst cases in both orders
# ---------------------------------------------------------------------------

def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_vi_start_reports_the_slower_ramp(tmp_path, capsys, order):
    time = np.arange(0.0, 150e-6, 10e-9)
    supply = ramp_supply(time, 1e-6)
    for ramp, tau in zip(order, (2e-6, 6e-6)):
        current = 111e-9 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / tau))
        write_record(tmp_path / f"start_{ramp}.txt", time, supply, current)
    assert post.main(["vi_start", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["settle_us"] == pytest.approx(6 * np.log(100), abs=0.2)


@pytest.mark.parametrize("order", [(1e5, 4e5), (4e5, 1e5)])
def test_loop_reports_the_worst_margin(tmp_path, capsys, order):
    frequency_hz = np.logspace(0, 9, 901)
    for name, pole2 in zip(("transfer", "hold"), order):
        gain = two_pole(frequency_hz, 1e4, 10.0, pole2)
        np.savetxt(tmp_path / f"loop_{name}.txt",
                   np.column_stack([frequency_hz, gain.real, gain.imag]))
    assert post.main(["loop", "--dir", str(tmp_path)]) == 0
    worst = analytic_margin(1e4, 10.0, 1e5)
    assert worst < analytic_margin(1e4, 10.0, 4e5) - 10
    assert figures(capsys)["phase_margin_deg"] == pytest.approx(worst, abs=0.5)


def test_loop_without_records_fails(tmp_path):
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1


def clock_from_frequencies(time, segments):
    """Clock whose frequency is held at each (end_time, frequency) in turn."""
    phase = np.zeros_like(time)
    begin = 0.0
    offset = 0.0
    for end, frequency_hz in segments:
        inside = (time >= begin) & (time < end)
        phase[inside] = offset + (time[inside] - begin) * frequency_hz
        offset += (end - begin) * frequency_hz
        begin = end
    return np.where(phase % 1.0 < 0.5, 1.0, 0.0)


def write_latch(folder, time, clock, rail, name="latch.txt"):
    """A latch record in which a comparator pulse precedes every clock edge."""
    cmpa = np.zeros_like(time)
    cmpb = np.zeros_like(time)
    for moment in measure.crossings(time, clock - rail / 2, 0.0, -1):
        cmpa[(time > moment - 20e-9) & (time < moment + 30e-9)] = 1.0
    for moment in measure.crossings(time, clock - rail / 2, 0.0, 1):
        cmpb[(time > moment - 20e-9) & (time < moment + 30e-9)] = 1.0
    write_record(folder / name, time, clock, rail, cmpa * rail, cmpb * rail, np.zeros_like(time))


@pytest.mark.parametrize("low, high", [(101e3, 99.5e3), (99.5e3, 101e3)])
def test_supply_deviation_is_the_worst_step(tmp_path, capsys, low, high):
    time = np.arange(0.0, 700e-6, 5e-9)
    # 1 us steps pass through 1.8 V on the way from 1.62 V to 1.98 V; 1 mV of edge noise
    rail = np.interp(time, [0, 10e-6, 300e-6, 301e-6, 500e-6, 501e-6, 700e-6],
                     [0, 1.8, 1.8, 1.62, 1.62, 1.98, 1.98])
    rail += 1e-3 * np.sin(time * 2e7)
    clock = clock_from_frequencies(time, [(300e-6, 100e3), (500e-6, low), (700e-6 + 1e-9, high)])
    write_record(tmp_path / "supply.txt", time, clock * rail, rail)
    write_latch(tmp_path, time, clock * rail, rail)
    assert post.main(["supply", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["deviation_pct"] == pytest.approx(1.0, abs=0.02)


def card_factor(temperature):
    # tc1 -2.47e-3, tc2 2.7e-6 from 25 C at 2000 ohm/sq
    return 1 - 2.47e-3 * (temperature - 25) + 2.7e-6 * (temperature - 25) ** 2


def write_drift(folder, bodies):
    """Drift records of a string with a res_xhigh_po body of 1 over bodies[T] of res_high_po."""
    time = np.arange(0.0, 300e-6, 5e-9)
    rail = np.full_like(time, 1.8)
    for temperature, body in bodies.items():
        label = f"m{-temperature}" if temperature < 0 else f"{temperature}"
        clock = clock_from_frequencies(time, [(300e-6 + 1e-9, 200e3 / (1 + body))])
        top = np.full_like(time, 0.5)
        tap = top - 0.4 / (1 + body)
        bottom = top - 0.4
        write_record(folder / f"drift_{label}.txt", time, clock * rail, rail, top, tap, bottom)
        write_latch(folder, time, clock * rail, rail, f"latch_{label}.txt")


def test_drift_applies_the_card_coefficient_to_the_share(tmp_path, capsys, monkeypatch):
    # the res_high_po half moves by +15% and -10% in the run
    write_drift(tmp_path, {-40: 0.9, 27: 1.0, 105: 1.15})
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    assert post.main(["drift", "--dir", str(tmp_path)]) == 0
    values = figures(capsys)
    assert values["share_27"] == pytest.approx(0.5, abs=1e-4)
    assert values["share_105"] == pytest.approx(1 / 2.15, abs=1e-4)
    assert values["short_phases_27"] == 0
    assert values["deviation_sim_pct"] == pytest.approx(100 * (1 - 2 / 2.15), abs=0.01)
    # with the card coefficient the string is K(T) + body(T)
    expected = max(abs((card_factor(27) + 1.0) / (card_factor(t) + body) - 1)
                   for t, body in ((-40, 0.9), (105, 1.15)))
    assert values["deviation_pct"] == pytest.approx(100 * expected, abs=0.01)
    assert values["deviation_pct"] == pytest.approx(3.71, abs=0.05)
    # all of R as res_xhigh_po: the body falls 18% at 105 C
    assert values["deviation_uncomp_pct"] == pytest.approx(21.4, abs=0.2)


def test_drift_needs_the_tap(tmp_path, monkeypatch):
    time = np.arange(0.0, 300e-6, 5e-9)
    rail = np.full_like(time, 1.8)
    clock = clock_from_frequencies(time, [(300e-6 + 1e-9, 100e3)])
    for label in ("m40", "27", "105"):
        write_record(tmp_path / f"drift_{label}.txt", time, clock * rail, rail)
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    assert post.main(["drift", "--dir", str(tmp_path)]) == 1


def test_drift_refuses_an_unknown_resistor_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RES", "middle")
    assert post.main(["drift", "--dir", str(tmp_path)]) == 1


def test_osc_figures(tmp_path, capsys):
    time = np.arange(0.0, 300e-6, 5e-9)
    rail = np.full_like(time, 1.8)
    clock = clock_from_frequencies(time, [(300e-6 + 1e-9, 100e3)])
    current = -np.where(clock > 0.5, 2e-6, 1e-6)
    # edge spikes of both signs that cancel over a period
    spikes = np.zeros_like(time)
    rises = np.nonzero(np.diff(clock) > 0)[0]
    spikes[rises] = -90e-6
    spikes[rises + 1] = 90e-6
    write_record(tmp_path / "osc.txt", time, clock * rail, rail, current + spikes)
    # a 1 us transfer pulse after every edge, a fifth of the 5 us half period
    transfer = np.zeros_like(time)
    for moment in measure.crossings(time, clock - 0.5, 0.0, 1):
        transfer[(time > moment + 0.1e-6) & (time < moment + 1.1e-6)] = 1.8
    write_record(tmp_path / "transfer.txt", time, transfer)
    write_latch(tmp_path, time, clock * rail, rail)
    assert post.main(["osc", "--dir", str(tmp_path)]) == 0
    values = figures(capsys)
    assert values["freq_khz"] == pytest.approx(100.0, rel=1e-4)
    assert values["duty_pct"] == pytest.approx(50.0, abs=0.1)
    assert values["short_phases"] == 0
    assert values["idd_ua"] == pytest.approx(1.5, rel=5e-3)
    assert values["transfer_us"] == pytest.approx(1.0, rel=1e-2)
    assert values["transfer_share"] == pytest.approx(0.2, rel=1e-2)
    assert values["unexplained_changes"] == 0


# ---------------------------------------------------------------------------
# Trim search
# ---------------------------------------------------------------------------

def test_trim_first_code_follows_the_law():
    # 10% fast at the reset code: R must grow by 10%, 10 codes of R0
    assert trim.next_code(25, 110e3) == 35
    assert trim.next_code(25, 90e3) == 15


def test_trim_second_code_fits_the_offset():
    law = lambda code: 7e6 / (70 + code)
    first = trim.next_code(25, law(25))
    assert trim.next_code(25, law(25), first, law(first)) == 0


def test_trim_code_stays_in_range():
    assert trim.next_code(25, 200e3) == 63
    assert trim.next_code(25, 50e3) == 0


def test_trim_refuses_a_dead_bus():
    with pytest.raises(MeasureError):
        trim.next_code(25, 100e3, 30, 100e3)


@pytest.mark.parametrize("order", [(99e3, 100.5e3), (100.5e3, 99e3)])
def test_overrun_reports_the_worse_recovery(tmp_path, capsys, order):
    time = np.arange(0.0, 400e-6, 5e-9)
    rail = np.full_like(time, 1.8)
    clock = clock_from_frequencies(time, [(200e-6, 100e3), (300e-6, order[0]), (400e-6 + 1e-9, order[1])])
    write_record(tmp_path / "overrun.txt", time, clock * rail, rail, rail / 3)
    write_latch(tmp_path, time, clock * rail, rail)
    assert post.main(["overrun", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["deviation_pct"] == pytest.approx(1.0, abs=0.02)


def test_overrun_fails_on_a_dead_clock(tmp_path):
    time = np.arange(0.0, 400e-6, 5e-9)
    rail = np.full_like(time, 1.8)
    clock = clock_from_frequencies(time, [(200e-6, 100e3), (400e-6 + 1e-9, 0.0)])
    write_record(tmp_path / "overrun.txt", time, clock * rail, rail, rail / 3)
    assert post.main(["overrun", "--dir", str(tmp_path)]) == 1


def test_osc_refuses_a_current_of_the_wrong_sign(tmp_path):
    time = np.arange(0.0, 300e-6, 5e-9)
    rail = np.full_like(time, 1.8)
    clock = clock_from_frequencies(time, [(300e-6 + 1e-9, 100e3)])
    write_record(tmp_path / "osc.txt", time, clock * rail, rail, np.full_like(time, 1e-6))
    assert post.main(["osc", "--dir", str(tmp_path)]) == 1


# ---------------------------------------------------------------------------
# Slow supply ramp
# ---------------------------------------------------------------------------

def test_high_time_known_answer():
    time = np.arange(0.0, 100e-6, 10e-9)
    supply = ramp_supply(time)
    signal = np.where((time > 20e-6) & (time < 50e-6), supply, 0.0)
    assert measure.high_time(time, signal, supply) == pytest.approx(30e-6, abs=30e-9)


def slow_ramp_record(folder, segments, stop=2e-3, ramp=1e-3):
    time = np.arange(0.0, stop, 10e-9)
    supply = ramp_supply(time, ramp)
    clock = clock_from_frequencies(time, segments) * supply
    init = np.where(time < 40e-6, supply, 0.0)
    write_record(folder / "slow_ramp.txt", time, clock, supply, init)
    write_latch(folder, time, clock, supply)


def test_slow_ramp_settling_from_the_end_of_the_ramp(tmp_path, capsys):
    # 95 kHz until 1.4 ms, 100 kHz after
    slow_ramp_record(tmp_path, [(1.4e-3, 95e3), (2e-3 + 1e-9, 100e3)])
    assert post.main(["slow_ramp", "--dir", str(tmp_path)]) == 0
    values = figures(capsys)
    assert 400 <= values["settle_us"] <= 411
    assert values["init_high_us"] == pytest.approx(40, abs=0.1)
    assert values["short_phases"] == 0


def test_slow_ramp_fails_on_a_dead_clock(tmp_path):
    slow_ramp_record(tmp_path, [(2e-3 + 1e-9, 0.0)])
    assert post.main(["slow_ramp", "--dir", str(tmp_path)]) == 1


def test_slow_ramp_fails_on_a_missing_record(tmp_path):
    assert post.main(["slow_ramp", "--dir", str(tmp_path)]) == 1


def test_slow_ramp_refuses_a_fast_ramp(tmp_path):
    slow_ramp_record(tmp_path, [(2e-3 + 1e-9, 100e3)], ramp=10e-6)
    assert post.main(["slow_ramp", "--dir", str(tmp_path)]) == 1


# ---------------------------------------------------------------------------
# Supply and reset events
# ---------------------------------------------------------------------------

def clock_from_edges(time, edges, rail):
    """Clock that starts low and toggles at each edge time, at the rail's level."""
    toggles = np.searchsorted(np.asarray(edges), time, side="right")
    return np.where(toggles % 2 == 1, rail, 0.0)


def regular_edges(stop, half=5e-6):
    return list(np.arange(half, stop, half))


def ratio_after_event(edges):
    """Shortest phase from 100 us on, against the phases of 250 us to 300 us."""
    time = np.arange(0.0, 300e-6, 5e-9)
    rail = np.full_like(time, VDD)
    clock = clock_from_edges(time, edges, rail)
    return measure.shortest_phase(time, clock, rail, 100e-6, 300e-6, 250e-6)


@pytest.mark.parametrize("cut", [0, 1])
def test_shortest_phase_finds_a_cut_phase_of_either_level(cut):
    edges = regular_edges(300e-6)
    index = edges.index(next(edge for edge in edges if edge > 100e-6)) + cut
    edges[index] -= 3e-6
    assert ratio_after_event(edges) == pytest.approx(0.4, abs=0.002)


def test_shortest_phase_tells_a_factor_of_two():
    # every edge from 150 us on comes 2.5 us early, so one phase is halved
    edges = [edge if edge < 150e-6 else edge - 2.5e-6 for edge in regular_edges(300e-6)]
    assert ratio_after_event(edges) == pytest.approx(0.5, abs=0.002)


def test_shortest_phase_counts_the_phase_in_progress():
    edges = regular_edges(300e-6)
    edges[edges.index(next(edge for edge in edges if edge > 100e-6))] -= 4e-6
    # the cut phase began at 95 us, before the event
    assert ratio_after_event(edges) == pytest.approx(0.2, abs=0.002)


def test_shortest_phase_follows_the_supply():
    time = np.arange(0.0, 300e-6, 5e-9)
    # the clock swings to 1.62 V while the threshold would sit at 0.99 V for 1.98 V
    rail = np.where(time < 100e-6, 1.98, 1.62)
    clock = clock_from_edges(time, regular_edges(300e-6), rail)
    assert measure.shortest_phase(time, clock, rail, 100e-6, 300e-6, 250e-6) > 0.95


def test_shortest_phase_needs_a_settled_window():
    time = np.arange(0.0, 300e-6, 5e-9)
    rail = np.full_like(time, VDD)
    clock = clock_from_edges(time, regular_edges(200e-6), rail)
    with pytest.raises(MeasureError):
        measure.shortest_phase(time, clock, rail, 100e-6, 300e-6, 250e-6)


@pytest.mark.parametrize("frequency_hz", [97e3, 103e3])
def test_recovery_time_known_answer(frequency_hz):
    time = np.arange(0.0, 400e-6, 5e-9)
    rail = np.full_like(time, VDD)
    clock = clock_from_frequencies(time, [(100e-6, 100e3), (160e-6, frequency_hz), (400e-6 + 1e-9, 100e3)]) * rail
    settle = measure.recovery_time(time, clock, rail, 100e-6, 400e-6)
    # the last period off frequency ends at the first rising edge after 160 us
    assert 55e-6 <= settle <= 72e-6


def test_recovery_time_zero_when_undisturbed():
    time = np.arange(0.0, 400e-6, 5e-9)
    rail = np.full_like(time, VDD)
    clock = clock_from_frequencies(time, [(400e-6 + 1e-9, 100e3)]) * rail
    assert measure.recovery_time(time, clock, rail, 100e-6, 400e-6) == 0.0


def test_recovery_time_fails_when_never_settled():
    time = np.arange(0.0, 400e-6, 5e-9)
    rail = np.full_like(time, VDD)
    clock = clock_from_frequencies(time, [(100e-6, 100e3), (380e-6, 90e3), (400e-6 + 1e-9, 100e3)]) * rail
    with pytest.raises(MeasureError):
        measure.recovery_time(time, clock, rail, 100e-6, 400e-6)


def supply_step_record(folder, segments):
    time = np.arange(0.0, 800e-6, 5e-9)
    rail = np.interp(time, [0, 10e-6, 150e-6, 450e-6, 550e-6, 551e-6, 670e-6, 671e-6, 800e-6],
                     [0, 1.62, 1.62, 1.98, 1.98, 1.62, 1.62, 1.98, 1.98])
    clock = clock_from_frequencies(time, segments) * rail
    write_record(folder / "supply_step.txt", time, clock, rail)
    write_latch(folder, time, clock, rail)


@pytest.mark.parametrize("order", [(30e-6, 10e-6), (10e-6, 30e-6)])
def test_supply_step_reports_the_slower_recovery(tmp_path, capsys, order):
    # 5% slow for 30 us after one step and for 10 us after the other
    supply_step_record(tmp_path, [(550e-6, 100e3), (550e-6 + order[0], 95e3), (670e-6, 100e3),
                                  (670e-6 + order[1], 95e3), (800e-6 + 1e-9, 100e3)])
    assert post.main(["supply_step", "--dir", str(tmp_path)]) == 0
    values = figures(capsys)
    assert values["settle_ramp_us"] == 0
    assert 30 <= values["settle_us"] <= 42
    assert values["unexplained_changes"] == 0


def test_supply_step_fails_on_a_short_record(tmp_path):
    time = np.arange(0.0, 700e-6, 5e-9)
    rail = np.full_like(time, 1.62)
    clock = clock_from_frequencies(time, [(700e-6 + 1e-9, 100e3)]) * rail
    write_record(tmp_path / "supply_step.txt", time, clock, rail)
    write_latch(tmp_path, time, clock, rail)
    assert post.main(["supply_step", "--dir", str(tmp_path)]) == 1


def test_brownout_fails_on_a_missing_record(tmp_path):
    assert post.main(["brownout", "--dir", str(tmp_path)]) == 1


def test_a_wobble_at_half_supply_is_one_edge():
    time, clock, supply, cmpa, cmpb, arm = latch_waves()
    # a slow rise held at half the supply for 20 ns while the supply ripples
    # by 2 mV, as an edge under ARM does, crosses half the supply three times
    moment = measure.crossings(time, clock, VDD / 2, 1)[10]
    inside = (time > moment) & (time < moment + 20e-9)
    clock = np.where(inside, VDD / 2, clock)
    supply = np.where(inside, VDD + 2e-3 * np.sin(time * 2e9), supply)
    rises, falls = measure.clock_edges(time, clock, supply)
    assert len(rises) == 28 and len(falls) == 28
    assert measure.unexplained_changes(time, clock, supply, cmpa, cmpb, arm) == 0
