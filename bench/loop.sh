#!/usr/bin/env bash
#------------------------------------------------------------------------------
# loop.sh  closed loop at one corner: settling, check and model runs
#------------------------------------------------------------------------------
# The whole transistor deck costs far more than 30 minutes a corner to settle
# (figure full_settle_cpu_estimate_s), so the specification's two runs stand
# in for it: a settling run with the oscillator and the divider chain replaced
# by stand-ins fitted at this corner (bench/standins), every other block on
# transistors, and ten reference cycles of the whole transistor deck.

set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
vcc=${SIGNOFF_VCC:?}
measure=$root/build/bin/letdiv-measure
model=$root/build/bin/letdiv-model

#------------------------------------------------------------------------------
# run lengths, counted in reference cycles and steps
#------------------------------------------------------------------------------

f_target=8.0e9
t_ref=3.125e-9

# pump code rule of the plan
read -r k_mid code_steps code_centre < <(python3 -c "import sys; sys.path.insert(0, '$root/bench')
from analysis import plan
print(plan.PUMP_CENTRE_HZ_PER_V, plan.PUMP_STEPS_PER_OCTAVE, plan.PUMP_CENTRE_CODE)") || true
[ -n "${code_centre:-}" ] || { echo "loop.sh: cannot read the pump code rule of bench/analysis/plan.py" >&2; exit 2; }

# Transistor VCO runs take 50 steps a VCO cycle. The stand-in runs take 12.5,
# because the stand-in's phase is integrated exactly; against 2.5 ps steps
# the detector's zero moves by 0.6 ps and its gain by 2%, while each cycle
# costs a third as much.
transistor_step=2.5e-12
standin_step=10e-12

# The tank is at full swing within 1 ns of its kick. Open-loop frequencies
# are read over 25 VCO periods, one reference period, so that the sampler's
# kick at the reference rate averages out.
open_stop=5.2e-9
open_from=1.5e-9
t_close=10e-12

# keep margin of the calibration, 11 counts of 1.953 MHz
keep_margin=21.5e6

# The lock point comes from a stand-in whose VCO gains a fifth of a period a
# reference cycle for six cycles and loses it for six more.
sweep_slide=5
sweep_cycles=12

# The filter's zero near 1 MHz and the crossover near 2 MHz leave a ringing
# tail of a few ps, which takes about 270 to 320 reference cycles from a
# 33 ps start to drift less than 2 ps/us. The settling run is checked
# every settle_chunk cycles from settle_first on, and stops at the first
# check where the last 40 cycles and the 40 before them both drift less than
# settle_drift, or at settle_cap. Two windows are needed, because one window
# at a turn of the ringing reads almost no drift.
settle_cap=${LOOP_SETTLE_CYCLES:-320}
settle_first=$(( settle_cap < 160 ? settle_cap : 160 ))
settle_chunk=16
settle_drift=2
start_offset=33e-12

check_skip=0.5
check_cycles=10
check_offset=35e-12

# The whole deck's start state comes from a supply ramp at 200 ps steps. The
# bias settles within 500 ns at every corner, and in the last 20 ns no node
# outside the VCO may move by more than 5 mV. Against 100 ps steps the held
# state moves by 7.3 mV at most, on an inner node of the PFD at fast, and the
# check run's held voltage by 6 nV.
start_stop=500e-9
start_step=200e-12
start_window=20e-9
start_settled_v=5e-3
start_kick=0.02

[ -x "$measure" ] || { echo "loop.sh: $measure is not built (make tools)" >&2; exit 2; }
if [ "$settle_cap" -lt 80 ]; then
    echo "loop.sh: a settling run of $settle_cap cycles has no two drift windows of 40" >&2
    exit 2
fi
cd "$dir"
cp "$root/bench/loop.spice" loop.spice
: > runs.txt

calc() { python3 -c "import math; print($1)"; }

#------------------------------------------------------------------------------
# one ngspice run of the deck
#------------------------------------------------------------------------------

# run NAME CELLS BAND GM_CODE VTUNE REF_DELAY T_CLOSE T_STOP T_STEP [STANDIN]
# (deck=FILE runs another deck than loop.spice)
run() {
    attempt "$@" || exit 2
}

# attempt: as run, but returns 1 on a failed simulation instead of exiting
attempt() {
    local name=$1 cells=$2 band=$3 code=$4 vtune=$5 delay=$6 close=$7 stop=$8 step=$9
    local standin=${10:-}
    {
        echo ".include \"$header\""
        [ -n "$standin" ] && echo ".include \"$dir/$standin\""
        [ "$cells" = standins ] && echo ".include \"$root/bench/standins/oscillator.spice\""
        # KLU only in the stand-in runs. In the open-loop transistor runs it
        # finds the PFD's inner flag low at typical and slow, where SPARSE
        # finds it high, and it is slower to the held operating point.
        [ "$cells" = standins ] && echo ".option klu"
        [ "$cells" != transistors ] && echo ".include \"$root/bench/standins/dividers.spice\""
        echo ".include \"$netlist\""
        echo ".include \"$root/spice/coil.spice\""
        echo ".include \"$root/spice/letdiv.spice\""
        for bit in 0 1 2 3; do
            echo ".param band_bit$bit=$(( (band >> bit) & 1 ))"
            echo ".param gm_bit$bit=$(( (code >> bit) & 1 ))"
        done
        echo ".param vtune_preset=$vtune ref_delay=$delay"
        echo ".param t_close=$close t_stop=$stop t_step=$step"
        echo ".param gm_start=$(calc "$vdd if $close < 1e-9 else 0")"
        echo ".param t_power=${power_window:-$(calc "min(100e-9, $stop - $open_from)")}"
        echo ".param t_meas=${meas_from:-$open_from}"
    } > loop_params.spice
    local started=$SECONDS
    TIMEFORMAT=%U
    if ! { time ngspice -b "${deck:-loop.spice}" > "$name.log" 2>&1; } 2> "$name.cpu"; then
        echo "loop.sh: ngspice failed in run $name, see $dir/$name.log" >&2
        return 1
    fi
    if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$name.log"; then
        echo "loop.sh: ngspice reported an error in run $name, see $dir/$name.log" >&2
        return 1
    fi
    # The transient fallback of the operating point drops the .ic presets.
    if grep -q 'Transient op started' "$name.log"; then
        echo "loop.sh: the operating point of run $name needed the transient fallback, so its presets are lost" >&2
        return 1
    fi
    mv phase.txt "$name.phase.txt"
    mv check.txt "$name.check.txt"
    echo "$name $(( SECONDS - started )) $(cat "$name.cpu")" >> runs.txt
}

# figure FILE NAME: a number printed as NAME = number in FILE, or failure
figure() {
    local found
    found=$(awk -v key="$2" '$1 == key && $2 == "=" {print $3}' "$1" | tail -n 1)
    if [[ ! $found =~ ^[-+0-9.eE]+$ ]]; then
        echo "loop.sh: no figure $2 in $1" >&2
        exit 2
    fi
    echo "$found"
}

# value NAME FIGURE: a measure from the log of run NAME
value() {
    figure "$1.log" "$2"
}

# frequency NAME: VCO frequency from 25 periods of an open-loop run
frequency() {
    calc "25 / ($(value "$1" tc_b) - $(value "$1" tc_a))"
}

# cpu NAMES...: CPU seconds of the named runs
cpu() {
    local total=0 name seconds
    for name in "$@"; do
        seconds=$(awk -v key="$name" '$1 == key {print $3}' runs.txt)
        if [[ ! $seconds =~ ^[0-9.]+$ ]]; then
            echo "loop.sh: no CPU time of run $name" >&2
            return 1
        fi
        total=$(calc "$total + $seconds")
    done
    calc "round($total, 1)"
}

# delay_for CROSSING PERIOD PHASE FIRST: reference delay that puts the first
# sampling edge after FIRST at PHASE before a VCO rising crossing, given one
# crossing time and the VCO period
delay_for() {
    python3 - <<EOF
import math
crossing, period, t_ref = $1, $2, $t_ref
first = $4
wanted = crossing + math.ceil((first - crossing) / period) * period - ($3)
falling = 0.5 * t_ref + 15e-12
print(f"{(wanted - falling) % t_ref:.6e}")
EOF
}

#------------------------------------------------------------------------------
# model parameters from the block runs
#------------------------------------------------------------------------------

# Only the keys of the model's step mode are used here, so its drift, noise,
# DAC and kicked VCO runs are left out. The model bench prints the figures.
model_params=$dir/model/model_params.txt
TIMEFORMAT=%U
if ! { time (cd "$root" && MODEL_PARAMS_ONLY=step bash bench/model.sh "$dir/model" \
        > "$dir/model.figures" 2> "$dir/model.log"); } 2> model.cpu; then
    echo "loop.sh: bench/model.sh failed, see $dir/model.log; no model comparison" >&2
    rm -f "$model_params"
fi
echo "model_params 0 $(tail -n 1 model.cpu)" >> runs.txt

#------------------------------------------------------------------------------
# fit: band, lock voltage and gain, on the transistor VCO
#------------------------------------------------------------------------------

# The idle divider chain stand-in loads only its own buffer branch, so these
# open-loop runs see the tank, buffer and sampler of the whole deck. Each
# level is its own run, because the varactor's AC-coupled gates take far
# longer than a run to follow a vtune step.
declare -A f_at
fit_runs=

# level LEVEL: frequency of the band at vtune 0.LEVEL, run once a band
level() {
    local name=b${band}_t$1
    if [ -z "${f_at[$name]:-}" ]; then
        run "$name" fit "$band" 8 "0.$1" 0 1 "$open_stop" "$transistor_step" >&2
        fit_runs="$fit_runs $name"
        f_at[$name]=$(frequency "$name")
    fi
}

# The band is kept as the calibration keeps it: 8 GHz with the keep margin to
# spare between 0.4 and 0.8 V, or the next band is tried.
band=8
[ -s "$model_params" ] && band=$(awk '$1 == "vco_band_lock" {print $3}' "$model_params")
kept=0
for try in 1 2 3 4; do
    level 6
    f6=${f_at[b${band}_t6]}
    # 130 MHz is 0.2 V at the steepest tuning, so such a band misses the rule
    if [ "$(calc "int(abs($f6 - $f_target) > 130e6)")" = 1 ]; then
        next=$(calc "$band + round(($f_target - $f6) / 90e6)")
    else
        if [ "$(calc "int($f6 >= $f_target)")" = 1 ]; then
            level 4
            if [ "$(calc "int($f6 < $f_target + $keep_margin)")" = 1 ]; then level 8; fi
        else
            level 8
            if [ "$(calc "int($f6 > $f_target - $keep_margin)")" = 1 ]; then level 4; fi
        fi
        low=${f_at[b${band}_t4]:-$f6}
        high=${f_at[b${band}_t8]:-$f6}
        if [ "$(calc "int($high < $f_target + $keep_margin)")" = 1 ]; then
            next=$(calc "$band + max(1, round(($f_target - $f6) / 90e6))")
        elif [ "$(calc "int($low > $f_target - $keep_margin)")" = 1 ]; then
            next=$(calc "$band - max(1, round(($f6 - $f_target) / 90e6))")
        else
            kept=1
            break
        fi
    fi
    [ "$next" -ge 0 ] && [ "$next" -le 15 ] || break
    band=$next
done
if [ "$kept" != 1 ]; then
    echo "loop.sh: no band keeps 8 GHz between 0.4 and 0.8 V with $keep_margin Hz to spare" >&2
    exit 2
fi

# lock_segment: lock voltage, slope and nearest tap from the levels run so far
lock_segment() {
    python3 - <<EOF
points = sorted((int(name.split("_t")[1]) / 10, f) for name, f in
                [$(for name in "${!f_at[@]}"; do [[ $name == b${band}_t* ]] && echo "('$name', ${f_at[$name]}),"; done)])
below = [p for p in points if p[1] <= $f_target]
above = [p for p in points if p[1] > $f_target]
(v0, f0), (v1, f1) = below[-1], above[0]
slope = (f1 - f0) / (v1 - v0)
vlock = v0 + ($f_target - f0) / slope
print(f"{vlock:.4f} {slope:.6e} {round(10 * vlock)} {round(10 * v0)} {round(10 * v1)}")
EOF
}

# Lock voltage on the segment of taps that holds 8 GHz, and K_VCO between the
# taps either side of the tap nearest it, as the calibration counts it. The
# stand-in takes the segment's own slope, as the model does.
read -r vlock slope tap tap_low tap_high < <(lock_segment)
if [ $(( tap_high - tap_low )) -gt 1 ]; then
    level $(( tap_low + 1 ))
    read -r vlock slope tap tap_low tap_high < <(lock_segment)
fi
level $(( tap - 1 ))
level $(( tap + 1 ))
kvco=$(calc "(${f_at[b${band}_t$(( tap + 1 ))]} - ${f_at[b${band}_t$(( tap - 1 ))]}) / 0.2")

# The run nearest the lock voltage gives the swings and the tank's phase for
# the check run, which starts from the same kick.
nearest=b${band}_t$tap
level "$tap"

# Pump code as the calibration writes it, so that K_VCO x gm stays at its
# nominal product: gm_k = gm_0 r^k with r the plan's code step, code 7.5 at
# K_mid.
gm_exact=$(calc "$code_centre - $code_steps * math.log2($kvco / $k_mid)")
gm_code=$(calc "max(0, min(15, round($gm_exact)))")
if [ "$(calc "int(0 <= round($gm_exact) <= 15)")" != 1 ]; then
    echo "loop.sh: pump code $gm_exact is clamped to $gm_code" >&2
fi

# The stand-in meets 8 GHz at the lock voltage with the segment's slope.
tank_pp=$(value "$nearest" tank_pp)
samp_pp=$(value "$nearest" samp_pp)
samp_cm=$(value "$nearest" samp_cm)
{
    echo "* fitted at this corner from runs$fit_runs"
    echo ".param fit_f_low=$f_target fit_kvco=$slope fit_v_low=$vlock fit_slide=0 fit_reverse=1"
    echo ".param fit_tank_pp=$tank_pp"
    echo ".param fit_samp_pp=$samp_pp fit_samp_cm=$samp_cm"
} > standin.spice

#------------------------------------------------------------------------------
# lock point of the stand-in loop
#------------------------------------------------------------------------------

# The same stand-in at a fixed frequency, a fifth of a VCO period a reference
# cycle fast and then as slow; the held value at each phase gives the
# detector's stable zero, on its falling slope because a positive held voltage
# pulls vtune down. A slide one way only leaves the pump's share of the held
# charge indistinguishable from a phase shift, so the slide turns at the
# sixth sampling edge.
sed -e "s/fit_kvco=[^ ]*/fit_kvco=0/" \
    -e "s/fit_slide=[^ ]*/fit_slide=$(calc "$f_target / (25 * $sweep_slide)")/" \
    -e "s/fit_reverse=[^ ]*/fit_reverse=$(calc "0.5 * $t_ref + 15e-12 + ($sweep_cycles / 2 - 1) * $t_ref")/" \
    standin.spice > sweep.spice
run sweep standins "$band" "$gm_code" "$vlock" 0 "$t_close" \
    "$(calc "$sweep_cycles * $t_ref")" "$standin_step" sweep.spice
"$measure" lockpoint sweep.phase.txt --ref 'v(ref)' --ref-threshold "$(calc "$vdd / 2")" \
    --edge fall --vco-p 'v(xdut.coil_p)' --vco-n 'v(xdut.coil_n)' --vco-period "$(calc "1 / $f_target")" \
    --held-p 'v(xdut.hold_p)' --held-n 'v(xdut.hold_n)' --slope fall > sweep.figures
lock_phase=$(figure sweep.figures lock_phase_ps)

#------------------------------------------------------------------------------
# settling run: stand-in oscillator and dividers, start_offset early
#------------------------------------------------------------------------------

# The stand-in's tank starts at its positive peak, so it crosses rising a
# quarter period before each whole period. Phases are read around the lock
# point, so the run never crosses the wrap of the phase.
start_phase=$(calc "$lock_phase * 1e-12 - $start_offset")
settle_stop=$(calc "$t_close + $settle_cap * $t_ref")
settle_delay=$(delay_for "$(calc "0.75 / $f_target")" "$(calc "1 / $f_target")" "$start_phase" 0)
phase_options=(--ref 'v(ref)' --ref-threshold "$(calc "$vdd / 2")" --edge fall
               --vco-p 'v(xdut.coil_p)' --vco-n 'v(xdut.coil_n)' --vco-period "$(calc "1 / $f_target")"
               --centre "$(calc "$lock_phase * 1e-12")" --from "$t_close" --window 40 --settle 8)

# check between chunks, which ngspice runs at each stop
{
    echo "set -u"
    echo "more=1"
    printf 'if %q phase phase.txt' "$measure"
    printf ' %q' "${phase_options[@]}"
    echo ' > settle_check.figures 2>> settle_check.log; then'
    echo "    more=\$(awk -v limit=$settle_drift '"
    echo '        $2 == "=" { value[$1] = $3 }'
    echo '        END {'
    echo '            settled = ("drift_ps_per_us" in value) && ("prior_drift_ps_per_us" in value) &&'
    echo '                      value["drift_ps_per_us"]^2 <= limit^2 && value["prior_drift_ps_per_us"]^2 <= limit^2'
    echo '            print value["samples"], value["drift_ps_per_us"], value["prior_drift_ps_per_us"] >> "settle_checks.txt"'
    echo '            print settled ? 0 : 1'
    echo "        }' settle_check.figures)"
    echo 'else'
    echo '    echo "the phase measure failed between chunks" > settle_check.failed'
    echo '    more=0'
    echo 'fi'
    echo 'printf "*ng_script\nlet more = %s\n" "$more" > settle_decision.sp'
} > settle_check.sh
rm -f settle_checks.txt settle_check.failed settle_check.log

# loop.spice with a control block that stops at each check
{
    sed '/^\.control/,$d' loop.spice
    cat <<EOF
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let more = 1
let next_stop = $(calc "$t_close + $settle_first * $t_ref")
let last_stop = $settle_stop
stop when time > \$&next_stop
run
while more > 0
  wrdata phase.txt v(ref) v(xdut.coil_p) v(xdut.coil_n) v(xdut.hold_p) v(xdut.hold_n)
  shell bash settle_check.sh
  source settle_decision.sp
  if next_stop > last_stop - 1e-12
    let more = 0
  end
  if more > 0
    let next_stop = next_stop + $(calc "$settle_chunk * $t_ref")
    delete all
    if next_stop < last_stop - 1e-12
      stop when time > \$&next_stop
    end
    resume
  end
end
let power_from = next_stop - 100e-9
meas tran vtune_end avg v(vtune) from=\$&power_from to=\$&next_stop
wrdata check.txt v(xdut.hold_p) v(xdut.hold_n) v(vtune) v(xdut.pump) v(xdut.fll_clock)
quit
.endc
.end
EOF
} > settle.spice

deck=settle.spice run settle standins "$band" "$gm_code" "$vlock" "$settle_delay" "$t_close" \
    "$settle_stop" "$standin_step" standin.spice
if [ -e settle_check.failed ]; then
    echo "loop.sh: $(cat settle_check.failed) in run settle, see $dir/settle_check.log" >&2
    exit 2
fi

"$measure" phase settle.phase.txt "${phase_options[@]}" --csv settle.phase.csv > settle.figures
vtune_settled=$(value settle vtune_end)
final_phase=$(figure settle.figures final_phase_ps)
settle_cycles=$(figure settle.figures samples)
settle_prior_drift=$(figure settle.figures prior_drift_ps_per_us)

grep -E '^(start_error_ps|lock_error_ps|final_phase_ps|end_drift_ps_per_us|samples) = ' settle.figures
calc "f'settle_prior_drift_ps_per_us = {abs($settle_prior_drift):.4f}'"
calc "f'settle_settled = {int(abs($(figure settle.figures drift_ps_per_us)) <= $settle_drift and abs($settle_prior_drift) <= $settle_drift)}'"
echo "settle_checks = $(wc -l < settle_checks.txt)"
echo "band = $band"
echo "gm_code = $gm_code"
calc "f'gm_code_exact = {$gm_exact:.3f}'"
calc "f'kvco_mhz_per_v = {$kvco / 1e6:.2f}'"
calc "f'kvco_lock_segment_mhz_per_v = {$slope / 1e6:.2f}'"
echo "vtune_preset_v = $vlock"
echo "vtune_settled_v = $vtune_settled"
echo "lock_phase_predicted_ps = $lock_phase"
calc "f'lock_phase_miss_ps = {abs($final_phase - $lock_phase):.3f}'"
echo "detector_amplitude_v = $(figure sweep.figures held_amplitude_v)"
fit_cpu_s=$(cpu $fit_runs)
echo "fit_cpu_s = $fit_cpu_s"
sweep_cpu_s=$(cpu sweep)
echo "sweep_cpu_s = $sweep_cpu_s"
settle_cpu_s=$(cpu settle)
echo "settle_cpu_s = $settle_cpu_s"

#------------------------------------------------------------------------------
# model against the settling run
#------------------------------------------------------------------------------

# The model counts a VCO ahead of its lock point as positive, and the phase
# measure counts a crossing after the sampling edge as positive, so the
# model starts from the negated error and is compared with its sign turned.
# It starts at its own lock voltage, as the stand-in starts at 8 GHz, so that
# the two VCO fits' difference in vtune is no frequency step.
if [ -s "$model_params" ] && [ -x "$model" ]; then
    start_error=$(calc "$(figure settle.figures first_phase_ps) - $final_phase")
    if "$model" "$model_params" step --start-phase-ps "$(calc "-($start_error)")" \
            --band "$band" --code "$gm_code" --cycles "$(( settle_cycles > 128 ? settle_cycles : 128 ))" \
            --csv model_step.csv > model_step.figures 2> model_step.log \
        && "$measure" compare settle.phase.csv --column phase_ps --model model_step.csv \
            --model-column phase_error_ps --model-sign -1 --settle 8 > compare.figures; then
        echo "model_error_pct = $(figure compare.figures model_error_pct)"
        echo "model_step_settled = $(figure model_step.figures step_settled)"
        echo "model_worst_cycle = $(figure compare.figures worst_row)"
        echo "model_start_error_ps = $(figure compare.figures model_start_error)"
        echo "model_vtune_lock_v = $(figure model_step.figures vtune_lock_v)"
    else
        echo "loop.sh: the model's step run or its comparison failed, see $dir/model_step.log" >&2
    fi
else
    echo "loop.sh: no model parameters or no $model, so no model comparison" >&2
fi
model_params_cpu_s=$(cpu model_params)
echo "model_params_cpu_s = $model_params_cpu_s"

#------------------------------------------------------------------------------
# check run: whole transistor deck near the lock point, ten reference cycles
#------------------------------------------------------------------------------

# The run starts check_offset past the stand-in's lock point, so the held
# voltage and the pump current must have opposite signs. The pump current is
# read as the drop across the filter's isolation switch, because the tank's
# start also moves vtune. The first half cycle lets the dividers leave reset.
check_from=$(calc "$check_skip * $t_ref")
check_stop=$(calc "($check_skip + $check_cycles) * $t_ref")

# Source stepping finds an operating point of the whole deck from which the
# first time step fails. So the deck first ramps its supplies from zero with
# gear at long steps, the reference still, the dividers in reset and the gm
# pump off. The check deck's operating point then holds every node of the IP
# at that state except those of the tank, the VCO, the gm pump and C2, which
# it solves. Any .ic on the tank nodes, even at their DC values, stops the
# first step, so the tank starts from a kick across the buffer outputs. The
# VCO is left free because its varactor reference settles with a time
# constant near 400 ns. The tank's phase then differs from the open-loop
# runs', so a short run from the same state gives the crossing that places
# the reference.
{
    echo ".param supply_ramp=1 tank_kick=0 t_release=1 t_save=$(calc "$start_stop - $start_window")"
    echo ".option method=gear"
} > start.spice

# held: start state of the whole deck, as held.spice, or 1
held() {
    # reference delay and pump enable at 1 s, so both stay off
    attempt start transistors "$band" "$gm_code" "$vtune_settled" 1 1 "$start_stop" "$start_step" \
        start.spice || return 1
    if ! awk -f "$root/bench/start/state.awk" -v keep='^v\\(xdut\\.' \
            -v free='^v\\(xdut\\.(coil_|xcoil\\.|xvco\\.)' \
            -v drop='^v\\(xdut\\.(xgm_pump\\.|pump\\)|xfilter\\.(zero|xc))' \
            -v from="$(calc "$start_stop - $start_window")" -v limit="$start_settled_v" \
            -v kick_p='v(xdut.samp_p)' -v kick_n='v(xdut.samp_n)' -v kick="$start_kick" \
            -v label="start state of the check run" start.raw > start.ic; then
        echo "loop.sh: the start state of the check run did not settle, see $dir/start.raw" >&2
        return 1
    fi
    rm start.raw
    { echo ".param tank_kick=0"; echo ".include \"$dir/start.ic\""; } > held.spice
}

# Each figure of the check run stands alone: one that can't be measured is
# left out, so its row fails, and the others are still printed.
if ! held || ! attempt tank transistors "$band" "$gm_code" "$vtune_settled" 0 "$t_close" \
        "$open_stop" "$transistor_step" held.spice; then
    check_ran=0
else
    check_delay=$(delay_for "$(value tank tc_a)" "$(calc "1 / $(frequency tank)")" \
        "$final_phase * 1e-12 + $check_offset" "$check_from")
    check_ran=1
    power_window=$(calc "$check_cycles * $t_ref") meas_from=$check_from \
        attempt check transistors "$band" "$gm_code" "$vtune_settled" "$check_delay" \
        "$t_close" "$check_stop" "$transistor_step" held.spice || check_ran=0
fi
start_runs=$(awk '$1 == "start" || $1 == "tank" {print $1}' runs.txt)
if [ "$check_ran" != 1 ]; then
    echo "check_ran = 0"
    loop_cpu_s=$(cpu model_params $fit_runs sweep settle $start_runs)
    echo "loop_cpu_s = $loop_cpu_s"
    exit 0
fi

echo "check_ran = 1"
check_cpu_s=$(cpu check)
echo "check_cpu_s = $check_cpu_s"
echo "check_start_cpu_s = $(cpu start tank)"
calc "f'full_settle_cpu_estimate_s = {$check_cpu_s * $settle_cycles / ($check_skip + $check_cycles):.0f}'"
(
    icc=$(value check icc)
    idd=$(value check idd)
    calc "f'power_mw = {1e3 * (abs($icc) * $vcc + abs($idd) * $vdd):.3f}'"
    calc "f'icc_ma = {1e3 * abs($icc):.3f}'"
    calc "f'idd_ma = {1e3 * abs($idd):.3f}'"
) || echo "loop.sh: no power figure from the check run" >&2
(
    window=(--from "$check_from" --to "$check_stop")
    "$measure" average check.check.txt --signal 'v(xdut.hold_p)' "${window[@]}" > hold_p.figures
    "$measure" average check.check.txt --signal 'v(xdut.hold_n)' "${window[@]}" > hold_n.figures
    "$measure" average check.check.txt --signal 'v(xdut.pump)' "${window[@]}" > pump.figures
    "$measure" average check.check.txt --signal 'v(vtune)' "${window[@]}" > vtune.figures
    hold_mv=$(calc "1e3 * ($(figure hold_p.figures average) - $(figure hold_n.figures average))")
    pump_mv=$(calc "1e3 * ($(figure pump.figures average) - $(figure vtune.figures average))")
    echo "check_hold_mv = $hold_mv"
    echo "check_pump_drop_mv = $pump_mv"
    calc "f'check_correction_sign = {int($hold_mv * $pump_mv < 0)}'"
) || echo "loop.sh: no correction figures from the check run" >&2
(
    # VCO periods between the first and last FLL clock edges of the second
    # half of the window, so that both average over the same span while vtune
    # moves. The divider chain's delay still settles for about four periods
    # after its reset, which lengthens the first FLL periods by up to 18 ps.
    "$measure" duty check.check.txt --signal 'v(xdut.fll_clock)' --threshold "$(calc "$vdd / 2")" \
        --from "$(calc "$check_from + $check_cycles / 2 * $t_ref")" --to "$check_stop" > fll.figures
    window=(--from "$(figure fll.figures first_rise_s)" --to "$(figure fll.figures last_rise_s)")
    "$measure" average check.phase.txt --signal 'v(xdut.coil_p)' "${window[@]}" > coil.figures
    "$measure" duty check.phase.txt --signal 'v(xdut.coil_p)' --threshold "$(figure coil.figures average)" \
        "${window[@]}" > vco.figures
    calc "f'check_fll_ratio = {$(figure fll.figures period_ps) / $(figure vco.figures period_ps):.5f}'"
) || echo "loop.sh: no FLL ratio from the check run" >&2
loop_cpu_s=$(cpu model_params $fit_runs sweep settle start tank check)
echo "loop_cpu_s = $loop_cpu_s"
