#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot.py  plots of the sizing tables
# ----------------------------------------------------------------------------
"""Plot gm/ID against current per square for the analog devices at tt."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]


def read(path):
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/sizing")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    figure, axes = plt.subplots(1, len(DEVICES), figsize=(10, 3.2), sharey=True)
    for axis, device in zip(axes, DEVICES):
        rows = read(Path(args.tables) / f"{device}_tt.csv")
        for length in sorted({row["l_um"] for row in rows}):
            points = [row for row in rows if row["l_um"] == length and row["id_per_sq_a"] > 1e-11]
            axis.semilogx([row["id_per_sq_a"] for row in points], [row["gm_id"] for row in points],
                          label=f"L {length:g}")
        axis.set_title(f"{device}, tt, 27 C", fontsize=9)
        axis.set_xlabel("ID per square (A)")
        axis.grid(True, which="both", alpha=0.3)
        axis.set_xlim(1e-10, 1e-4)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[-1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "gm_id_tt.png", dpi=80)


if __name__ == "__main__":
    main()
