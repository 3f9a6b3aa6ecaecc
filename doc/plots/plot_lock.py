#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot_lock.py  lock transient of the loop bench's settling run
#------------------------------------------------------------------------------
# usage: plot_lock.py RUN_FOLDER OUT.png

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

folder, out = sys.argv[1], sys.argv[2]
with open(f"{folder}/settle.phase.csv") as stream:
    rows = [(float(row["time_s"]) * 1e9, float(row["phase_ps"])) for row in csv.DictReader(stream)]
if len(rows) < 2:
    sys.exit("plot_lock.py: no phase samples in " + folder)
times, phases = zip(*rows)
final = sum(phases[-8:]) / 8

figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
axis.plot(times, phases, marker=".", linewidth=1)
axis.axhspan(final - 2, final + 2, color="tab:green", alpha=0.2, label="final +- 2 ps")
axis.set_xlabel("time (ns)")
axis.set_ylabel("phase error (ps)")
axis.set_title("Settling run, typical corner (schematic, fitted oscillator stand-in)", fontsize=9)
axis.grid(True, linewidth=0.3)
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig(out)
