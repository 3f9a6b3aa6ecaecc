#!/usr/bin/env bash
#------------------------------------------------------------------------------
# loop.sh  transistor loop: preset search, then closed-loop run
#------------------------------------------------------------------------------
# Runs from the project root with the signoff bench environment
# (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VCC).
# Prints its figures as name = number; everything else goes to logs.

set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/letdiv-measure

# run length, counted in reference cycles and steps
t_step=2.5e-12
t_ref=3.125e-9
open_stop=6.5e-9
open_from=4.0e-9
t_close=5.0e-9
settle_cycles=${LOOP_SETTLE_CYCLES:-160}
start_offset=35e-12
f_target=8.0e9

[ -x "$measure" ] || { echo "loop.sh: $measure is not built (make tools)" >&2; exit 2; }
cd "$dir"
cp "$root/bench/loop.spice" loop.spice

#------------------------------------------------------------------------------
# one ngspice run of the deck
#------------------------------------------------------------------------------

# run NAME BAND VTUNE REF_DELAY T_CLOSE T_STOP
run() {
    local name=$1 band=$2 vtune=$3 delay=$4 close=$5 stop=$6
    {
        echo ".include \"$header\""
        echo ".include \"$netlist\""
        echo ".include \"$root/spice/coil.spice\""
        echo ".include \"$root/spice/letdiv.spice\""
        for bit in 0 1 2 3; do
            echo ".param band_bit$bit=$(( (band >> bit) & 1 ))"
            echo ".param gm_bit$bit=$(( (${LOOP_GM_CODE:-8} >> bit) & 1 ))"
        done
        echo ".param vtune_preset=$vtune ref_delay=$delay"
        echo ".param t_close=$close t_stop=$stop t_step=$t_step"
        echo ".param t_power=$(python3 -c "print(min(100e-9, $stop - $open_from))")"
        echo ".param t_meas=$open_from"
    } > loop_params.spice
    local started=$SECONDS
    TIMEFORMAT=%U
    if ! { time ngspice -b loop.spice > "$name.log" 2>&1; } 2> "$name.cpu"; then
        echo "loop.sh: ngspice failed in run $name, see $dir/$name.log" >&2
        exit 2
    fi
    if grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$name.log"; then
        echo "loop.sh: ngspice reported an error in run $name, see $dir/$name.log" >&2
        exit 2
    fi
    if [ -s phase.txt ]; then
        mv phase.txt "$name.phase.txt"
    fi
    echo "$name: $(( SECONDS - started )) s wall, $(cat "$name.cpu") s cpu" >> runs.txt
}

# value NAME FIGURE: a measure from a run's log, or failure
value() {
    local found
    found=$(awk -v key="$2" '$1 == key && $2 == "=" {print $3}' "$1.log" | tail -n 1)
    if [[ ! $found =~ ^[-+0-9.eE]+$ ]]; then
        echo "loop.sh: no value of $2 in run $1" >&2
        exit 2
    fi
    echo "$found"
}

# frequency NAME: VCO frequency from 16 periods of an open-loop run
frequency() {
    python3 -c "print(16 / ($(value "$1" tc_b) - $(value "$1" tc_a)))"
}

#------------------------------------------------------------------------------
# preset: band nearest 8 GHz at 0.6 V, then the lock voltage
#------------------------------------------------------------------------------

band=${LOOP_BAND:-8}
for step in 1 2 3; do
    run "band$band" "$band" 0.6 0 1 "$open_stop"
    f=$(frequency "band$band")
    echo "band $band at 0.6 V: $f Hz" >> runs.txt
    next=$(python3 -c "b = $band + round(($f_target - $f) / 90e6); print(max(0, min(15, b)))")
    [ "$next" = "$band" ] && break
    band=$next
done

run low "$band" 0.45 0 1 "$open_stop"
run high "$band" 0.75 0 1 "$open_stop"
f_low=$(frequency low)
f_high=$(frequency high)
vlock=$(python3 -c "print(round(0.45 + 0.3 * ($f_target - $f_low) / ($f_high - $f_low), 4))")
kvco=$(python3 -c "print(($f_high - $f_low) / 0.3)")
in_range=$(python3 -c "print(int(0.3 <= $vlock <= 0.9))")
if [ "$in_range" != 1 ]; then
    echo "loop.sh: band $band needs vtune $vlock V for 8 GHz, outside 0.3 to 0.9 V" >&2
    exit 2
fi

run preset "$band" "$vlock" 0 1 "$open_stop"
f_preset=$(frequency preset)

#------------------------------------------------------------------------------
# closed loop, first sampling edge start_offset ahead of a VCO rising crossing
#------------------------------------------------------------------------------

delay=$(python3 - <<EOF
import math
crossing, period, t_ref = $(value preset tc_a), 1 / $f_preset, $t_ref
first = $t_close + 1e-9
wanted = crossing + math.ceil((first - crossing) / period) * period - $start_offset
falling = 0.5 * t_ref + 15e-12
print(f"{(wanted - falling) % t_ref:.6e}")
EOF
)
stop=$(python3 -c "print($t_close + $settle_cycles * $t_ref)")
run closed "$band" "$vlock" "$delay" "$t_close" "$stop"

"$measure" phase closed.phase.txt --ref 'v(ref)' --ref-threshold "$(python3 -c "print($vdd / 2)")" \
    --edge fall --vco-p 'v(xdut.coil_p)' --vco-n 'v(xdut.coil_n)' --vco-period "$(python3 -c "print(1 / $f_target)")" \
    --from "$t_close" --window 40 --settle 8 --csv closed.phase.csv > phase.figures

#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------

grep -E '^(start_error_ps|lock_error_ps|final_phase_ps|drift_ps_per_us|samples) = ' phase.figures
vcc=${SIGNOFF_VCC:?}
python3 - <<EOF
icc, idd = abs($(value closed icc)), abs($(value closed idd))
print(f"power_mw = {1e3 * (icc * $vcc + idd * $vdd):.3f}")
print(f"icc_ma = {1e3 * icc:.3f}")
print(f"idd_ma = {1e3 * idd:.3f}")
EOF
echo "band = $band"
echo "vtune_preset_v = $vlock"
echo "vtune_end_v = $(value closed vtune_end)"
echo "kvco_mhz_per_v = $(python3 -c "print(round($kvco / 1e6, 2))")"
echo "inner_flag_avg_v = $(value closed inner_avg)"
echo "outer_flag_avg_v = $(value closed outer_avg)"
echo "cpu_s = $(awk '{s += $NF} END {print s}' <(sed -n 's/.* \([0-9.]*\) s cpu$/\1/p' runs.txt))"
echo "closed_cpu_s = $(cat closed.cpu)"
