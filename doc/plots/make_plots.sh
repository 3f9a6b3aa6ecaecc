#!/usr/bin/env bash
#------------------------------------------------------------------------------
# make_plots.sh  datasheet plots from the last bench runs
#------------------------------------------------------------------------------
# The tuning curves come from bench/vco_curves.spice, the lock transient from
# the folder of the last `make loop`.

set -euo pipefail
cd "$(dirname "$0")/../.."
python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib

run=$(ls -d build/signoff/letdiv.sim.loop/spec/loop/typical 2>/dev/null || true)
[ -n "$run" ] || { echo "make_plots.sh: no loop run at the typical corner; run make loop first" >&2; exit 2; }
python3 doc/plots/plot_lock.py "$run" doc/plots/lock_transient.png
echo "doc/plots/lock_transient.png written from $run"
echo "doc/plots/vco_tuning.png: run bench/vco_curves.spice by hand, then doc/plots/plot_vco.py"

# model plots at the typical corner's committed parameters
make --no-print-directory model > /dev/null
build/bin/letdiv-model model/params/typical.txt jitter --csv build/jitter.csv > /dev/null
python3 doc/plots/plot_phase_noise.py build/jitter.csv doc/plots/phase_noise.png \
    "Loop model, typical corner (estimate)"
build/bin/letdiv-model model/params/typical.txt coldstart --csv build/coldstart.csv > /dev/null
python3 doc/plots/plot_coldstart.py build/coldstart.csv doc/plots/coldstart.png \
    "Loop model cold start, typical corner"
echo "doc/plots/phase_noise.png and doc/plots/coldstart.png written from model/params/typical.txt"
