#!/usr/bin/env python3
#------------------------------------------------------------------------------
# plot_coldstart.py  cold start trajectory of the loop model
#------------------------------------------------------------------------------
# usage: plot_coldstart.py COLDSTART.csv OUT.png "TITLE"
# The CSV is written by `letdiv-model PARAMS coldstart --csv COLDSTART.csv`.

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

if len(sys.argv) != 4:
    sys.exit("usage: plot_coldstart.py COLDSTART.csv OUT.png TITLE")
source, out, title = sys.argv[1:]

needed = ["time_us", "vtune_v", "frequency_ghz", "phase_error_ps", "band", "lock"]
with open(source) as stream:
    reader = csv.DictReader(stream)
    missing = [name for name in needed if name not in (reader.fieldnames or [])]
    if missing:
        sys.exit(f"plot_coldstart.py: {source} lacks {', '.join(missing)}")
    rows = list(reader)
if len(rows) < 2:
    sys.exit(f"plot_coldstart.py: no rows in {source}")

time = [float(row["time_us"]) for row in rows]
figure, (frequency_axis, vtune_axis, phase_axis) = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=100)
vtune_axis.sharex(frequency_axis)

frequency_axis.plot(time, [float(row["frequency_ghz"]) for row in rows], linewidth=1)
frequency_axis.set_ylabel("VCO (GHz)")
band_axis = frequency_axis.twinx()
band_axis.step(time, [int(row["band"]) for row in rows], where="post", color="tab:gray", linewidth=0.8)
band_axis.set_ylabel("band", color="tab:gray")

vtune_axis.plot(time, [float(row["vtune_v"]) for row in rows], linewidth=1)
vtune_axis.set_ylabel("vtune (V)")

# Phase error exists once the dividers are released, so the last
# microseconds before lock get their own time axis.
locked = [t for t, row in zip(time, rows) if row["lock"] == "1"]
phase = [(t, float(row["phase_error_ps"])) for t, row in zip(time, rows) if row["phase_error_ps"]]
start = (locked[0] if locked else time[-1]) - 1.5
shown = [(t, e) for t, e in phase if t >= start]
if shown:
    phase_axis.plot(*zip(*shown), linewidth=1)
    phase_axis.set_xlim(start, shown[-1][0])
phase_axis.set_ylabel("phase error (ps)")
phase_axis.set_ylim(-150, 150)
phase_axis.set_xlabel("time from reset (us)")
vtune_axis.set_xlabel("time from reset (us)")
for axis in (frequency_axis, vtune_axis, phase_axis):
    axis.grid(True, linewidth=0.3)
    if locked:
        axis.axvline(locked[0], color="tab:green", linewidth=0.8)

frequency_axis.set_title(title, fontsize=9)
figure.tight_layout()
figure.savefig(out)
