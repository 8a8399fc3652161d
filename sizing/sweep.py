#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep.py  gm/ID, current-density and delay tables from ngspice
# ----------------------------------------------------------------------------
"""Build the sizing tables of the Luatic devices.

Writes build/sizing/DEVICE_CORNER.csv (one row per length and gate bias),
build/sizing/delay_CORNER.csv and build/sizing/summary.txt.
"""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

# process, temperature, supply of the delay table
CORNERS = {
    "tt": ("tt", 27, 1.8),
    "ss": ("ss", -40, 1.62),
    "ff": ("ff", 105, 1.98),
}

# device, polarity, lengths in um
DEVICES = {
    "nfet_01v8": (1, [0.15, 0.35, 0.5, 1, 2, 4, 8]),
    "nfet_01v8_lvt": (1, [0.5, 1, 2, 4, 8]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1, 2, 4, 8, 16]),
    "pfet_01v8": (-1, [0.15, 0.35, 0.5, 1, 2]),
}

WIDTH = 4.0
VDS = 0.6
STEP = 0.01
GM_ID_POINTS = [6, 10, 15, 20]
STARVE_CURRENTS = [10e-9, 30e-9, 100e-9, 300e-9, 1e-6]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def junctions(width):
    """Drain and source area and perimeter of a single-finger device."""
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def device_deck(device, corner, out):
    sign, lengths = DEVICES[device]
    process, temp, _ = CORNERS[corner]
    lines = [f"* {device} at {corner}",
             f".lib {LIBRARY} {process}",
             f".temp {temp}",
             ".option num_threads=1",
             f"vg g 0 0"]
    for index, length in enumerate(lengths):
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(f"xm{index} d{index} g 0 0 sky130_fd_pr__{device} "
                     f"w={WIDTH} l={length} {junctions(WIDTH)}")
    vectors = []
    for index in range(len(lengths)):
        inner = f"m.xm{index}.msky130_fd_pr__{device}"
        vectors += [f"@{inner}[id]", f"@{inner}[gm]", f"@{inner}[gds]", f"@{inner}[cgg]"]
    lines += [".control",
              f"save {' '.join(vectors)}",
              f"dc vg 0 {sign * 1.8} {sign * STEP}",
              f"wrdata {out} {' '.join(vectors)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def delay_deck(corner):
    """Inverter delays: a fan-out-of-four stage and current-starved stages."""
    process, temp, supply = CORNERS[corner]
    inverter = ("xn{n} {o} {i} {s} 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 " + junctions(0.42) + "\n"
                "xp{n} {o} {i} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 " + junctions(0.84) + "\n")
    lines = [f"* delays at {corner}",
             f".lib {LIBRARY} {process}",
             f".temp {temp}",
             ".option num_threads=1",
             f"vdd vdd 0 {supply}",
             f"vin in 0 pulse(0 {supply} 1n 0.1n 0.1n 3u 12u)",
             inverter.format(n=1, i="in", o="a1", s="0"),
             inverter.format(n=2, i="a1", o="a2", s="0")]
    for k in range(4):
        lines.append(inverter.format(n=f"2l{k}", i="a2", o=f"l{k}", s="0"))
    for index, current in enumerate(STARVE_CURRENTS):
        # starved stage: the pull-down current is set by a mirrored source
        lines.append(f"ib{index} vdd g{index} {current}")
        lines.append(f"xmd{index} g{index} g{index} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 {junctions(1)}")
        lines.append(f"xms{index} s{index} g{index} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 {junctions(1)}")
        lines.append(inverter.format(n=f"s{index}", i="a1", o=f"q{index}", s=f"s{index}"))
        lines.append(f"c{index} q{index} 0 20f")
    lines.append(".control")
    lines.append("tran 0.5n 10u")
    lines.append(f"meas tran fo4 trig v(a1) val={supply / 2} rise=1 targ v(a2) val={supply / 2} fall=1")
    for index in range(len(STARVE_CURRENTS)):
        lines.append(f"meas tran starve{index} trig v(a1) val={supply / 2} rise=1 "
                     f"targ v(q{index}) val={supply / 2} fall=1")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(deck_text, path):
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def device_table(device, corner, folder):
    sign, lengths = DEVICES[device]
    raw = folder / f"{device}_{corner}.raw.txt"
    run(device_deck(device, corner, raw), folder / f"{device}_{corner}.sp")
    data = np.loadtxt(raw)
    vgs = sign * data[:, 0]
    rows = []
    for index, length in enumerate(lengths):
        # wrdata writes the sweep beside every vector
        block = data[:, 8 * index: 8 * index + 8]
        current, gm, gds, cgg = (np.abs(block[:, 1]), np.abs(block[:, 3]),
                                 np.abs(block[:, 5]), np.abs(block[:, 7]))
        for point in range(len(vgs)):
            if current[point] < 1e-12:
                continue
            rows.append({
                "l_um": length,
                "vgs_v": round(vgs[point], 4),
                "id_per_sq_a": current[point] / (WIDTH / length),
                "gm_id": gm[point] / current[point],
                "gain": gm[point] / gds[point] if gds[point] > 0 else float("inf"),
                "ft_hz": gm[point] / (2 * np.pi * cgg[point]) if cgg[point] > 0 else 0.0,
            })
    with open(folder / f"{device}_{corner}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return rows


def delay_table(corner, folder):
    log = run(delay_deck(corner), folder / f"delay_{corner}.sp")
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and (parts[0] == "fo4" or parts[0].startswith("starve")):
            values[parts[0]] = float(parts[2])
    expected = ["fo4"] + [f"starve{index}" for index in range(len(STARVE_CURRENTS))]
    missing = [name for name in expected if name not in values]
    if missing:
        sys.exit(f"delay deck at {corner} did not measure {', '.join(missing)}")
    with open(folder / f"delay_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["stage", "current_a", "delay_s"])
        writer.writerow(["fo4", "", f"{values['fo4']:.4g}"])
        for index, current in enumerate(STARVE_CURRENTS):
            writer.writerow(["starved_20f", current, f"{values[f'starve{index}']:.4g}"])
    return values


def at_gm_id(rows, length, target):
    """Current density and gate bias where gm/ID falls through target."""
    points = [row for row in rows if row["l_um"] == length]
    points.sort(key=lambda row: row["vgs_v"])
    # the last crossing is the physical one: leakage bends gm/ID down at very low bias
    for low, high in reversed(list(zip(points, points[1:]))):
        if low["gm_id"] >= target >= high["gm_id"]:
            share = (low["gm_id"] - target) / (low["gm_id"] - high["gm_id"])
            density = np.exp(np.log(low["id_per_sq_a"]) * (1 - share) + np.log(high["id_per_sq_a"]) * share)
            vgs = low["vgs_v"] + share * (high["vgs_v"] - low["vgs_v"])
            gain = low["gain"] + share * (high["gain"] - low["gain"])
            return density, vgs, gain
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    summary = ["Sizing summary: ID per square (W/L = 1), |VGS| and gm/gds at |VDS| = 0.6 V.",
               "Corners: tt 27 C, ss -40 C, ff 105 C; off current at |VDS| = 0.6 V.", ""]
    for device in DEVICES:
        for corner in CORNERS:
            rows = device_table(device, corner, folder)
            summary.append(f"{device} {corner}")
            summary.append(f"  {'L um':>6} " + " ".join(f"{'gm/ID ' + str(t):>26}" for t in GM_ID_POINTS))
            for length in DEVICES[device][1]:
                cells = []
                for target in GM_ID_POINTS:
                    found = at_gm_id(rows, length, target)
                    cells.append(f"{found[0] * 1e9:8.1f}nA {found[1]:5.3f}V {found[2]:6.0f}"
                                 if found else f"{'-':>26}")
                summary.append(f"  {length:>6} " + " ".join(f"{cell:>26}" for cell in cells))
            leakage = []
            for length in DEVICES[device][1]:
                off = [row for row in rows if row["l_um"] == length and row["vgs_v"] == 0]
                leakage.append(f"L {length}: " + (f"{off[0]['id_per_sq_a'] / length * 1e12:.3g} pA/um"
                                                  if off else "under 1 pA"))
            leakage = ", ".join(leakage)
            summary.append(f"  off current at VGS = 0: {leakage}")
            summary.append("")
    summary.append("Inverter delays: nfet_01v8 0.42/0.15 with pfet_01v8 0.84/0.35, at the corner supply.")
    for corner in CORNERS:
        values = delay_table(corner, folder)
        starved = ", ".join(f"{current * 1e9:g} nA {values[f'starve{index}'] * 1e9:.1f} ns"
                            for index, current in enumerate(STARVE_CURRENTS))
        summary.append(f"  {corner}: FO4 {values['fo4'] * 1e12:.0f} ps; starved into 20 fF: {starved}")
    (folder / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    main()
