#!/usr/bin/env bash
#------------------------------------------------------------------------------
# cli.sh  letdiv-model exit codes and figures on good and bad inputs
#------------------------------------------------------------------------------
# usage: tests/model/cli.sh LETDIV_MODEL

set -euo pipefail
model=$1
good=tests/cases/model/typical.txt
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# expect NAME STATUS COMMAND...: the command's exit status must be STATUS
expect() {
    local name=$1 status=$2
    shift 2
    local got=0
    "$@" > "$scratch/out" 2> "$scratch/err" || got=$?
    if [ "$got" -eq "$status" ]; then
        echo "PASS $name: exit $got"
    else
        echo "FAIL $name: exit $got, expected $status ($(head -c 200 "$scratch/err"))"
    fi
}

grep -v '^filter_r_ohm' "$good" > "$scratch/missing.txt"
{ cat "$good"; echo "filter_r2_ohm = 1"; } > "$scratch/unknown.txt"
sed 's/^filter_c1_f .*/filter_c1_f = 24pF/' "$good" > "$scratch/garbled.txt"
{ cat "$good"; echo "filter_c1_f = 24e-12"; } > "$scratch/duplicated.txt"
grep -v '^noise_pump_a2_hz' "$good" > "$scratch/no_pump_noise.txt"
grep -v '^pump_pole_fraction' "$good" > "$scratch/no_pump_pole.txt"
grep -vE '^(pfd_|fll_pump_)' "$good" > "$scratch/no_acquire.txt"

expect "missing key" 2 "$model" "$scratch/missing.txt" bandwidth
expect "unknown key" 2 "$model" "$scratch/unknown.txt" bandwidth
expect "garbled value" 2 "$model" "$scratch/garbled.txt" bandwidth
expect "duplicated key" 2 "$model" "$scratch/duplicated.txt" bandwidth
expect "missing file" 2 "$model" "$scratch/none.txt" bandwidth
expect "unknown mode" 2 "$model" "$good" lock
expect "jitter needs its noise keys" 2 "$model" "$scratch/no_pump_noise.txt" jitter
expect "bandwidth without noise keys" 0 "$model" "$scratch/no_pump_noise.txt" bandwidth
expect "pump dynamics needed" 2 "$model" "$scratch/no_pump_pole.txt" step --step-ps 1
expect "garbled option" 2 "$model" "$good" step --step-ps 1x
expect "step without the PFD and FLL pump keys" 0 "$model" "$scratch/no_acquire.txt" step --step-ps 10 --band 7 --code 7
expect "bandwidth needs the PFD and FLL pump keys" 2 "$model" "$scratch/no_acquire.txt" bandwidth

# figures come out as name = number
"$model" "$good" bandwidth > "$scratch/figures" 2>&1 || true
if grep -qE '^bandwidth_mhz = [0-9.e+-]+$' "$scratch/figures"; then
    echo "PASS bandwidth figure printed: $(grep '^bandwidth_mhz' "$scratch/figures")"
else
    echo "FAIL bandwidth figure printed: $(tail -1 "$scratch/figures")"
fi

# calibration reads the VCO keys alone, and the loop modes judge the
# calibrated band and every other kept band
grep -E '^(f_ref_hz|n_div|vco_f_|vco_shape_|vco_band_lock)' "$good" > "$scratch/vco_only.txt"
expect "calibration on the VCO keys alone" 0 "$model" "$scratch/vco_only.txt" calibrate
grep -v '^vco_shape_t5' "$scratch/vco_only.txt" > "$scratch/vco_short.txt"
expect "calibration needs every VCO key" 2 "$model" "$scratch/vco_short.txt" calibrate
"$model" "$scratch/vco_only.txt" calibrate > "$scratch/calibrate" 2>&1 || true
kept=$(awk '$1 == "kept_bands" {print $3}' "$scratch/figures")
band=$(awk '$1 == "calibrated_band" {print $3}' "$scratch/figures")
if [ -n "$kept" ] && [ "$kept" -ge 1 ] && grep -qx "calibrate_band = $band" "$scratch/calibrate" &&
        [ "$(grep -c '^bandwidth_mhz_b' "$scratch/figures")" = "$kept" ]; then
    echo "PASS kept bands: $kept judged, band $band calibrated in both modes"
else
    echo "FAIL kept bands: '$kept' judged, calibrated band '$band', $(head -1 "$scratch/calibrate")"
fi

# step_settled tells a settled 30 ps step from one cut short, which still
# exits 0
step_figures() {
    "$model" "$good" step --step-ps 30 --cycles "$1" > "$scratch/step_$1" 2>&1 || echo "exit $?" >> "$scratch/step_$1"
    echo "$(grep -E '^step_settled = ' "$scratch/step_$1") $(grep -cE '^step_settle_ns = ' "$scratch/step_$1") $(grep -c '^exit' "$scratch/step_$1")"
}
if [ "$(step_figures 640)" = "step_settled = 1 1 0" ] && [ "$(step_figures 128)" = "step_settled = 0 0 0" ]; then
    echo "PASS step_settled: 1 after 640 cycles, 0 with no settling time after 128"
else
    echo "FAIL step_settled: '$(step_figures 640)' after 640 cycles, '$(step_figures 128)' after 128"
fi
expect "step shorter than 128 cycles" 2 "$model" "$good" step --step-ps 10 --cycles 127

"$model" "$good" step --step-ps 10 --csv "$scratch/step.csv" > /dev/null 2>&1 || true
rows=$(($(cat "$scratch/step.csv" 2> /dev/null | wc -l) - 1))
if [ "$(head -1 "$scratch/step.csv")" = "time_s,phase_error_ps" ] && [ "$rows" -eq 640 ]; then
    echo "PASS step trajectory: $rows rows of time_s,phase_error_ps"
else
    echo "FAIL step trajectory: $rows rows, header $(head -1 "$scratch/step.csv")"
fi
