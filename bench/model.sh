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
# runs.
step_only=0
[ "${MODEL_PARAMS_ONLY:-0}" = step ] && step_only=1

calc() { python3 -c "import math; print($1)"; }

#------------------------------------------------------------------------------
# runs and figures
#------------------------------------------------------------------------------

# setup: the corner, the cells and the coil for every deck
setup() {
    {
        echo ".include \"$header\""
        echo ".include \"$netlist\""
        echo ".include \"$root/spice/coil.spice\""
        echo ".param vtune_lock=${vtune_lock:-0.6} f_ref=$f_ref"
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
    if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|no simulations run|singular matrix|gmin stepping failed.*source stepping failed' "$name.log"; then
        echo "model.sh: ngspice reported an error in run $name, see $work/$name.log" >&2
        exit 2
    fi
    if grep -q 'Transient op started' "$name.log"; then
        echo "model.sh: the operating point of run $name needed the transient fallback" >&2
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

# bits BAND: band bits of the VCO deck
bits() {
    local band=$1
    echo "alterparam band_bit0=$(( band & 1 ))"
    echo "alterparam band_bit1=$(( (band >> 1) & 1 ))"
    echo "alterparam band_bit2=$(( (band >> 2) & 1 ))"
    echo "alterparam band_bit3=$(( (band >> 3) & 1 ))"
}

# control: start of a run list
control() {
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "option numdgt=12"
}

setup

#------------------------------------------------------------------------------
# VCO: bands at 0.3 and 0.9 V, one run each with a vtune step
#------------------------------------------------------------------------------

# Six bands are simulated and the other ten follow from the bank's law,
# 1/f^2 linear in the four bits, because all sixteen cost more than the
# bench's CPU budget. The fit's worst miss on the simulated bands is printed.
# Each band starts from its kick at 0.3 V and steps to 0.9 V at 1.15 ns, and
# the last 0.45 ns of each level (three VCO periods or more) is measured.
: > vco.figures
bands="0 1 2 4 8 15"
echo "* no kicks" > vco_kicks.spice
{
    control
    echo "alterparam t_first=1.15n"
    echo "alterparam dwell=1n"
    echo "alterparam level0=0.3"
    for level in 1 2 3 4 5 6; do echo "alterparam level$level=0.9"; done
    for band in $bands; do
        bits "$band"
        echo "reset"
        echo "tran $t_step 1.9n"
        echo "wrdata vco_band$band.txt v(coil_p,coil_n)"
        echo "destroy all"
    done
    echo "quit"
    echo ".endc"
} > vco_runs.spice
simulate vco_bands vco.spice

for band in $bands; do
    measure frequency "vco_band$band.txt" 0.7e-9:1.15e-9 1.45e-9:1.9e-9 > "band$band.figures"
    echo "$band $(figure "band$band.figures" f0_hz) $(figure "band$band.figures" f1_hz)"
done > bands.txt
measure band-law bands.txt > bank.figures
grep -E '^vco_f_(lo|hi)_hz_b' bank.figures > bank_bands.figures

#------------------------------------------------------------------------------
# VCO: shape of the calibrated band on the taps
#------------------------------------------------------------------------------

# shape BAND: one run a tap, the band's own ends from them, into vco_shape.figures
# Each tap is its own run from its own operating point, because the
# varactor's AC-coupled gates lag a vtune step within a run by far more than
# a dwell, which read the middle of the curve 13% flat at typical.
shape() {
    local band=$1 tap f f_lo f_hi
    for tap in 3 4 5 6 7 8 9; do
        {
            control
            bits "$band"
            for level in 0 1 2 3 4 5 6; do echo "alterparam level$level=0.$tap"; done
            echo "reset"
            echo "tran $t_step 1.9n"
            echo "wrdata vco_shape_t$tap.txt v(coil_p,coil_n)"
            echo "quit"
            echo ".endc"
        } > vco_runs.spice
        simulate "vco_shape_b${band}_t$tap" vco.spice
        echo "f$(( tap - 3 ))_hz = $(figure <(measure frequency "vco_shape_t$tap.txt" 0.7e-9:1.9e-9) f0_hz)"
    done > "shape_b$band.figures"
    f_lo=$(figure "shape_b$band.figures" f0_hz)
    f_hi=$(figure "shape_b$band.figures" f6_hz)
    {
        echo "f_ref_hz = $f_ref"
        echo "n_div = $n_div"
        grep -vE "^vco_f_(lo|hi)_hz_b$band " bank_bands.figures
        echo "vco_f_lo_hz_b$band = $f_lo"
        echo "vco_f_hi_hz_b$band = $f_hi"
        echo "vco_band_lock = $band"
        for tap in 3 4 5 6 7 8 9; do
            f=$(figure "shape_b$band.figures" "f$(( tap - 3 ))_hz")
            calc "f'vco_shape_t$tap = {($f - $f_lo) / ($f_hi - $f_lo):.6f}'"
        done
    } > vco_shape.figures
}

# The band, lock voltage and pump code are those that the logic's own
# calibration reaches on the model, which needs the shape of the band it
# keeps. The first calibration runs on the bank's ends with a straight tuning
# line, and the calibration is run again on each new band's measured shape
# until the band it keeps is the one whose shape was taken.
if [ ! -x "$model" ]; then
    echo "model.sh: $model is not built (make model), so the calibrated lock point can't be found" >&2
    exit 2
fi
{
    echo "f_ref_hz = $f_ref"
    echo "n_div = $n_div"
    cat bank_bands.figures
    echo "vco_band_lock = 0"
    for tap in 3 4 5 6 7 8 9; do calc "f'vco_shape_t$tap = {($tap - 3) / 6:.6f}'"; done
} > vco_straight.figures
"$model" vco_straight.figures calibrate > calibrate0.figures 2> calibrate0.log || {
    echo "model.sh: the logic's calibration failed on the bank's ends, see $work/calibrate0.log" >&2
    exit 2
}
band_lock=$(figure calibrate0.figures calibrate_band)
calibrated=-1
for attempt in 1 2 3; do
    shape "$band_lock"
    if ! "$model" vco_shape.figures calibrate > "calibrate$attempt.figures" 2> "calibrate$attempt.log"; then
        echo "model.sh: the logic's calibration failed on band $band_lock's shape, see $work/calibrate$attempt.log" >&2
        exit 2
    fi
    calibrated=$(figure "calibrate$attempt.figures" calibrate_band)
    [ "$calibrated" = "$band_lock" ] && break
    band_lock=$calibrated
done
if [ "$calibrated" != "$band_lock" ]; then
    echo "model.sh: the calibrated band still moves after three shapes (last $band_lock)" >&2
    exit 2
fi
cp "calibrate$attempt.figures" calibrate.figures
grep -vE '^(f_ref_hz|n_div) ' vco_shape.figures >> vco.figures
vtune_lock=$(figure calibrate.figures calibrate_vtune_v)
kvco=$(figure calibrate.figures calibrate_kvco_mhz_per_v)
gm_code=$(figure calibrate.figures calibrate_gm_code)
setup

#------------------------------------------------------------------------------
# VCO: drift from 105 C to -40 C at the lock band and vtune
#------------------------------------------------------------------------------

# Only these runs override the corner temperature.
if [ "$step_only" = 0 ]; then
    for hot_cold in 105 -40; do
        {
            echo ".temp $hot_cold"
            control
            bits "$band_lock"
            for level in 0 1 2 3 4 5 6; do echo "alterparam level$level=$vtune_lock"; done
            echo "reset"
            echo "tran $t_step 1.15n"
            echo "wrdata vco_temp$hot_cold.txt v(coil_p,coil_n)"
            echo "quit"
            echo ".endc"
        } > vco_runs.spice
        simulate "vco_temp$hot_cold" vco.spice
    done
    f_hot=$(figure <(measure frequency vco_temp105.txt 0.7e-9:1.15e-9) f0_hz)
    f_cold=$(figure <(measure frequency vco_temp-40.txt 0.7e-9:1.15e-9) f0_hz)
    calc "f'vco_drift_hz_hot_to_cold = {$f_cold - $f_hot:.6e}'" >> vco.figures
fi

#------------------------------------------------------------------------------
# VCO: impulse sensitivity at the lock point, kicked against unkicked
#------------------------------------------------------------------------------

# 8 kicks of 10 fC, three periods apart, each a 1/8 period later in phase
kicks=8
kick_charge=10e-15
period=$(calc "1 / $f_target")
t_kick=1.0e-9
t_isf=$(calc "$t_kick + (3 * $kicks + 2) * $period")
isf_runs() {
    control
    bits "$band_lock"
    for level in 0 1 2 3 4 5 6; do echo "alterparam level$level=$vtune_lock"; done
    echo "reset"
    echo "tran $t_step $t_isf"
    echo "wrdata $1 v(coil_p,coil_n) v(coil_p) v(coil_n)"
    echo "quit"
    echo ".endc"
}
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
        "$(calc "0.7e-9 * $coil_scale")" > isf.figures
else
    measure tank vco_quiet.txt "$t_kick" "$period" > isf.figures
fi
echo "* no kicks" > vco_kicks.spice

#------------------------------------------------------------------------------
# VCO: device noise at bias points across the cycle
#------------------------------------------------------------------------------

tank_cm=$(figure isf.figures tank_cm_v)
tank_amp=$(figure isf.figures tank_amplitude_v)
if [ "$step_only" = 0 ]; then
    {
        echo ".control"
        echo "set num_threads=1"
        echo "set wr_singlescale"
        echo "option numdgt=12"
        for phase in 0 1 2 3 4 5 6 7; do
            echo "alterparam tank_swing=$(calc "$tank_amp / 2 * math.sin(2 * math.pi * $phase / 8)")"
            echo "reset"
            echo "noise v(tank_noise) vnoise_in dec 10 10 20g"
            echo "setplot previous"
            echo "wrdata vco_noise$phase.txt onoise_spectrum"
            echo "destroy all"
        done
        echo "quit"
        echo ".endc"
    } > noise_runs.spice
    {
        echo ".param tank_cm=$tank_cm tank_swing=0 vtune_level=$vtune_lock"
        for bit in 0 1 2 3; do echo ".param band_bit$bit=$(( (band_lock >> bit) & 1 ))"; done
    } > vco_noise_params.spice
    simulate vco_noise vco_noise.spice
    # the coil's differential L and series R at this temperature, from spice/coil.spice
    coil_l=$(calc "0.7e-9 * $coil_scale")
    coil_r=$(calc "2 * 1.7593 * (1 + 3.8e-3 * ($temp - 27))")
    measure vco-noise isf.figures "$f_target" "$coil_l" "$coil_r" "$temp" \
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
{
    echo ".param tank_cm=$tank_cm tank_amplitude=$tank_amp"
    echo ".param tank_r=$(calc "10 * 2 * math.pi * $f_target * 0.35e-9 * $coil_scale")"
    echo ".param f_tank=$(calc "($n_div + 1 / 6) * $f_ref") t_stop=$(calc "7.6 / $f_ref")"
    for bit in 0 1 2 3; do echo ".param gm_bit$bit=$(( (gm_code >> bit) & 1 ))"; done
} > sampler_params.spice
simulate sampler sampler.spice
measure sampler sampler_tran.txt "$f_ref" 1 "$vdd" > sampler.figures

# The source's resistance leaves the tank node a little below the tank's own
# swing, and the detector gain scales with that swing.
calc "f'sampler_amplitude_v = {$(figure sampler.figures sampler_amplitude_raw_v) * $tank_amp / $(figure sampler.figures sampler_tank_node_v):.6e}'" >> sampler.figures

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
clocked_start=$(calc "6 / $f_ref")
clocked_segment=$(calc "6 / $f_ref")
# The held zero from the sliding run's aperture delay, against the source's
# phase at the reference's falling edge (half period plus half its edge).
phase_zero=$(calc "(-$(figure sampler.figures sampler_delay_s) * $n_div * $f_ref - ($n_div * $f_ref * (0.5 / $f_ref + 15e-12)) % 1) % 1")
{
    echo ".param tank_cm=$tank_cm tank_amplitude=$tank_amp"
    echo ".param tank_r=$(calc "10 * 2 * math.pi * $f_target * 0.35e-9 * $coil_scale")"
    echo ".param f_tank=$(calc "$n_div * $f_ref") t_start=$clocked_start t_segment=$clocked_segment"
    echo ".param phase_a=$(calc "$phase_zero + $clocked_swing") phase_b=$(calc "$phase_zero - $clocked_swing")"
    for bit in 0 1 2 3; do echo ".param gm_bit$bit=$(( (gm_code >> bit) & 1 ))"; done
} > clocked_params.spice
simulate clocked clocked.spice
measure clocked clocked_tran.txt "$f_ref" "$vdd" "$clocked_start" "$clocked_segment" clocked_record.txt > clocked.figures

# The same run's cycles give the pump's delay and pole behind the held
# voltage and the hold's carry, from both steps at once.
measure dynamics clocked_record.txt > dynamics.figures
calc "f'sampler_amplitude_v = {abs($(figure clocked.figures clocked_held_a_v) - $(figure clocked.figures clocked_held_b_v)) / (2 * math.sin(2 * math.pi * $clocked_swing)) * $tank_amp / $(figure sampler.figures sampler_tank_node_v):.6e}'" >> clocked.figures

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
calc "f'pump_gm_transient_ratio = {$(figure sampler.figures pump_gm_transient_s) / $(figure pumps.figures "pump_gm_s_c$gm_code"):.4f}'" >> pumps.figures
clocked_ratio=$(calc "$(figure clocked.figures pump_gm_clocked_s) / $(figure pumps.figures "pump_gm_s_c$gm_code")")
echo "pump_gm_clocked_ratio = $clocked_ratio" >> pumps.figures

# The clocked run measures one code; the others follow the DC law across
# codes, scaled by that code's clocked to DC ratio.
for code in $(seq 0 15); do
    calc "f'pump_gm_s_c$code = {$(figure pumps.figures "pump_gm_s_c$code") * $clocked_ratio:.6e}'"
done > pump_gm.figures

#------------------------------------------------------------------------------
# vtune_dac: ladder steps, comparator offset, ladder drift
#------------------------------------------------------------------------------

if [ "$step_only" = 0 ]; then
    simulate dac dac.spice
    measure dac dac_ladder.raw dac_drift.txt dac_above.txt dac_below.txt "$(figure dac.log above_dv)" \
        "$(figure dac.log below_dv)" "$vdd" 2.8e-9 > dac.figures

    # The held error takes the comparator's offset and the ladder's error at
    # 3 sigma from the mismatch table, on top of this run's own offset.
    mismatch=$root/bench/model/dac_mismatch.txt
    comparator_3sigma=$(figure "$mismatch" "${corner}_comparator_offset_v")
    ladder_3sigma=$(figure "$mismatch" "${corner}_ladder_error_v")
    calc "f'dac_offset_v = {$(figure dac.figures dac_offset_v) + $comparator_3sigma + $ladder_3sigma:.6e}'" > dac_held.figures
fi

#------------------------------------------------------------------------------
# sampler noise, tracking at the tank's common mode
#------------------------------------------------------------------------------

if [ "$step_only" = 0 ]; then
    echo ".param tank_cm=$tank_cm" > sampler_noise_params.spice
    simulate sampler_noise sampler_noise.spice
    measure sampler-noise sampler_noise.txt "$f_ref" > sampler_noise.figures
fi

#------------------------------------------------------------------------------
# PFD windows: divided edges stepped against the reference
#------------------------------------------------------------------------------

pfd_cycles=29
pfd_step=9e-12
pfd_period=1.6e-9
{
    echo ".param t_ref=$pfd_period cycles=$pfd_cycles"
    measure pfd-source "$pfd_period" "$pfd_cycles" "$pfd_step" "$vdd"
} > pfd_params.spice
simulate pfd pfd.spice
measure pfd pfd_tran.txt "$pfd_period" "$pfd_cycles" "$pfd_step" "$vdd" \
    "$(figure sampler.figures sampler_delay_s)" "$period" > pfd.figures

#------------------------------------------------------------------------------
# divider and cml2cmos jitter
#------------------------------------------------------------------------------

if [ "$step_only" = 0 ]; then
    simulate receiver receiver.spice
    measure receiver receiver_ac.txt receiver_noise.txt 1.6e9 0.3 > receiver.figures
fi

#------------------------------------------------------------------------------
# parameter file
#------------------------------------------------------------------------------

{
    echo "# letdiv model parameters at the $corner corner, from the block runs of bench/model.sh (schematic)"
    if [ "$step_only" = 1 ]; then
        echo "# only the keys of the model's step mode, without the drift, noise, DAC and kicked VCO runs"
    else
        echo "# noise_* values are estimates from impulse sensitivity and device noise, not simulated phase noise"
    fi
    echo "# pfd_offset_s is the PFD window centre less the sampler delay; the divider chain delay is not included"
    echo "f_ref_hz = $f_ref"
    echo "n_div = $n_div"
    echo "temp_c = $temp"
    grep -E '^vco_' vco.figures
    echo "# sampler_amplitude_v, pump_offset_a and pump_gm_s_c* come from the pump settled at fixed phases (clocked run)"
    echo "# pump_gm_s_c* are the DC law across codes scaled by the clocked to DC ratio at code $gm_code"
    [ "$step_only" = 1 ] || echo "# dac_offset_v is this run's comparator offset plus the 3-sigma comparator offset and ladder error of bench/model/dac_mismatch.txt"
    grep -E '^sampler_delay_s ' sampler.figures
    grep -E '^(sampler_amplitude_v|pump_offset_a) ' clocked.figures
    echo "# pump_delay_cycles, pump_pole_fraction and hold_carry_fraction are fitted to the clocked run's cycles at code $gm_code"
    grep -E '^(pump_delay_cycles|pump_pole_fraction|hold_carry_fraction) ' dynamics.figures
    cat pump_gm.figures
    grep -E '^(fll_pump_up_a|fll_pump_dn_a) ' pumps.figures
    [ "$step_only" = 1 ] || grep -E '^(dac_step_v|dac_drift_v) ' dac.figures
    [ "$step_only" = 1 ] || cat dac_held.figures
    grep -E '^filter_(r_ohm|c1_f|c2_f) ' filter.figures
    grep -E '^pfd_(inner|outer|offset)_s ' pfd.figures
    if [ "$step_only" = 0 ]; then
        grep -E '^noise_vco_(dbc_hz_1mhz|flicker_corner_hz) ' vco_noise.figures
        grep -E '^noise_pump_(a2_hz|flicker_corner_hz) ' pumps.figures
        grep -E '^noise_sampler_(v2_hz|flicker_corner_hz) ' sampler_noise.figures
        grep -E '^noise_divider_s_rms ' receiver.figures
    fi
} > "$params.tmp"
mv "$params.tmp" "$params"

if [ "$step_only" = 1 ]; then
    awk '$2 == "=" && $1 !~ /^#/' "$params"
    awk '{s += $2} END {printf "characterisation_cpu_s = %.1f\n", s}' cpu.txt
    exit 0
fi

#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------

{
    awk '$2 == "=" && $1 !~ /^#/' "$params"
    echo "vtune_lock_v = $vtune_lock"
    echo "kvco_mhz_per_v = $kvco"
    grep -E '^calibrate_(kept_bands|keeps_b[0-9]+|rule_gm_code|kvco_counted_mhz_per_v) ' calibrate.figures
    echo "gm_code = $gm_code"
    grep -E '^(tank_amplitude_v|gamma_rms|gamma_dc) ' isf.figures
    grep -E '^filter_fit_error ' filter.figures
    grep -E '^vco_band_fit_miss_hz ' bank.figures
    grep -E '^(pfd_(inner|outer)_(lag|lead)_s|pfd_centre_s) ' pfd.figures
    grep -E '^(pump_gm_transient_ratio|pump_gm_clocked_ratio|hold_cm_v) ' sampler.figures pumps.figures | cut -d: -f2
    grep -E '^pump_gm_clocked_s ' clocked.figures
    grep -E '^(pump_dynamics_gm_s|pump_dynamics_miss|hold_carry_miss|pump_pole_fraction_step[12]|hold_carry_fraction_step[12]) ' dynamics.figures
    grep -E '^sampler_amplitude_v ' sampler.figures | sed 's/^sampler_amplitude_v/sampler_amplitude_sliding_v/'
    grep -E '^(dac_min_step_v|dac_offset_signed_v|dac_first_gain|dac_decisions_right) ' dac.figures
    echo "dac_comparator_offset_3sigma_v = $comparator_3sigma"
    echo "dac_ladder_error_3sigma_v = $ladder_3sigma"
    grep -E '^noise_vco_(coil_only_dbc_hz_1mhz|excess_db|coil_parallel_ohm) ' vco_noise.figures
    grep -E '^(sampler_noise_rms_v) ' sampler_noise.figures
    awk '{s += $2} END {printf "characterisation_cpu_s = %.1f\n", s}' cpu.txt
} | tee printed.txt

if [ "${MODEL_PARAMS_ONLY:-0}" = 1 ]; then
    exit 0
fi

#------------------------------------------------------------------------------
# loop model on these parameters
#------------------------------------------------------------------------------

if [ ! -x "$model" ]; then
    echo "model.sh: $model is not built (make model), so bandwidth, relock and jitter can't be run" >&2
    exit 2
fi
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
