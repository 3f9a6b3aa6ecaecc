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

for case in low_gap high_gap stopped; do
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
done
expect "$work/low_gap.log" f_ghz_b4_lo 7.75 0.001
expect "$work/high_gap.log" f_ghz_b4_lo 7.62 0.001

# a band without oscillation must fail the run, never print a figure
if [ "$(cat "$work/stopped.status")" = 0 ] && ! grep -qi '^error' "$work/stopped.log"; then
    echo "FAIL stopped: the run passed"
    failed=1
fi
if [ -n "$(figure "$work/stopped.log" fmin_ghz)" ]; then
    echo "FAIL stopped: fmin_ghz was printed"
    failed=1
fi

[ $failed = 0 ] && echo "PASS vco_sweep: known-answer and stopped-band checks of the sweep figures"
exit $failed
