#!/usr/bin/env bash
#------------------------------------------------------------------------------
# model.sh  block characterisation and loop model at one corner
#------------------------------------------------------------------------------

set -euo pipefail

root=$(pwd)

# measure KIND ARGS: one measurement of bench/analysis/model_bench.py
measure() {
    PYTHONPATH="$root/bench" python3 -m analysis.model_bench "$@"
}

# plan NAME: a constant of the frequency plan
plan() {
    PYTHONPATH="$root/bench" python3 -c "from analysis import plan; print(plan.$1)"
}

dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
vcc=${SIGNOFF_VCC:?}
temp=${SIGNOFF_TEMP:?}
coil_scale=${SIGNOFF_COIL_SCALE:?}
corner=${SIGNOFF_CORNER:?}
out=$(mkdir -p "${1:-$dir}" && cd "${1:-$dir}" && pwd)
model=$root/build/bin/letdiv-model

# stimulus of the loop
f_ref=$(plan REFERENCE_HZ)
n_div=$(plan DIVIDE_RATIO)
f_target=$(plan TARGET_HZ)
t_step=2.5p

work=$out/model_runs
rm -rf "$work"
mkdir -p "$work"
cd "$work"
cp "$root"/bench/model/*.spice .
params=$out/model_params.txt
: > cpu.txt

# MODEL_PARAMS_ONLY=step writes only the keys that the model's step mode
# reads, for the loop bench, and skips the drift, noise, DAC and kicked VCO
# runs; MODEL_PARAMS_ONLY=1 stops before the loop model.
step_only=$([ "${MODEL_PARAMS_ONLY:-0}" = step ] && echo 1 || echo 0)

measure deck-times "$f_ref" "$n_div" "$f_target" "$coil_scale" "$temp" > times.figures

#------------------------------------------------------------------------------
# runs and figures
#------------------------------------------------------------------------------

# setup: the corner, the cells, the coil and the lock point for every deck
setup() {
    {
        echo ".include \"$header\""
        echo ".include \"$netlist\""
        echo ".include \"$root/spice/coil.spice\""
        echo ".param vtune_lock=${vtune_lock:-0.6} f_ref=$f_ref f_lock=$f_target"
        [ -z "${tank_amp:-}" ] || echo ".param tank_cm=$tank_cm tank_amplitude=$tank_amp tank_r=$tank_r"
        [ -z "${gm_code:-}" ] || for bit in 0 1 2 3; do echo ".param gm_bit$bit=$(( (gm_code >> bit) & 1 ))"; done
    } > model_setup.spice
}

# simulate NAME DECK: one ngspice run, failing on any error or fallback
simulate() {
    local name=$1 deck=$2
    TIMEFORMAT=%U
    if ! { time ngspice -b "$deck" > "$name.log" 2>&1; } 2> "$name.cpu"; then
        echo "model.sh: ngspice failed in run $name, see $work/$name.log" >&2
        exit 2
    fi
    if ! measure run-log "$name.log" > /dev/null; then
        echo "model.sh: ngspice reported an error or fallback in run $name, see $work/$name.log" >&2
        exit 2
    fi
    echo "$name $(cat "$name.cpu")" >> cpu.txt
}

# figure FILE NAME: a number printed as NAME = number in FILE, or failure
figure() {
    local found
    found=$(awk -v key="$2" '$1 == key && $2 == "=" {print $3}' "$1" | tail -n 1)
    if [[ ! $found =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "model.sh: no figure $2 in $1" >&2
        exit 2
    fi
    echo "$found"
}

setup

#------------------------------------------------------------------------------
# VCO: bands at 0.3 and 0.9 V, one run each with a vtune step
#------------------------------------------------------------------------------

# Six bands are simulated and the other ten follow from the bank's law,
# 1/f^2 linear in the four bits, because all sixteen cost more than the
# bench's CPU budget. Each band starts from its kick at 0.3 V and steps to
# 0.9 V at 1.15 ns, and the last 0.45 ns of each level is measured.
: > vco.figures
bands="0 1 2 4 8 15"
echo "* no kicks" > vco_kicks.spice
measure vco-runs bands "$t_step" $bands > vco_runs.spice
simulate vco_bands vco.spice

for band in $bands; do
    measure frequency "vco_band$band.txt" 0.7e-9:1.15e-9 1.45e-9:1.9e-9 > "band$band.figures"
    echo "$band $(figure "band$band.figures" f0_hz) $(figure "band$band.figures" f1_hz)"
done > bands.txt
measure band-law bands.txt > bank.figures

#------------------------------------------------------------------------------
# VCO: shape of the calibrated band on the taps
#------------------------------------------------------------------------------

# shape BAND: one run a tap into vco_shape.figures, every band's ends beside it
# Each tap is its own run from its own operating point, because the
# varactor's AC-coupled gates lag a vtune step within a run by far more than
# a dwell, which read the middle of the curve 13% flat at typical.
shape() {
    local tap
    for tap in 3 4 5 6 7 8 9; do
        measure vco-runs level "$1" "0.$tap" 1.9n "vco_shape_t$tap.txt" - tank > vco_runs.spice
        simulate "vco_shape_b${1}_t$tap" vco.spice
        echo "f$(( tap - 3 ))_hz = $(figure <(measure frequency "vco_shape_t$tap.txt" 0.7e-9:1.9e-9) f0_hz)"
    done > "shape_b$1.figures"
    measure vco-table bank.figures "shape_b$1.figures" "$1" > vco_shape.figures
}

# calibrate FIGURES ATTEMPT: the logic's calibration on the model's VCO alone
calibrate() {
    if ! "$model" "$1" calibrate > "calibrate$2.figures" 2> "calibrate$2.log"; then
        echo "model.sh: the logic's calibration failed on $1, see $work/calibrate$2.log" >&2
        exit 2
    fi
    figure "calibrate$2.figures" calibrate_band
}

# The band, lock voltage and pump code are those that the logic's own
# calibration reaches on the model, which needs the shape of the band it
# keeps. The first calibration runs on the bank's ends with a straight tuning
# line, and the calibration is run again on each new band's measured shape
# until the band it keeps is the one whose shape was taken.
[ -x "$model" ] || { echo "model.sh: $model is not built (make model)" >&2; exit 2; }
measure vco-table bank.figures straight 0 > vco_straight.figures
band_lock=$(calibrate vco_straight.figures 0)
for attempt in 1 2 3; do
    shape "$band_lock"
    calibrated=$(calibrate vco_shape.figures "$attempt")
    [ "$calibrated" = "$band_lock" ] && break
    band_lock=$calibrated
done
if [ "$calibrated" != "$band_lock" ]; then
    echo "model.sh: the calibrated band still moves after three shapes (last $band_lock)" >&2
    exit 2
fi
cp "calibrate$attempt.figures" calibrate.figures
grep -E '^vco_' vco_shape.figures >> vco.figures
vtune_lock=$(figure calibrate.figures calibrate_vtune_v)
kvco=$(figure calibrate.figures calibrate_kvco_mhz_per_v)
gm_code=$(figure calibrate.figures calibrate_gm_code)
setup

#------------------------------------------------------------------------------
# VCO: drift from 105 C to -40 C, and return from standby, at the lock point
#------------------------------------------------------------------------------

# Only the drift runs override the corner temperature. The wake run raises
# rf_enable from a settled standby and is read against its own last window,
# a microsecond later. A run started from the operating point is no reference,
# because its tank starts from rest as after a wake.
if [ "$step_only" = 0 ]; then
    for hot_cold in 105 -40; do
        measure vco-runs level "$band_lock" "$vtune_lock" 1.15n "vco_temp$hot_cold.txt" "$hot_cold" tank > vco_runs.spice
        simulate "vco_temp$hot_cold" vco.spice
    done
    measure vco-drift vco_temp105.txt vco_temp-40.txt 0.7e-9:1.15e-9 >> vco.figures
    measure vco-runs wake "$band_lock" "$vtune_lock" vco_wake.txt > vco_runs.spice
    simulate vco_wake vco.spice
    measure wake vco_wake.txt > wake.figures
fi

#------------------------------------------------------------------------------
# VCO: impulse sensitivity at the lock point, kicked against unkicked
#------------------------------------------------------------------------------

# 8 kicks of 10 fC, three periods apart, each a 1/8 period later in phase
kicks=$(figure times.figures kicks)
kick_charge=10e-15
period=$(figure times.figures period_s)
t_kick=$(figure times.figures t_kick_s)
t_isf=$(figure times.figures t_isf_s)
isf_runs() { measure vco-runs level "$band_lock" "$vtune_lock" "$t_isf" "$1" - all; }
# The step mode needs only the tank's level, which the quiet run gives.
if [ "$step_only" = 0 ]; then
    measure kick-source "$t_kick" "$period" "$kicks" "$kick_charge" 1 > vco_kicks.spice
    isf_runs vco_kicked.txt > vco_runs.spice
    simulate vco_kicked vco.spice
fi
measure kick-source "$t_kick" "$period" "$kicks" "$kick_charge" 0 > vco_kicks.spice
isf_runs vco_quiet.txt > vco_runs.spice
simulate vco_quiet vco.spice
if [ "$step_only" = 0 ]; then
    measure isf vco_kicked.txt vco_quiet.txt "$t_kick" "$period" "$kicks" "$kick_charge" \
        "$(figure times.figures coil_l_h)" > isf.figures
else
    measure tank vco_quiet.txt "$t_kick" "$period" > isf.figures
fi
echo "* no kicks" > vco_kicks.spice

#------------------------------------------------------------------------------
# VCO: device noise at bias points across the cycle
#------------------------------------------------------------------------------

# the tank's own level, through its parallel resistance at Q = 10
tank_cm=$(figure isf.figures tank_cm_v)
tank_amp=$(figure isf.figures tank_amplitude_v)
tank_r=$(figure times.figures tank_r_ohm)
setup
if [ "$step_only" = 0 ]; then
    measure vco-runs noise "$tank_amp" > noise_runs.spice
    {
        echo ".param tank_swing=0 vtune_level=$vtune_lock"
        for bit in 0 1 2 3; do echo ".param band_bit$bit=$(( (band_lock >> bit) & 1 ))"; done
    } > vco_noise_params.spice
    simulate vco_noise vco_noise.spice
    # the coil's differential L and series R at this temperature, from spice/coil.spice
    measure vco-noise isf.figures "$f_target" "$(figure times.figures coil_l_h)" "$(figure times.figures coil_r_ohm)" "$temp" \
        $(for p in 0 1 2 3 4 5 6 7; do echo "vco_noise$p.txt"; done) > vco_noise.figures
fi

#------------------------------------------------------------------------------
# loop filter, small signal at the lock vtune
#------------------------------------------------------------------------------

simulate filter filter.spice
measure filter filter_ac.txt > filter.figures

#------------------------------------------------------------------------------
# sampler and gm pump: tank-level sine sliding 1/6 VCO period a cycle
#------------------------------------------------------------------------------

# The pump code is the one the calibration chose.
echo ".param f_tank=$(figure times.figures f_sliding_hz) t_stop=$(figure times.figures sliding_stop_s)" > sampler_params.spice
simulate sampler sampler.spice
measure sampler sampler_tran.txt "$f_ref" 1 "$vdd" > sampler.figures

#------------------------------------------------------------------------------
# sampler and gm pump: tank-level sine at two fixed phases, as in lock
#------------------------------------------------------------------------------

# In the sliding run the pump current lags the held voltage (the pump's pole
# is near one reference cycle and the hold capacitors keep a share of the
# last sample), so its slope is a third to a half of the pump's gm. The
# loop's bandwidth is far below these poles, so gain and gm come from the
# settled current at two phases either side of the held zero, 6 cycles
# each, after 6 cycles in which the sampler leaves its operating point.
clocked_swing=0.03
clocked_start=$(figure times.figures clocked_start_s)
clocked_segment=$(figure times.figures clocked_segment_s)
measure clocked-phases sampler.figures "$n_div" "$f_ref" "$clocked_swing" > phases.figures
phase_zero=$(figure phases.figures phase_zero)
{
    echo ".param f_tank=f_lock t_start=$clocked_start t_segment=$clocked_segment"
    echo ".param phase_a=$(figure phases.figures phase_a) phase_b=$(figure phases.figures phase_b)"
} > clocked_params.spice
simulate clocked clocked.spice
measure clocked clocked_tran.txt "$f_ref" "$vdd" "$clocked_start" "$clocked_segment" clocked_record.txt > clocked.figures

# the pump's delay and pole and the hold's carry, from both steps at once
measure dynamics clocked_record.txt > dynamics.figures

#------------------------------------------------------------------------------
# gm pump: every code at two held voltages; FLL pump up and down
#------------------------------------------------------------------------------

pump_dwell=100e-9
{
    echo ".param dwell=$pump_dwell"
    measure pump-source "$gm_code" "$pump_dwell" "$(figure sampler.figures hold_cm_v)" "$vdd"
} > pump_params.spice
simulate pumps pumps.spice
measure pumps pumps_tran.txt "$gm_code" "$pump_dwell" pump_noise.txt > pumps.figures

#------------------------------------------------------------------------------
# vtune_dac: ladder steps, comparator offset, ladder drift
#------------------------------------------------------------------------------

if [ "$step_only" = 0 ]; then
    simulate dac dac.spice
    measure dac dac_ladder.raw dac_drift.txt dac_above.txt dac_below.txt "$(figure dac.log above_dv)" \
        "$(figure dac.log below_dv)" "$vdd" 2.8e-9 > dac.figures
fi

#------------------------------------------------------------------------------
# sampler noise, tracking at the tank's common mode
#------------------------------------------------------------------------------

if [ "$step_only" = 0 ]; then
    simulate sampler_noise sampler_noise.spice
    measure sampler-noise sampler_noise.txt "$f_ref" > sampler_noise.figures
fi

#------------------------------------------------------------------------------
# PFD windows: steady offsets of the divided edge against the reference
#------------------------------------------------------------------------------

# The step mode runs without the logic, so it needs no PFD window. The
# chain's delay from the tank to the divided edge at the PFD is typed in
# from the loop bench's check runs, because no deck of the divider chain
# alone finds an operating point (pending pfd_windows). The offsets run from
# 102 to 420 ps in 6 ps steps, which holds the outer window with set flags on
# both sides at every corner; each is held two cycles after a reset.
pfd_count=54
pfd_step=6e-12
pfd_first=102e-12
pfd_period=2.4e-9
if [ "$step_only" = 0 ]; then
    measure pfd-source "$pfd_period" "$pfd_count" "$pfd_step" "$pfd_first" "$vdd" > pfd_params.spice
    simulate pfd pfd.spice
    chain_delay=$(figure "$root/bench/model/pfd_chain.txt" "${corner}_chain_delay_s")
    measure pfd pfd_tran.txt "$pfd_period" "$pfd_count" "$pfd_step" "$pfd_first" "$vdd" "$f_ref" \
        "$(figure sampler.figures sampler_delay_s)" "$chain_delay" "$period" > pfd.figures
fi

#------------------------------------------------------------------------------
# cml2cmos jitter from .noise at its crossing, and the divider's CML path
#------------------------------------------------------------------------------

if [ "$step_only" = 0 ]; then
    simulate receiver receiver.spice
    measure receiver receiver_ac.txt receiver_noise.txt 1.6e9 0.3 > receiver.figures

    # The divider's own CML path from the clock followers to its output, the
    # XOR at its lower level and three latches, is estimated from the gate
    # table's load and edge; the fast corner takes the typical table.
    cml_table=$root/tables/cml_$([ "$corner" = slow ] && echo slow || echo typical).txt
    measure cml-jitter "$cml_table" "$temp" 600:lower 600:upper 400:upper 400:upper >> receiver.figures
fi

#------------------------------------------------------------------------------
# parameter file
#------------------------------------------------------------------------------

# The source's resistance leaves the tank node a little below the tank's own
# swing, and the detector gain is scaled to that swing. The clocked run
# measures one code, and the others follow the DC law across codes scaled
# by that code's clocked to DC ratio. The DAC's held error takes the
# comparator's offset and the ladder's error at 3 sigma from the table.
measure derive . "$clocked_swing" "$gm_code" "$root/bench/model/dac_mismatch.txt" "$corner" "$step_only" > derived.figures
measure params . "$corner" "$temp" "$step_only" > "$params.tmp"
mv "$params.tmp" "$params"

#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------

{
    awk '$2 == "=" && $1 !~ /^#/' "$params"
    [ "$step_only" = 1 ] || measure printed .
    awk '{s += $2} END {printf "characterisation_cpu_s = %.1f\n", s}' cpu.txt
} | tee printed.txt
[ "$step_only" = 1 ] || [ "${MODEL_PARAMS_ONLY:-0}" = 1 ] && exit 0

#------------------------------------------------------------------------------
# loop model on these parameters
#------------------------------------------------------------------------------

# A mode that fails prints none of its figures, so its rows fail, and the
# other modes still print theirs.
declare -A mode_figure=([bandwidth]=bandwidth_mhz [jitter]=jitter_ps [relock]=relock_ns)
for mode in bandwidth jitter relock; do
    if ! "$model" "$params" "$mode" > "model_$mode.figures" 2> "model_$mode.log"; then
        echo "model.sh: letdiv-model $mode failed, see $work/model_$mode.log" >&2
        continue
    fi
    figure "model_$mode.figures" "${mode_figure[$mode]}" > /dev/null
    # figures that an earlier mode or the characterisation printed are not repeated
    awk 'NR == FNR {seen[$1] = 1; next} !($1 in seen)' printed.txt "model_$mode.figures"
    cat "model_$mode.figures" >> printed.txt
done
