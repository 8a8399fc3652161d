# ----------------------------------------------------------------------------
# plots.py  datasheet curves from model and start-up runs
# ----------------------------------------------------------------------------
"""Plot the datasheet's curves.

    python3 -m luatic.plots --model FOLDER [FOLDER ...] --startup FOLDER --out doc/plots

Each model folder is a run folder of the model bench at one corner (it holds
curves_*.csv); the start-up folder is a run folder of the startup bench.
"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from luatic import measure  # noqa: E402

SOURCE_MODEL = "real-number model on block runs of the extracted core and the schematics (make datasheet-plots)"
SOURCE_STARTUP = "transistors, extracted core, tt, 1.8 V, 27 C (make datasheet-plots)"


def read(path):
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


CORNER_LABELS = {
    "tt": "tt, 1.8 V",
    "ss_cold": "ss, 1.62 V, R and C high",
    "ff_hot": "ff, 1.98 V, R and C low",
}


def corner_of(folder):
    name = Path(folder).name
    return CORNER_LABELS.get(name, name)


def finish(figure, path, source):
    figure.text(0.01, 0.01, f"Source: {source}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def temperature(folders, out):
    figure, axis = plt.subplots(figsize=(7.0, 3.4))
    for folder in folders:
        rows = read(Path(folder) / "curves_temperature.csv")
        line, = axis.plot([row["temp_c"] for row in rows], [row["freq_khz"] for row in rows],
                          label=f"{corner_of(folder)}")
        axis.plot([row["temp_c"] for row in rows], [row["freq_sim_khz"] for row in rows],
                  linestyle="--", color=line.get_color(), linewidth=0.8)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Frequency (kHz)")
    axis.set_title("Frequency at code 25 against temperature", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, title="solid: card coefficient, dashed: as simulated", title_fontsize=6,
                loc="upper left", bbox_to_anchor=(1.01, 1.0))
    finish(figure, out / "freq_temperature.png", SOURCE_MODEL)


def supply(folders, out):
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    for folder in folders:
        rows = read(Path(folder) / "curves_supply.csv")
        nominal = min(rows, key=lambda row: abs(row["vdd_v"] - 1.8))["freq_khz"]
        axis.plot([row["vdd_v"] for row in rows], [100 * (row["freq_khz"] / nominal - 1) for row in rows],
                  label=corner_of(folder))
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("Deviation from 1.8 V (%)")
    axis.set_title("Frequency at code 25 against supply", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, out / "freq_supply.png", SOURCE_MODEL)


def code(folders, out):
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    for folder in folders:
        rows = read(Path(folder) / "curves_code.csv")
        axis.plot([row["code"] for row in rows], [row["freq_khz"] for row in rows], label=corner_of(folder))
    axis.axhline(100, color="0.5", linewidth=0.6)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("Frequency (kHz)")
    axis.set_title("Frequency against trim code at 27 C", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, out / "freq_code.png", SOURCE_MODEL)


def startup(folder, out):
    time, (clock, rail) = measure.load_record(Path(folder) / "startup.txt", 2)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.2, 4.6))
    shown = time <= 60e-6
    upper.plot(time[shown] * 1e6, rail[shown], label="VDD", linewidth=0.9)
    upper.plot(time[shown] * 1e6, clock[shown], label="CLK", linewidth=0.7)
    upper.set_xlabel("Time (us)")
    upper.set_ylabel("Voltage (V)")
    upper.set_title("Start-up after a 10 us supply ramp", fontsize=9)
    upper.grid(alpha=0.3)
    upper.legend(fontsize=7, loc="upper right")

    rising = measure.rising_edges(time, clock, float(rail[-1]) / 2, 12e-6)
    periods = rising[1:] - rising[:-1]
    lower.plot(rising[1:] * 1e6, 1e-3 / periods, linewidth=0.8)
    lower.set_xlabel("Time (us)")
    lower.set_ylabel("Frequency (kHz)")
    lower.set_title("Frequency of each period", fontsize=9)
    lower.grid(alpha=0.3)
    finish(figure, out / "startup.png", SOURCE_STARTUP)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--model", nargs="+", required=True)
    parser.add_argument("--startup", required=True)
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    temperature(args.model, out)
    supply(args.model, out)
    code(args.model, out)
    startup(args.startup, out)


if __name__ == "__main__":
    main()
