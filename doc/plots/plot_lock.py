#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot_lock.py  lock transient of the loop bench's settling run
#------------------------------------------------------------------------------
# usage: plot_lock.py RUN_FOLDER OUT.png

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def column(path, name):
    with open(path) as stream:
        return [(float(row["time_s"]), float(row[name])) for row in csv.DictReader(stream)]


folder, out = sys.argv[1], sys.argv[2]
rows = column(f"{folder}/settle.phase.csv", "phase_ps")
if len(rows) < 2:
    sys.exit("plot_lock.py: no phase samples in " + folder)
phases = [phase for _, phase in rows]
cycles = range(len(phases))
final = sum(phases[-8:]) / 8

figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
axis.plot(cycles, phases, marker=".", markersize=3, linewidth=1,
          label="schematic, fitted oscillator stand-in")

# The model counts a VCO ahead of lock as positive, the opposite of the
# phase measure, and is drawn about the settling run's final phase.
model = f"{folder}/model_step.csv"
if os.path.exists(model):
    errors = [error for _, error in column(model, "phase_error_ps")][: len(phases)]
    model_final = sum(errors[-8:]) / 8
    axis.plot(range(len(errors)), [final - (error - model_final) for error in errors],
              linewidth=1, label="C++ model, same start")

axis.axhspan(final - 2, final + 2, color="tab:green", alpha=0.2, label="final +- 2 ps")
axis.set_xlabel("reference cycle")
axis.set_ylabel("phase (ps)")
axis.set_title("Settling run, typical corner", fontsize=9)
axis.grid(True, linewidth=0.3)
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig(out)
