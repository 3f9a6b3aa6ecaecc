#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  known-answer tests of the VCO sweep figures
#------------------------------------------------------------------------------
# Runs from anywhere, needs ngspice. Exit status 1 on any failed check.

set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# figure FILE NAME: the number printed as NAME = number
figure() { awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1"; }

# expect FILE NAME VALUE TOLERANCE
expect() {
    local got
    got=$(figure "$1" "$2")
    if [ -z "$got" ] || ! awk -v g="$got" -v v="$3" -v t="$4" 'BEGIN { exit !((g - v)^2 <= t^2) }'; then
        echo "FAIL $(basename "$1" .log): $2 = ${got:-missing}, expected $3 +- $4"
        failed=1
    fi
}

for case in low_gap high_gap coverage_low coverage_high stopped stopped_hot; do
    (cd "$here" && ngspice -b "$case.spice") > "$work/$case.log" 2>&1
    echo $? > "$work/$case.status"
done

# bands 80 MHz apart with 240 MHz of tuning, one gap 130 MHz wider
for case in low_gap high_gap; do
    log=$work/$case.log
    expect "$log" fmin_ghz 7.3 0.001
    expect "$log" fmax_ghz 8.87 0.001
    expect "$log" overlap_mhz 30 1
    expect "$log" kvco_mhz_per_v_b0 400 2
    expect "$log" kvco_mhz_per_v_b15 400 2
    expect "$log" f_ghz_b2_lo 7.46 0.001
    expect "$log" f_ghz_b2_hi 7.70 0.001
    expect "$log" amp_v_b0 0.30 0.002
    expect "$log" amp_v_b15 0.45 0.002
    expect "$log" coverage_mhz_b2 160 0.2
    expect "$log" coverage_least_mhz 160 0.2
    expect "$log" spacing_widest_mhz 210 0.2
    expect "$log" kvco_lock_mhz_per_v 400 2
    expect "$log" drift_mhz 0 0.1
    expect "$log" keep_margin_mhz 25.39 0.01
    expect "$log" coverage_margin_mhz -100.78 0.3
done
expect "$work/low_gap.log" f_ghz_b4_lo 7.75 0.001
expect "$work/high_gap.log" f_ghz_b4_lo 7.62 0.001
expect "$work/low_gap.log" lock_band 6 0
expect "$work/high_gap.log" lock_band 7 0

# bands pivoting at 0.6 V, 500 MHz/V but one at 450 MHz/V, least coverage and
# widest gap swapped between the two cases, drift falling or curved with
# temperature; the keep margin is the plan's whatever the drift
for case in coverage_low coverage_high; do
    log=$work/$case.log
    expect "$log" fmin_ghz 7.27 0.001
    expect "$log" coverage_least_mhz 180 0.2
    expect "$log" lock_band 7 0
    expect "$log" kvco_lock_mhz_per_v 500 2
done
log=$work/coverage_low.log
expect "$log" fmax_ghz 8.79 0.001
expect "$log" overlap_mhz 200 1
expect "$log" coverage_mhz_b2 180 0.2
expect "$log" coverage_mhz_b13 200 0.2
expect "$log" spacing_widest_mhz 100 0.2
expect "$log" f_lock_room_ghz 7.98 0.001
expect "$log" f_lock_cold_ghz 7.9934 0.0002
expect "$log" f_lock_hot_ghz 7.9644 0.0002
expect "$log" drift_mhz 29 0.2
expect "$log" drift_hot_to_cold_mhz 29 0.2
expect "$log" keep_margin_mhz 25.39 0.01
expect "$log" coverage_margin_mhz 29.22 0.5
log=$work/coverage_high.log
expect "$log" fmax_ghz 8.80 0.001
expect "$log" overlap_mhz 190 1
expect "$log" coverage_mhz_b2 200 0.2
expect "$log" coverage_mhz_b13 180 0.2
expect "$log" spacing_widest_mhz 110 0.2
expect "$log" f_lock_room_ghz 8.01 0.001
expect "$log" f_lock_cold_ghz 8.0123 0.0002
expect "$log" f_lock_hot_ghz 8.0300 0.0002
expect "$log" drift_mhz 19.97 0.2
expect "$log" drift_hot_to_cold_mhz -17.69 0.2
expect "$log" keep_margin_mhz 25.39 0.01
expect "$log" coverage_margin_mhz 19.22 0.5

# a band without oscillation, at every vtune or only at 105 C, must fail the
# run and never print a figure
for case in stopped stopped_hot; do
    if [ "$(cat "$work/$case.status")" = 0 ] && ! grep -qi '^error' "$work/$case.log"; then
        echo "FAIL $case: the run passed"
        failed=1
    fi
    for name in fmin_ghz coverage_margin_mhz drift_mhz; do
        if [ -n "$(figure "$work/$case.log" $name)" ]; then
            echo "FAIL $case: $name was printed"
            failed=1
        fi
    done
done

[ $failed = 0 ] && echo "PASS vco_sweep: known-answer and stopped-band checks of the sweep, coverage and drift figures"
exit $failed
