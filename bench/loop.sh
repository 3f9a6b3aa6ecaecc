#!/usr/bin/env bash
#------------------------------------------------------------------------------
# loop.sh  closed loop at one corner: settling, check and model runs
#------------------------------------------------------------------------------
# The whole transistor deck costs far more than 30 minutes a corner to settle
# (figure full_settle_cpu_estimate_s), so the specification's two runs stand
# in for it: a settling run with the oscillator and the divider chain replaced
# by stand-ins fitted at this corner (bench/standins), every other block on
# transistors, and ten reference cycles of the whole transistor deck. Decks,
# decisions and figures come from bench/analysis/loop_bench.py.

set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
model=$root/build/bin/letdiv-model
export PYTHONPATH=$root/bench

[ -x "$root/build/bin/letdiv-measure" ] || { echo "loop.sh: letdiv-measure is not built (make tools)" >&2; exit 2; }
cd "$dir"
cp "$root/bench/loop.spice" loop.spice
: > runs.txt

analysis() {
    python3 -m analysis.loop_bench "$@"
}

# progress TEXT: a line that make's follower prints while signoff runs the bench
progress() {
    echo "progress: loop ${SIGNOFF_CORNER:-}: $*" >&2
}

# simulate NAME: one ngspice run of the deck that the analysis writes for NAME
simulate() {
    local name=$1 deck started=$SECONDS
    progress "run $name"
    deck=$(analysis deck "$name") || return 1
    TIMEFORMAT=%U
    if ! { time ngspice -b "$deck" > "$name.log" 2>&1; } 2> "$name.cpu"; then
        echo "loop.sh: ngspice failed in run $name, see $dir/$name.log" >&2
        return 1
    fi
    analysis ran "$name" --wall $(( SECONDS - started ))
}

#------------------------------------------------------------------------------
# model parameters from the block runs
#------------------------------------------------------------------------------

# Only the keys of the model's step mode are used here, so its drift, noise,
# DAC and kicked VCO runs are left out. The model bench prints the figures.
model_params=$dir/model/model_params.txt
progress "model parameters from the block runs"
TIMEFORMAT=%U
if ! { time (cd "$root" && MODEL_PARAMS_ONLY=step bash bench/model.sh "$dir/model" \
        > "$dir/model.figures" 2> "$dir/model.log"); } 2> model.cpu; then
    echo "loop.sh: bench/model.sh failed, see $dir/model.log; no model comparison" >&2
    rm -f "$model_params"
fi
echo "model_params 0 $(tail -n 1 model.cpu)" >> runs.txt
analysis begin --model-params "$model_params"

#------------------------------------------------------------------------------
# fit: band, lock voltage and gain, on the transistor VCO
#------------------------------------------------------------------------------

# Open-loop runs of the transistor VCO, tank, buffer and sampler, one run a
# vtune level, because the varactor's AC-coupled gates take far longer than a
# run to follow a vtune step. The analysis asks for each level that the lock
# fit needs on the model's calibrated band (the calibration's whole band
# search without model parameters), then writes the stand-ins.
while true; do
    name=$(analysis fit-next) || exit 2
    [ -n "$name" ] || break
    simulate "$name" || exit 2
done

#------------------------------------------------------------------------------
# lock point of the stand-in loop, then the settling run
#------------------------------------------------------------------------------

simulate sweep || exit 2
analysis lockpoint || exit 2

# The settling run stops at the first check between chunks that finds its
# last window settled, or at its cycle cap.
simulate settle || exit 2
analysis settle-figures || exit 2

#------------------------------------------------------------------------------
# model against the settling run
#------------------------------------------------------------------------------

if [ ! -x "$model" ]; then
    echo "loop.sh: no $model, so no model comparison" >&2
elif step=$(analysis model-step-args); then
    # word splitting of the arguments is meant here
    # shellcheck disable=SC2086
    if "$model" $step --csv model_step.csv > model_step.figures 2> model_step.log; then
        analysis model-compare || echo "loop.sh: the model comparison failed" >&2
    else
        echo "loop.sh: the model's step run failed, see $dir/model_step.log" >&2
    fi
fi

#------------------------------------------------------------------------------
# check run: whole transistor deck near the lock point, ten reference cycles
#------------------------------------------------------------------------------

# Each figure of the check run stands alone: one that can't be measured is
# left out, so its row fails, and the others are still printed. The tank
# starts from the open-loop runs' charge kick, so the crossing of the run
# nearest the lock voltage places the reference.
#
# Held start: source stepping finds no operating point of the whole deck (the
# strobe copy has no DC state of its own), so the deck first ramps its
# supplies from zero with gear at long steps, the reference still, the
# dividers in reset and the gm pump off. The check run's operating point then
# holds every node of the IP at that state except those of the tank, the
# VCO, the gm pump and C2, which it solves. With held_start=0 both steps are
# left out and the check run solves its own operating point.
held_start=1
check_ready=1
if [ "$held_start" = 1 ]; then
    simulate start && analysis held-state || check_ready=0
fi
if [ "$check_ready" = 1 ] && analysis check-place && simulate check; then
    analysis check-figures || echo "loop.sh: some figures of the check run are missing" >&2
else
    echo "check_ran = 0"
fi
analysis cpu
