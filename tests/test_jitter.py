# ----------------------------------------------------------------------------
# test_jitter.py  known-answer tests of the jitter estimate
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from luatic import jitter
from luatic.measure import MeasureError

CURRENT = 120e-9
SLOPE = 0.1e6
HALF = 5e-6
SHARE = jitter.LOOP_SHARE


def white_grid(top_hz, points=400_000):
    return np.geomspace(1.0, top_hz, points)


def periods(halves):
    """Clock periods (ramp A then ramp B) and their differences."""
    count = len(halves) // 2 * 2
    period = halves[:count:2] + halves[1:count:2]
    return period, np.diff(period)


# ---------------------------------------------------------------------------
# Ramp current
# ---------------------------------------------------------------------------

def test_white_common_current():
    density = 1e-26
    fine = white_grid(1e9)
    period, cycle = jitter.current_jitter(fine, np.full_like(fine, density), np.zeros_like(fine),
                                          CURRENT, HALF)
    # white noise integrated over a period T: S T / 2 over I^2
    expected = density * 2 * HALF / 2 / CURRENT ** 2
    assert period == pytest.approx(expected, rel=0.01)
    assert cycle == pytest.approx(2 * expected, rel=0.01)


def test_white_private_current_matches_common():
    density = 1e-26
    fine = white_grid(1e9)
    common = jitter.current_jitter(fine, np.full_like(fine, density), np.zeros_like(fine), CURRENT, HALF)
    private = jitter.current_jitter(fine, np.zeros_like(fine), np.full_like(fine, density), CURRENT, HALF)
    assert private[0] == pytest.approx(common[0], rel=0.01)
    assert private[1] == pytest.approx(common[1], rel=0.01)


def test_slow_common_current_cancels_in_cycle():
    # noise far below the clock moves neighbouring periods alike
    fine = white_grid(1e9)
    density = np.where(fine < 1e3, 1e-22, 0.0)
    period, cycle = jitter.current_jitter(fine, density, np.zeros_like(fine), CURRENT, HALF)
    assert cycle < 1e-2 * period


# ---------------------------------------------------------------------------
# Sampled sources against a simulation of the loop
# ---------------------------------------------------------------------------

def simulate_loop(threshold, summing, share=SHARE):
    """Half periods from threshold errors at each crossing, through the integrator.

    summing is the error that the transfer compares the peak against.
    """
    correction = 0.0
    halves = np.empty(len(threshold))
    for index, (error, reference) in enumerate(zip(threshold, summing)):
        halves[index] = (correction + error) / SLOPE
        correction -= share * (correction + error - reference)
    return periods(halves)


def flat_density(sigma, top_hz):
    fine = white_grid(top_hz)
    return fine, np.full_like(fine, sigma ** 2 / top_hz)


def test_comparator_white_against_simulation():
    sigma = 1e-4
    random = np.random.default_rng(1)
    samples = random.normal(0.0, sigma, 200_000)
    period, cycle = simulate_loop(samples, np.zeros_like(samples))
    fine, density = flat_density(sigma, 200 / HALF)
    estimate = jitter.comparator_jitter(fine, density, SLOPE, HALF)
    assert estimate[0] == pytest.approx(np.var(period), rel=0.03)
    assert estimate[1] == pytest.approx(np.var(cycle), rel=0.03)
    # the loop leaves white crossing noise at two crossings per period
    assert estimate[0] == pytest.approx(2 * sigma ** 2 / SLOPE ** 2, rel=0.02)


def test_comparator_drift_removed_by_loop():
    fine = white_grid(1e9)
    density = np.where(fine < 100, 1e-6, 0.0)
    period, _ = jitter.comparator_jitter(fine, density, SLOPE, HALF)
    # without the loop the drift would give 4 * 1e-4 V^2 over the slope squared
    assert period < 1e-3 * 4e-4 / SLOPE ** 2


@pytest.mark.parametrize("gain", [1.0, 2.0])
def test_threshold_white_against_simulation(gain):
    sigma = 1e-4
    random = np.random.default_rng(2)
    samples = random.normal(0.0, sigma, 200_000)
    period, cycle = simulate_loop(gain * samples, samples)
    fine, density = flat_density(sigma, 200 / HALF)
    estimate = jitter.threshold_jitter(fine, density, np.full(len(fine), gain, complex), SLOPE, HALF)
    assert estimate[0] == pytest.approx(np.var(period), rel=0.03)
    assert estimate[1] == pytest.approx(np.var(cycle), rel=0.03)


def test_threshold_drift_passes():
    # slow EA noise moves the peak that the loop holds, at unit gain
    fine = white_grid(1e9)
    density = np.where(fine < 10, 1e-8, 0.0)
    period, _ = jitter.threshold_jitter(fine, density, np.full(len(fine), 2.0, complex), SLOPE, HALF)
    expected = 4 * integrate_flat(fine, density) / SLOPE ** 2
    assert period == pytest.approx(expected, rel=0.01)


def integrate_flat(fine, density):
    return float(np.trapezoid(density, fine))


def test_transfer_against_simulation():
    kelvin = 300.0
    sampling = 0.1e-12
    step = math.sqrt(jitter.TRANSFER_KTC_COUNT * jitter.BOLTZMANN * kelvin * sampling) / (sampling / SHARE)
    random = np.random.default_rng(3)
    steps = random.normal(0.0, step, 200_000)
    correction = 0.0
    halves = np.empty(len(steps))
    for index, value in enumerate(steps):
        halves[index] = correction / SLOPE
        correction = (1 - SHARE) * correction + value
    period, cycle = periods(halves)
    estimate = jitter.transfer_jitter(kelvin, sampling, SLOPE)
    assert estimate[0] == pytest.approx(np.var(period), rel=0.03)
    assert estimate[1] == pytest.approx(np.var(cycle), rel=0.03)


def test_reset():
    period, cycle = jitter.reset_jitter(300.0, 1e-12, SLOPE)
    single = jitter.BOLTZMANN * 300.0 / 1e-12 / SLOPE ** 2
    assert period == pytest.approx(2 * single)
    assert cycle == pytest.approx(4 * single)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def log_text(**changes):
    values = {name: 1.0 for name in jitter.OPERATING_POINT}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def test_values_read():
    found = jitter.read_values(log_text(vr_v=0.4996))
    assert found["vr_v"] == 0.4996


def test_missing_value_fails():
    text = "\n".join(line for line in log_text().splitlines() if not line.startswith("xhigh_v"))
    with pytest.raises(MeasureError, match="xhigh_v"):
        jitter.read_values(text)


@pytest.mark.parametrize("value", ["nan", "garbled"])
def test_bad_value_fails(value):
    with pytest.raises(MeasureError):
        jitter.read_values(log_text(vr_v=value))


def test_false_operating_point_fails():
    values = jitter.read_values(log_text(vr_v=230.0, vr2_v=0.5, vr3_v=0.5, vr_end_v=230.0,
                                         sum_offset_mv=0.0))
    with pytest.raises(MeasureError, match="operating point"):
        jitter.check_operating_point(values)


def test_moved_operating_point_fails():
    values = jitter.read_values(log_text(vr_v=0.5, vr2_v=0.5, vr3_v=0.5, vr_end_v=0.5, stage1_v=0.6,
                                         stage1_end_v=1.7, vth_v=0.5, vth_end_v=0.5, sum_offset_mv=0.0))
    with pytest.raises(MeasureError, match="stage1"):
        jitter.check_operating_point(values)


def write_spectrum(path, frequency_hz, *columns):
    data = []
    for column in columns:
        data += [frequency_hz, column]
    np.savetxt(path, np.column_stack(data))


def test_spectrum_of_another_sweep_fails(tmp_path):
    frequency_hz = np.geomspace(1.0, 1e9, 10)
    write_spectrum(tmp_path / "copy_a.txt", frequency_hz, np.full(10, 1e-13))
    with pytest.raises(MeasureError, match="sweep starts"):
        jitter.spectrum(tmp_path / "copy_a.txt", 1, jitter.SWEEP_LOW_HZ)


def test_negative_density_fails(tmp_path):
    frequency_hz = np.geomspace(0.1, 1e8, 10)
    density = np.full(10, 1e-13)
    density[3] = -1e-13
    write_spectrum(tmp_path / "copy_a.txt", frequency_hz, density)
    with pytest.raises(MeasureError):
        jitter.spectrum(tmp_path / "copy_a.txt", 1, jitter.SWEEP_LOW_HZ)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        jitter.spectrum(tmp_path / "copy_a.txt")


def test_comparator_node():
    assert jitter.stage1_node("X3 xcmpa_stage1 VTH t VDD p") == "xcore2.xcmpa_stage1"
    assert jitter.stage1_node(".subckt luatic_cmp VDD VSS INP INN IBIAS OUT") == "xcore2.xcmpa.stage1"
    with pytest.raises(MeasureError):
        jitter.stage1_node(".subckt luatic_core VDD VSS")


def test_cap_corner():
    assert jitter.cap_corner(".include x/res_high__cap_high.spice") == "high"
    with pytest.raises(MeasureError):
        jitter.cap_corner(".include x/models.spice")
