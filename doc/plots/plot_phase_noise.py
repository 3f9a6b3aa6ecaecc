#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot_phase_noise.py  loop-shaped phase noise of the model's jitter estimate
#------------------------------------------------------------------------------
# usage: plot_phase_noise.py JITTER.csv OUT.png "TITLE"
# The CSV is written by `letdiv-model PARAMS jitter --csv JITTER.csv`.

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

if len(sys.argv) != 4:
    sys.exit("usage: plot_phase_noise.py JITTER.csv OUT.png TITLE")
source, out, title = sys.argv[1:]

with open(source) as stream:
    reader = csv.DictReader(stream)
    columns = [name for name in reader.fieldnames if name.endswith("_dbc_hz")]
    if not columns or "f_hz" not in reader.fieldnames:
        sys.exit(f"plot_phase_noise.py: {source} has no f_hz and _dbc_hz columns")
    rows = list(reader)
if len(rows) < 2:
    sys.exit(f"plot_phase_noise.py: no rows in {source}")

frequency = [float(row["f_hz"]) for row in rows]
figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
for name in columns:
    label = name.removesuffix("_dbc_hz")
    width = 2 if label == "total" else 1
    axis.semilogx(frequency, [float(row[name]) for row in rows], linewidth=width, label=label)
axis.set_xlabel("offset frequency (Hz)")
axis.set_ylabel("phase noise at 1.6 GHz (dBc/Hz)")
axis.set_title(title, fontsize=9)
axis.grid(True, which="both", linewidth=0.3)
axis.legend(fontsize=8)
figure.tight_layout()
figure.savefig(out)
