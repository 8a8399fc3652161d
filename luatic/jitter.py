# ----------------------------------------------------------------------------
# jitter.py  period and cycle jitter estimate from .noise runs
# ----------------------------------------------------------------------------
"""Estimate the period and cycle-to-cycle jitter of CLK at code 25.

    python3 -m luatic.jitter              as a signoff command bench
    python3 -m luatic.jitter plot FOLDER PNG

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the figures are an estimate from .noise runs at the operating
points of the oscillator, weighted by the way each source reaches the edges.
A transient of the macro at the same code gives the half period and the
ramp slope.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from luatic import measure, trim
from luatic.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

# Lower end of every integral. A record of 1 s (1e5 periods) is what a
# jitter measurement holds, and slower wander is frequency drift. Flicker
# noise makes the period figures grow as this falls.
LOW_HZ = 1.0
# log grid fine enough to follow the window responses, which ripple every
# 1/T in frequency, up to 1 GHz
GRID_POINTS = 2_000_000

VREF_V = 0.5
# the code that the noise deck's trim sources hold
CODE = 25

# The integrator moves VTH by CS/CINT of the peak error at each transfer.
LOOP_SHARE = 0.25
# CS is one 7.07 um square MIM unit
SAMPLING_AREA_UM2 = 7.07 ** 2
CAP_DENSITY = {"typical": 2.0e-15, "low": 1.78e-15, "high": 2.23e-15}

# Each transfer leaves kT/C on CS twice (sample switch opening against CA,
# transfer switch opening against SUM), and CS passes that charge to CINT.
TRANSFER_KTC_COUNT = 2

# xhigh parts of the string and the node below each, inside luatic_vi
XHIGH_DROPS = [("top", "xres.fx"), ("xres.t5", "xres.h5"), ("xres.t4", "xres.h4"),
               ("xres.t3", "xres.h3"), ("xres.t2", "xres.h2"), ("xres.t1", "xres.h1"),
               ("xres.t0", "xres.h0")]

# sweeps
# The ramp current and VTH stop at 100 MHz, where the window response has
# fallen as 1/f^2 and the EA output has rolled off. The comparator runs to
# 1 GHz and is integrated over its whole first-stage response instead of a
# brick-wall bandwidth, because that stage decides the crossing.
SWEEP = "dec 20 0.1 100meg"
SWEEP_LOW_HZ = 0.1
COMPARATOR_SWEEP = "dec 20 1 1g"
COMPARATOR_LOW_HZ = 1.0
CHECK_LOW_HZ = 1e3

# The ramp capacitance from AC is printed beside the one that the transient
# implies. It is read on the core at the ramp's own rate, because the node
# reads some 8% higher at 1 kHz.
RAMP_RATE_HZ = 100e3
COPY_RATE_HZ = 10e6

SOURCES = ["ramp_current", "resistor_xhigh", "comparator", "threshold", "reset_ktc", "transfer_ktc"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def vi_node(name, instance="xvi"):
    return f"v({instance}.{name})"


def control(stage1):
    xhigh = " + ".join(f"{vi_node(top)} - {vi_node(bottom)}" for top, bottom in XHIGH_DROPS)
    sweep = SWEEP
    lines = [
        ".control",
        "set num_threads=1",
        "op",
        "let vr_v = v(xvi.top)",
        "let vr2_v = v(xvi2.top)",
        "let vr3_v = v(xvi3.top)",
        f"let xhigh_v = {xhigh}",
        "let copy_a_a = abs(i(via))",
        "let copy_b_a = abs(i(vib))",
        "let sum_offset_mv = (v(xcore3.sum) - v(vref))*1000",
        "let vth_v = v(vth3)",
        f"let stage1_v = v({stage1})",
        "let checkx_v = v(checkx)",
        "let checkh_v = v(checkh)",
    ]
    for name in ["vr_v", "vr2_v", "vr3_v", "xhigh_v", "copy_a_a", "copy_b_a", "sum_offset_mv", "vth_v",
                 "stage1_v", "checkx_v", "checkh_v"]:
        lines.append(f'echo "{name} = $&{name}"')
    # ngspice numbers the noise plots after the ac plots, so every noise run
    # comes first, and the records check their own sweeps
    lines += [
        "",
        "* copy A and the difference of the copies",
        f"noise v(sensea) vrefs {sweep}",
        "wrdata copy_a.txt noise1.onoise_spectrum",
        f"noise v(sensea,senseb) vrefs {sweep}",
        "wrdata copy_difference.txt noise3.onoise_spectrum",
        "",
        "* VTH in hold",
        f"noise v(vth3) vrefs {sweep}",
        "wrdata threshold.txt noise5.onoise_spectrum noise5.inoise_spectrum",
        "alter @vrefs[acmag] = 0",
        "",
        "* comparator A, first stage",
        "alter @vcas[acmag] = 1",
        f"noise v({stage1}) vcas {COMPARATOR_SWEEP}",
        "wrdata comparator.txt noise7.onoise_spectrum noise7.inoise_spectrum",
        "",
        "* resistor checks",
        "alter @vcas[acmag] = 0",
        "alter @icheckx[acmag] = 1",
        "noise v(checkx) icheckx dec 1 1k 10k",
        "wrdata check_xhigh.txt noise9.onoise_spectrum",
        "alter @icheckx[acmag] = 0",
        "alter @icheckh[acmag] = 1",
        "noise v(checkh) icheckh dec 1 1k 10k",
        "wrdata check_high.txt noise11.onoise_spectrum",
        "alter @icheckh[acmag] = 0",
        "",
        "* ramp capacitance on the core at the ramp's own rate, and on the copy",
        "* above the V-I loop, whose response hides it below 1 MHz",
        "alter @vcas[acmag] = 1",
        "alter @via[acmag] = 1",
        f"ac lin 1 {RAMP_RATE_HZ:g} {RAMP_RATE_HZ:g}",
        f"let ramp_core_f = abs(imag(i(vcas)))/(2*pi*{RAMP_RATE_HZ:g})",
        'echo "ramp_core_f = $&ramp_core_f"',
        f"ac lin 1 {COPY_RATE_HZ:g} {COPY_RATE_HZ:g}",
        f"let ramp_copy_f = abs(imag(i(via)))/(2*pi*{COPY_RATE_HZ:g})",
        'echo "ramp_copy_f = $&ramp_copy_f"',
        "alter @vcas[acmag] = 0",
        "alter @via[acmag] = 0",
        "",
        "* string noise current to copy A",
        "alter @iresx[acmag] = 1",
        f"ac {sweep}",
        "wrdata string_transfer.txt v(sensea)",
        "alter @iresx[acmag] = 0",
        "",
        "* VREF to VTH in hold",
        "alter @vrefs[acmag] = 1",
        f"ac {sweep}",
        "wrdata threshold_gain.txt v(vth3)",
        "",
        "* Every analysis solves its own operating point, by gmin or source",
        "* stepping at some corners, so the last one is read again.",
        "op",
        "let vr_end_v = v(xvi.top)",
        f"let stage1_end_v = v({stage1})",
        "let vth_end_v = v(vth3)",
        'echo "vr_end_v = $&vr_end_v"',
        'echo "stage1_end_v = $&stage1_end_v"',
        'echo "vth_end_v = $&vth_end_v"',
        ".endc",
    ]
    return "\n".join(lines)


def stage1_node(netlist_text):
    """First-stage output of comparator A, flat in the extracted core."""
    if re.search(r"\bxcmpa_stage1\b", netlist_text):
        return "xcore2.xcmpa_stage1"
    if re.search(r"^\.subckt\s+luatic_cmp\b", netlist_text, re.M | re.I):
        return "xcore2.xcmpa.stage1"
    raise MeasureError("no first stage of comparator A in the netlist")


def deck(header, netlist):
    stage1 = stage1_node(Path(netlist).read_text())
    body = (ROOT / "bench" / "jitter_noise.spice").read_text()
    return "\n".join([
        "* jitter noise runs at code 25",
        f".include {header}",
        f".include {netlist}",
        body,
        control(stage1),
        ".end",
        ""])


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

VALUE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", re.I)

OPERATING_POINT_TOLERANCE_V = 1e-6
OPERATING_POINT = ["vr_v", "vr2_v", "vr3_v", "xhigh_v", "copy_a_a", "copy_b_a", "sum_offset_mv", "vth_v",
                   "stage1_v", "checkx_v", "checkh_v", "ramp_core_f", "ramp_copy_f",
                   "vr_end_v", "stage1_end_v", "vth_end_v"]


def read_values(text, names=OPERATING_POINT):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the log has no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"the log has no finite {', '.join(bad)}")
    return found


def spectrum(path, vectors=1, low_hz=None):
    """Frequency and density columns of a noise record, which must be positive.

    low_hz is the start of the sweep that the record must come from.
    """
    frequency_hz, columns = measure.load_record(path, vectors)
    if low_hz is not None and not math.isclose(frequency_hz[0], low_hz, rel_tol=1e-6):
        raise MeasureError(f"{path}: sweep starts at {frequency_hz[0]:g} Hz, not {low_hz:g} Hz")
    for column in columns:
        if np.iscomplexobj(column) or np.any(column <= 0):
            raise MeasureError(f"{path}: a noise density is complex, zero or negative")
    return frequency_hz, columns


def transfer(path):
    frequency_hz, (gain,) = measure.load_record(path, 1)
    if not np.iscomplexobj(gain):
        raise MeasureError(f"{path}: transfer is not complex")
    return frequency_hz, gain


# ---------------------------------------------------------------------------
# Weights
# ---------------------------------------------------------------------------
# A half period ends when its ramp reaches VTH, so it takes the charge
# error of its own window over I and the threshold error at its own crossing
# over the slope. A clock period is two halves (ramp A, then ramp B), and the
# cycle-to-cycle jitter is the difference of two periods.

def window(frequency_hz, length):
    """Power response of the integral of a current over a window of this length."""
    return (np.sin(np.pi * frequency_hz * length) / (np.pi * frequency_hz)) ** 2


def next_period(frequency_hz, period):
    """Power response of a period's difference from the next."""
    return 4 * np.sin(np.pi * frequency_hz * period) ** 2


def loop_response(rotation, share=LOOP_SHARE):
    """Threshold error at a crossing to the half period, through the integrator.

    The loop samples the peak that the crossing leaves, so it removes a
    threshold error of the comparator at low frequency.
    """
    delay = np.exp(-1j * rotation)
    return (1 - delay) / (1 - (1 - share) * delay)


def edge_filters(rotation):
    """Half periods to a period and to the difference of two periods."""
    delay = np.exp(-1j * rotation)
    period = 1 + delay
    return period, period * (1 - delay ** 2)


def sampled_weight(rotation, response):
    """Power weight of a source sampled at every crossing, given its response.

    response(rotation) filters the sequence of crossing samples.
    """
    return np.abs(response(rotation)) ** 2


def alternate_weight(rotation, response):
    """As sampled_weight, for two equal sources that take turns (A then B).

    Samples of different comparators are uncorrelated, so only the lags of
    even count survive, which halves the sum of the response at rotation and
    at rotation + pi.
    """
    return 0.5 * (np.abs(response(rotation)) ** 2 + np.abs(response(rotation + np.pi)) ** 2)


def white_sequence_sum(response, count=2000):
    """Sum of squares of a response's taps, for a white sequence of steps."""
    rotation = np.linspace(0, 2 * np.pi, count, endpoint=False)
    return float(np.mean(np.abs(response(rotation)) ** 2))


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def grid(high_hz, low_hz=LOW_HZ, points=GRID_POINTS):
    return np.geomspace(low_hz, high_hz, points)


def on_grid(frequency_hz, density, fine):
    """Log-log interpolation of a power density, zero outside its sweep."""
    if np.any(density <= 0):
        raise MeasureError("a power density is zero or negative")
    values = np.exp(np.interp(np.log(fine), np.log(frequency_hz), np.log(density)))
    values[(fine < frequency_hz[0]) | (fine > frequency_hz[-1])] = 0.0
    return values


def complex_on_grid(frequency_hz, gain, fine):
    real = np.interp(np.log(fine), np.log(frequency_hz), gain.real)
    imaginary = np.interp(np.log(fine), np.log(frequency_hz), gain.imag)
    return real + 1j * imaginary


def integrate(fine, values):
    return float(np.trapezoid(values, fine))


def current_jitter(fine, common, private, current, half):
    """Period and cycle variances (s^2) from ramp current densities (A^2/Hz).

    common is the density that both copies share, private that of each
    copy's own devices; the common part is integrated over the whole period.
    """
    period = 2 * half
    shaped = common * window(fine, period) + 2 * private * window(fine, half)
    return (integrate(fine, shaped) / current ** 2,
            integrate(fine, shaped * next_period(fine, period)) / current ** 2)


def comparator_jitter(fine, density, slope, half, share=LOOP_SHARE):
    """Period and cycle variances from one comparator's input density (V^2/Hz)."""
    rotation = 2 * np.pi * fine * half
    period_response = lambda angle: edge_filters(angle)[0] * loop_response(angle, share)
    cycle_response = lambda angle: edge_filters(angle)[1] * loop_response(angle, share)
    return (integrate(fine, density * alternate_weight(rotation, period_response)) / slope ** 2,
            integrate(fine, density * alternate_weight(rotation, cycle_response)) / slope ** 2)


def threshold_jitter(fine, density, hold_gain, slope, half, share=LOOP_SHARE):
    """Period and cycle variances from the EA noise referred to VREF (V^2/Hz).

    In hold the EA puts its noise on VTH with the gain hold_gain (complex,
    1 + the summing node's capacitance over CINT in band). Each transfer
    forces the summing node to VREF plus that noise, through the same EA
    bandwidth, and the integrator corrects the peak against it, so the loop
    passes the noise at unit gain at low frequency and hold_gain above.
    density must already carry the comparator's own response.
    """
    rotation = 2 * np.pi * fine * half
    delay = np.exp(-1j * rotation)
    in_band = hold_gain[0].real
    response = hold_gain * (1 - share * (1 - 1 / in_band) * delay / (1 - (1 - share) * delay))
    period_filter, cycle_filter = edge_filters(rotation)
    return (integrate(fine, density * np.abs(period_filter * response) ** 2) / slope ** 2,
            integrate(fine, density * np.abs(cycle_filter * response) ** 2) / slope ** 2)


def reset_jitter(temperature_k, capacitance, slope):
    """Each ramp starts from the kT/C that its reset switch leaves."""
    variance = BOLTZMANN * temperature_k / capacitance / slope ** 2
    return 2 * variance, 4 * variance


def transfer_jitter(temperature_k, sampling, slope, share=LOOP_SHARE):
    """Charge noise that each transfer leaves in CINT, through the loop."""
    integrating = sampling / share
    step = TRANSFER_KTC_COUNT * BOLTZMANN * temperature_k * sampling / integrating ** 2
    delay_response = lambda angle: np.exp(-1j * angle) / (1 - (1 - share) * np.exp(-1j * angle))
    period = white_sequence_sum(lambda angle: edge_filters(angle)[0] * delay_response(angle))
    cycle = white_sequence_sum(lambda angle: edge_filters(angle)[1] * delay_response(angle))
    return step * period / slope ** 2, step * cycle / slope ** 2


def cap_corner(header_text):
    match = re.search(r"res_\w+?__cap_(typical|low|high)", header_text)
    if not match:
        raise MeasureError("the header names no capacitor corner")
    return match[1]


def resistor_share(folder, name, resistance_v, kelvin):
    """Share of 4kTR that .noise gives a resistor carrying 1 uA."""
    _, (density,) = spectrum(folder / name, 1, CHECK_LOW_HZ)
    resistance = resistance_v / 1e-6
    return float(np.median(density ** 2)) / (4 * BOLTZMANN * kelvin * resistance)


def estimate(folder, values, kelvin, cap, frequency_hz):
    """Variances of period and cycle by source, and the figures on the way.

    frequency_hz is the clock frequency of a transient of the macro. The
    ramp starts from 0 V at each latch edge and the loop holds its sampled
    peak at VREF, so the slope at the crossing is VREF over the half period.
    """
    figures = {}
    current = 0.5 * (values["copy_a_a"] + values["copy_b_a"])
    small_signal = values["ramp_core_f"] + values["ramp_copy_f"]
    half = 0.5 / frequency_hz
    slope = VREF_V / half
    capacitance = current / slope
    figures.update(ramp_current_na=current * 1e9, ramp_cap_pf=capacitance * 1e12,
                   ramp_cap_ac_pf=small_signal * 1e12, slope_v_per_us=slope * 1e-6,
                   half_period_us=half * 1e6, freq_ac_khz=current / (2 * small_signal * VREF_V) * 1e-3)

    # resistor check
    share_xhigh = resistor_share(folder, "check_xhigh.txt", values["checkx_v"], kelvin)
    share_high = resistor_share(folder, "check_high.txt", values["checkh_v"], kelvin)
    figures.update(noise_share_xhigh=share_xhigh, noise_share_high=share_high)
    if share_high < 0.9:
        raise MeasureError(f"res_high_po gives {share_high:.2f} of 4kTR in .noise; "
                           "add it by hand before using this estimate")

    # ramp current
    fine = grid(100e6)
    frequency_hz, (copy_a,) = spectrum(folder / "copy_a.txt", 1, SWEEP_LOW_HZ)
    _, (difference,) = spectrum(folder / "copy_difference.txt", 1, SWEEP_LOW_HZ)
    total = on_grid(frequency_hz, copy_a ** 2, fine)
    private = on_grid(frequency_hz, difference ** 2, fine) / 2
    common = np.clip(total - private, 0, None)
    variances = {"ramp_current": current_jitter(fine, common, private, current, half)}

    # res_xhigh_po, which .noise leaves silent: its series noise 4kT Rx
    # drives the string's Norton current 4kT Rx / R^2 through the V-I loop
    resistance = values["vr_v"] / current
    xhigh = values["xhigh_v"] / current
    norton = (1 - share_xhigh) * 4 * BOLTZMANN * kelvin * xhigh / resistance ** 2
    transfer_hz, gain = transfer(folder / "string_transfer.txt")
    resistor = norton * on_grid(transfer_hz, np.abs(gain) ** 2, fine)
    variances["resistor_xhigh"] = current_jitter(fine, resistor, np.zeros_like(fine), current, half)
    added = norton * np.abs(np.interp(np.log(frequency_hz), np.log(transfer_hz), np.abs(gain))) ** 2
    np.savetxt(folder / "current_spectra.txt",
               np.column_stack([frequency_hz, copy_a ** 2, difference ** 2 / 2, added]),
               header="frequency_hz copy_a2_per_hz private_a2_per_hz xhigh_a2_per_hz")
    figures.update(string_mohm=resistance * 1e-6, xhigh_share=xhigh / resistance,
                   xhigh_noise_pa=math.sqrt(norton) * 1e12)

    # comparator
    # Its first stage sets the bandwidth: the later stages' noise is divided
    # by its gain, and a threshold error reaches the decision only through
    # its response, which is also applied to the noise on VTH below.
    fine_wide = grid(1e9)
    frequency_hz, (output, referred) = spectrum(folder / "comparator.txt", 2, COMPARATOR_LOW_HZ)
    gain = output / referred
    response = (gain / gain[0]) ** 2
    density = on_grid(frequency_hz, output ** 2, fine_wide) / gain[0] ** 2
    variances["comparator"] = comparator_jitter(fine_wide, density, slope, half)
    figures.update(comparator_gain=gain[0], comparator_bw_khz=measure_bandwidth(frequency_hz, gain) / 1e3,
                   comparator_noise_bw_khz=integrate(fine_wide, on_grid(frequency_hz, response, fine_wide)) / 1e3,
                   comparator_noise_uv=math.sqrt(integrate(fine_wide, density)) * 1e6)

    # error amplifier on VTH
    comparator_response = on_grid(frequency_hz, response, fine)
    frequency_hz, (output, referred) = spectrum(folder / "threshold.txt", 2, SWEEP_LOW_HZ)
    gain_hz, hold_gain = transfer(folder / "threshold_gain.txt")
    density = on_grid(frequency_hz, referred ** 2, fine) * comparator_response
    variances["threshold"] = threshold_jitter(fine, density, complex_on_grid(gain_hz, hold_gain, fine),
                                              slope, half)
    figures.update(hold_gain=float(np.interp(math.log(1e3), np.log(gain_hz), np.abs(hold_gain))),
                   vth_noise_uv=math.sqrt(integrate(fine, on_grid(frequency_hz, output ** 2, fine))) * 1e6,
                   vth_noise_seen_uv=math.sqrt(integrate(fine, on_grid(frequency_hz, output ** 2, fine)
                                                         * comparator_response)) * 1e6)

    # switched capacitors
    sampling = CAP_DENSITY[cap] * SAMPLING_AREA_UM2
    variances["reset_ktc"] = reset_jitter(kelvin, capacitance, slope)
    variances["transfer_ktc"] = transfer_jitter(kelvin, sampling, slope)
    return variances, figures


def measure_bandwidth(frequency_hz, gain):
    """Frequency at which a gain magnitude falls 3 dB below its first value."""
    level = np.abs(gain) / abs(gain[0])
    below = np.nonzero(level < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the comparator gain does not fall 3 dB inside the sweep")
    point = below[0]
    return float(np.exp(np.interp(1 / math.sqrt(2), [level[point], level[point - 1]],
                                  [math.log(frequency_hz[point]), math.log(frequency_hz[point - 1])])))


def report(variances, figures):
    print("jitter: an estimate from .noise at the operating points, since ngspice has no periodic noise "
          "analysis; res_xhigh_po noise and the switches' kT/C are added by hand")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    for source in SOURCES:
        period, cycle = variances[source]
        print(f"period_{source}_ps = {math.sqrt(period) * 1e12:.0f}")
        print(f"cycle_{source}_ps = {math.sqrt(cycle) * 1e12:.0f}")
    period = sum(variances[source][0] for source in SOURCES)
    cycle = sum(variances[source][1] for source in SOURCES)
    for source in SOURCES:
        print(f"period_share_{source}_pct = {100 * variances[source][0] / period:.3g}")
    print(f"period_jitter_ps = {math.sqrt(period) * 1e12:.0f}")
    print(f"cycle_jitter_ps = {math.sqrt(cycle) * 1e12:.0f}")
    clock_period = 2 * figures["half_period_us"] * 1e-6
    print(f"period_jitter_ppm = {math.sqrt(period) / clock_period * 1e6:.4g}")


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run(folder, header, netlist):
    path = folder / "jitter_noise.sp"
    path.write_text(deck(header, netlist))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / "jitter_noise.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)|simulation\(s\) aborted", log, re.M):
        raise MeasureError("ngspice failed, see jitter_noise.log")
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise MeasureError("the noise runs did not use the sparse solver, see jitter_noise.log")
    return read_values(log)


def check_operating_point(values):
    for name in ("vr_v", "vr2_v", "vr3_v"):
        if not 0.4 <= values[name] <= 0.6:
            raise MeasureError(f"{name} = {values[name]:.4g}: the resistor model left its operating point")
    for name in ("vr", "stage1", "vth"):
        if abs(values[f"{name}_end_v"] - values[f"{name}_v"]) > OPERATING_POINT_TOLERANCE_V:
            raise MeasureError(f"{name}_v moved from {values[f'{name}_v']:.6g} to "
                               f"{values[f'{name}_end_v']:.6g} V between the first and last solves")
    if abs(values["sum_offset_mv"]) > 10:
        raise MeasureError(f"the summing node sits {values['sum_offset_mv']:.3g} mV from VREF")


def main():
    try:
        header = trim.environment("SIGNOFF_HEADER")
        netlist = trim.environment("SIGNOFF_NETLIST")
        folder = Path(trim.environment("SIGNOFF_DIR"))
        kelvin = float(trim.environment("SIGNOFF_TEMP")) + 273.15
        values = run(folder, header, netlist)
        check_operating_point(values)
        frequency_hz = trim.simulate(CODE, folder, header, netlist)
        variances, figures = estimate(folder, values, kelvin, cap_corner(Path(header).read_text()),
                                      frequency_hz)
    except MeasureError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print(f"vr_v = {values['vr_v']:.5g}")
    print(f"sum_offset_mv = {values['sum_offset_mv']:.4g}")
    report(variances, figures)
    return 0


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def plot(folder, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(folder) / "current_spectra.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable record ({error})") from None
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected four columns")
    frequency_hz, total, private, added = data.T
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.loglog(frequency_hz, np.sqrt(total + added) * 1e15, label="ramp copy A, total")
    axes.loglog(frequency_hz, np.sqrt(total) * 1e15, label="devices that .noise covers")
    axes.loglog(frequency_hz, np.sqrt(private) * 1e15, label="copy A's own devices")
    axes.loglog(frequency_hz, np.sqrt(added) * 1e15, label="res_xhigh_po, added by hand")
    axes.set_ylim(bottom=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("current noise (fA/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "plot":
        try:
            plot(sys.argv[2], sys.argv[3])
        except MeasureError as error:
            print(f"jitter plot: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    sys.exit(main())
