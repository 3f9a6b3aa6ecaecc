#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot_vco.py  VCO tuning curves from the vco_curves table
#------------------------------------------------------------------------------
"""Plot frequency against vtune for every band.

Usage: plot_vco.py [TABLE] [PNG]
TABLE is the vco_tuning.txt written by bench/vco_curves.spice (columns band,
vtune_v, f_ghz, amp_v); PNG defaults to vco_tuning.png beside this script.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    curves = {}
    with open(path) as table:
        header = table.readline().split()
        if header[:3] != ["band", "vtune_v", "f_ghz"]:
            raise SystemExit(f"{path}: unexpected header {header}")
        for number, line in enumerate(table, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 3:
                raise SystemExit(f"{path}:{number}: missing field")
            band, vtune, frequency = int(fields[0]), float(fields[1]), float(fields[2])
            curves.setdefault(band, []).append((vtune, frequency))
    if not curves:
        raise SystemExit(f"{path}: no rows")
    return curves


def main():
    table = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("vco_tuning.txt")
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).with_name("vco_tuning.png")
    curves = read_table(table)

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    colours = plt.get_cmap("viridis")
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([p[0] for p in points], [p[1] for p in points],
                  color=colours(band / 15), marker=".", linewidth=1)
        axes.annotate(str(band), points[-1], xytext=(3, 0), textcoords="offset points",
                      fontsize=7, va="center")

    axes.axhspan(7.8, 8.2, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0.28, 0.96)
    axes.set_title("VCO tuning, every band, schematic at typical", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main()
