#!/usr/bin/env python3
"""Plot the DCO tuning curves that the dco bench writes."""

import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the dco bench's run folder, or its dco_tuning.csv")
    parser.add_argument("png", nargs="?", default="doc/plots/dco_tuning.png")
    parser.add_argument("--title", default="DCO tuning, typical corner, schematic")
    args = parser.parse_args()

    source = Path(args.run)
    if source.is_dir():
        source = source / "dco_tuning.csv"
    curves = defaultdict(list)
    with open(source, newline="") as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((int(row["code"]), float(row["out_ghz"])))
    if not curves:
        raise SystemExit(f"{source} holds no rows")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([code for code, _ in points], [freq for _, freq in points], marker="o", markersize=2,
                  linewidth=1, label=f"band {band}")
    for target in (0.8, 1.6):
        axes.axhline(target, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("code")
    axes.set_ylabel("output frequency (DCO / 2), GHz")
    axes.set_title(args.title, fontsize=10)
    axes.set_xlim(0, 511)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
