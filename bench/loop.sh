#!/usr/bin/env bash
#------------------------------------------------------------------------------
# loop.sh  closed loop at one corner: fit, settling run, transistor run
#------------------------------------------------------------------------------
# Runs from the project root with the signoff bench environment (SIGNOFF_DIR,
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VCC) and prints its
# figures as name = number; everything else goes to logs in SIGNOFF_DIR.
#
# The whole transistor deck costs far more than 30 minutes a corner to settle
# (figure full_settle_cpu_estimate_s), so the two runs of the specification
# stand in for it:
#   fit       open-loop runs of the transistor deck with the idle divider
#             chain stand-in (the chain loads only its own buffer branch):
#             band, vtune for 8 GHz, K_VCO and the tank and sampler swings
#   settling  the deck with the oscillator and the divider chain replaced by
#             stand-ins fitted at this corner (bench/standins), every other
#             block on transistors, from the preset with the first sample
#             10 ps ahead of a tank crossing; the lock point lies the
#             sampler's aperture delay and more past the crossing
#   check     the whole transistor deck for ten reference cycles, started near
#             the lock point: FLL divide ratio and the sign of the correction

set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
vcc=${SIGNOFF_VCC:?}
measure=$root/build/bin/letdiv-measure

# run lengths, counted in reference cycles and steps
t_step=2.5e-12
t_ref=3.125e-9
open_stop=6.5e-9
open_from=4.0e-9
t_close=10e-12
check_skip=3
settle_cycles=${LOOP_SETTLE_CYCLES:-200}
check_cycles=10
start_offset=10e-12
check_offset=35e-12
f_target=8.0e9

[ -x "$measure" ] || { echo "loop.sh: $measure is not built (make tools)" >&2; exit 2; }
cd "$dir"
cp "$root/bench/loop.spice" loop.spice

calc() { python3 -c "import math; print($1)"; }

#------------------------------------------------------------------------------
# one ngspice run of the deck
#------------------------------------------------------------------------------

# run NAME CELLS BAND GM_CODE VTUNE REF_DELAY T_CLOSE T_STOP
run() {
    attempt "$@" || exit 2
}

# attempt: as run, but returns 1 on a failed simulation instead of exiting
attempt() {
    local name=$1 cells=$2 band=$3 code=$4 vtune=$5 delay=$6 close=$7 stop=$8
    {
        echo ".include \"$header\""
        [ -s fit.spice ] && echo ".include \"$dir/fit.spice\""
        [ "$cells" = standins ] && echo ".include \"$root/bench/standins/oscillator.spice\""
        [ "$cells" != transistors ] && echo ".include \"$root/bench/standins/dividers.spice\""
        echo ".include \"$netlist\""
        echo ".include \"$root/spice/coil.spice\""
        echo ".include \"$root/spice/letdiv.spice\""
        for bit in 0 1 2 3; do
            echo ".param band_bit$bit=$(( (band >> bit) & 1 ))"
            echo ".param gm_bit$bit=$(( (code >> bit) & 1 ))"
        done
        echo ".param vtune_preset=$vtune ref_delay=$delay"
        echo ".param t_close=$close t_stop=$stop t_step=$t_step"
        echo ".param gm_start=$(calc "$vdd if $close < 1e-9 else 0")"
        echo ".param t_power=$(calc "min(100e-9, $stop - $open_from)")"
        echo ".param t_meas=$open_from"
    } > loop_params.spice
    local started=$SECONDS
    TIMEFORMAT=%U
    if ! { time ngspice -b loop.spice > "$name.log" 2>&1; } 2> "$name.cpu"; then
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
    echo "$name: $(( SECONDS - started )) s wall, $(cat "$name.cpu") s cpu" >> runs.txt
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

# frequency NAME: VCO frequency from 16 periods of an open-loop run
frequency() {
    calc "16 / ($(value "$1" tc_b) - $(value "$1" tc_a))"
}

# delay_for CROSSING PERIOD OFFSET FIRST: reference delay that puts the first
# sampling edge after FIRST OFFSET ahead of a VCO rising crossing, given one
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
# fit: band nearest 8 GHz at 0.6 V, lock voltage, gain and swings
#------------------------------------------------------------------------------

band=${LOOP_BAND:-8}
for step in 1 2 3; do
    run "band$band" fit "$band" 8 0.6 0 1 "$open_stop"
    f=$(frequency "band$band")
    echo "band $band at 0.6 V: $f Hz" >> runs.txt
    # within 60 MHz the band's tuning range holds 8 GHz well inside 0.3 to 0.9 V
    [ "$(calc "int(abs($f_target - $f) < 60e6)")" = 1 ] && break
    next=$(calc "max(0, min(15, $band + round(($f_target - $f) / 90e6)))")
    [ "$next" = "$band" ] && break
    band=$next
done

run low fit "$band" 8 0.45 0 1 "$open_stop"
run high fit "$band" 8 0.75 0 1 "$open_stop"
f_low=$(frequency low)
f_high=$(frequency high)
kvco=$(calc "($f_high - $f_low) / 0.3")
vlock=$(calc "round(0.45 + ($f_target - $f_low) / $kvco, 4)")
if [ "$(calc "int(0.3 <= $vlock <= 0.9)")" != 1 ]; then
    echo "loop.sh: band $band needs vtune $vlock V for 8 GHz, outside 0.3 to 0.9 V" >&2
    exit 2
fi

# Pump code from the measured gain, so that K_VCO x gm stays at its nominal
# product, as the calibration will set it. The product puts the crossover
# near 2.6 MHz with the sampler's 0.28 V detector gain at typical, which is
# the middle code at 563 MHz/V.
gm_code=$(calc "max(0, min(15, round(7.5 + 15 * math.log2(563e6 / $kvco))))")

run preset fit "$band" "$gm_code" "$vlock" 0 1 "$open_stop"
{
    echo "* fitted at this corner from runs low, high and preset"
    echo ".param fit_f_low=$f_low fit_kvco=$kvco fit_v_low=0.45"
    echo ".param fit_tank_pp=$(value preset tank_pp)"
    echo ".param fit_samp_pp=$(value preset samp_pp) fit_samp_cm=$(value preset samp_cm)"
} > fit.spice

#------------------------------------------------------------------------------
# settling run: stand-in oscillator and dividers, preset with a phase error
#------------------------------------------------------------------------------

# The stand-in's tank starts at its positive peak, so it crosses rising a
# quarter period before each whole period.
settle_stop=$(calc "$t_close + $settle_cycles * $t_ref")
settle_delay=$(delay_for "$(calc "0.75 / $f_target")" "$(calc "1 / $f_target")" "$start_offset" 0)
run settle standins "$band" "$gm_code" "$vlock" "$settle_delay" "$t_close" "$settle_stop"

"$measure" phase settle.phase.txt --ref 'v(ref)' --ref-threshold "$(calc "$vdd / 2")" \
    --edge fall --vco-p 'v(xdut.coil_p)' --vco-n 'v(xdut.coil_n)' --vco-period "$(calc "1 / $f_target")" \
    --from "$t_close" --window 40 --settle 8 --csv settle.phase.csv > settle.figures
vtune_settled=$(value settle vtune_end)

#------------------------------------------------------------------------------
# check run: whole transistor deck near the lock point, ten reference cycles
#------------------------------------------------------------------------------

# The lock point lies final_phase_ps from the VCO crossing; the run starts
# check_offset past it, so the held voltage and the pump current must have
# opposite signs. The pump current is read as the drop across the filter's
# isolation switch, because the tank's start also moves vtune. The first
# check_skip cycles let the tank start.
final_phase=$(figure settle.figures final_phase_ps)
check_from=$(calc "$check_skip * $t_ref")
check_stop=$(calc "($check_skip + $check_cycles) * $t_ref")
check_delay=$(delay_for "$(value preset tc_a)" "$(calc "1 / $(frequency preset)")" \
    "$final_phase * 1e-12 + $check_offset" "$check_from")

#------------------------------------------------------------------------------
# figures of the fit and settling runs
#------------------------------------------------------------------------------

grep -E '^(start_error_ps|lock_error_ps|final_phase_ps|drift_ps_per_us|samples) = ' settle.figures
echo "band = $band"
echo "gm_code = $gm_code"
echo "vtune_preset_v = $vlock"
echo "vtune_settled_v = $vtune_settled"
calc "f'kvco_mhz_per_v = {$kvco / 1e6:.2f}'"
echo "settle_cpu_s = $(cat settle.cpu)"

# The fit deck lacks only the divider chain, so its cost a nanosecond scaled
# to the settling run's length is a lower bound for the whole deck.
calc "f'fit_deck_settle_cpu_estimate_s = {$(cat preset.cpu) / $open_stop * $settle_stop:.0f}'"

#------------------------------------------------------------------------------
# check run figures; a failed check run prints check_ran = 0 and no more
#------------------------------------------------------------------------------

if ! attempt check transistors "$band" "$gm_code" "$vtune_settled" "$check_delay" "$t_close" "$check_stop"; then
    echo "check_ran = 0"
    exit 0
fi

echo "check_ran = 1"
echo "check_cpu_s = $(cat check.cpu)"
calc "f'full_settle_cpu_estimate_s = {$(cat check.cpu) * $settle_cycles / ($check_skip + $check_cycles):.0f}'"

# Each figure of the check run stands alone: one that can't be measured is
# left out, so its row fails, and the others are still printed.
(
    icc=$(value check icc)
    idd=$(value check idd)
    calc "f'power_mw = {1e3 * (abs($icc) * $vcc + abs($idd) * $vdd):.3f}'"
    calc "f'icc_ma = {1e3 * abs($icc):.3f}'"
    calc "f'idd_ma = {1e3 * abs($idd):.3f}'"
) || echo "loop.sh: no power figure from the check run" >&2
(
    "$measure" average check.check.txt --signal 'v(xdut.hold_p)' --from "$check_from" --to "$check_stop" > hold_p.figures
    "$measure" average check.check.txt --signal 'v(xdut.hold_n)' --from "$check_from" --to "$check_stop" > hold_n.figures
    "$measure" average check.check.txt --signal 'v(xdut.pump)' --from "$check_from" --to "$check_stop" > pump.figures
    "$measure" average check.check.txt --signal 'v(vtune)' --from "$check_from" --to "$check_stop" > vtune.figures
    "$measure" average check.check.txt --signal 'v(vtune)' --from "$check_from" --to "$(calc "$check_from + $t_ref")" > vtune_first.figures
    "$measure" average check.check.txt --signal 'v(vtune)' --from "$(calc "$check_stop - $t_ref")" --to "$check_stop" > vtune_last.figures
    hold_mv=$(calc "1e3 * ($(figure hold_p.figures average) - $(figure hold_n.figures average))")
    dvtune_mv=$(calc "1e3 * ($(figure vtune_last.figures average) - $(figure vtune_first.figures average))")
    pump_mv=$(calc "1e3 * ($(figure pump.figures average) - $(figure vtune.figures average))")
    echo "check_hold_mv = $hold_mv"
    echo "check_pump_drop_mv = $pump_mv"
    echo "check_dvtune_mv = $dvtune_mv"
    calc "f'check_correction_sign = {int($hold_mv * $pump_mv < 0)}'"
) || echo "loop.sh: no correction figures from the check run" >&2
(
    "$measure" duty check.check.txt --signal 'v(xdut.fll_clock)' --threshold "$(calc "$vdd / 2")" \
        --from "$check_from" --to "$check_stop" > fll.figures
    calc "f'check_fll_ratio = {$(figure fll.figures period_ps) * 1e-12 * $(frequency preset):.4f}'"
) || echo "loop.sh: no FLL ratio from the check run" >&2
(
    echo "check_inner_flag_avg_v = $(value check inner_avg)"
    echo "check_outer_flag_avg_v = $(value check outer_avg)"
) || echo "loop.sh: no PFD flag figures from the check run" >&2
