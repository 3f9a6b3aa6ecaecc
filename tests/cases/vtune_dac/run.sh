#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  known-answer tests of the vtune_dac bench figures
#------------------------------------------------------------------------------
# Runs from anywhere. Exit status 1 on any failed check.

set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
post=$here/../../../bench/vtune_dac_post.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

figure() { awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1"; }

expect() {
    local got
    got=$(figure "$1" "$2")
    if [ -z "$got" ] || ! awk -v g="$got" -v v="$3" -v t="$4" 'BEGIN { exit !((g - v)^2 <= t^2) }'; then
        echo "FAIL $(basename "$1" .log): $2 = ${got:-missing}, expected $3 +- $4"
        failed=1
    fi
}

post() { SIGNOFF_DIR=$work/$1 SIGNOFF_VDD=${2:-1.2} bash "$post" > "$work/$1.log" 2>&1; echo $? > "$work/$1.status"; }

# the same worst step, drop and figures with the larger value first and last
bash "$here/make_case.sh" "$work/low_first" 0.0005 0.0002 0.00002 0.00001 0
bash "$here/make_case.sh" "$work/high_first" 0.0002 0.0005 0.00001 0.00002 0
post low_first
post high_first
for case in low_first high_first; do
    log=$work/$case.log
    expect "$log" dac_step_mv 2.8529 0.0002
    expect "$log" dac_min_step_mv 2.3529 0.0002
    expect "$log" dac_hold_drop_mv 0.0200 0.0002
    expect "$log" dac_drift_mv 1.5 0.0001
    expect "$log" idd_standby_ua 3.1 0.0001
    expect "$log" dac_drift_worst_mv 2.5 0.0002
    expect "$log" dac_drift_worst_code 127 0
    expect "$log" comparator_idd_ua 80 0.001
    expect "$log" comparator_decision 1 0
    expect "$log" comparator_delay_ns 1.5 0.011
    expect "$log" comparator_first_offset_mv 0.5 0.005
    expect "$log" comparator_offset_mv 0.5 0.001
    expect "$log" comparator_first_gain -10 0.01
    expect "$log" dac_settled 1 0
    expect "$log" dac_settle_ns 249.4 0.6
    expect "$log" dac_bit_cycles 81 0
    expect "$log" held_drift_mv_per_ms 2.0 0.0001
done

# endpoint INL: -0.1154 step at code 99 (low first), -0.1470 at code 199 (high first)
expect "$work/low_first.log" dac_inl_lsb 0.1154 0.0002
expect "$work/high_first.log" dac_inl_lsb 0.1470 0.0002
# ideal error: the 0.7 mV of bumps at code 255 plus the 0.02 mV drop
expect "$work/low_first.log" dac_output_error_mv 0.7200 0.0002
expect "$work/high_first.log" dac_output_error_mv 0.7200 0.0002
# own-ends error: the 0.2718 mV step at code 99 (low first), 0.3463 mV at
# code 199 (high first), each with the 0.02 mV drop
expect "$work/low_first.log" ladder_error_mv 0.2918 0.0002
expect "$work/high_first.log" ladder_error_mv 0.3663 0.0002

# at 1.26 V the ideal levels are the same fractions of the supply, so an
# exact ladder reads only its drop; a bow below the cold levels, twice the
# size, keeps its size
bash "$here/make_case.sh" "$work/high_supply" 0 0 0.00003 0.00001 0 1.5e-9 0.5e-3 1.26 -2e-3
post high_supply 1.26
expect "$work/high_supply.log" dac_step_mv 2.4706 0.0002
expect "$work/high_supply.log" dac_output_error_mv 0.0300 0.0002
expect "$work/high_supply.log" dac_drift_worst_mv 3.5 0.0002

# an offset below the ladder, 1.6 times the size, keeps its sign
bash "$here/make_case.sh" "$work/below_offset" 0 0 0 0 0 1.5e-9 -0.8e-3
post below_offset
expect "$work/below_offset.log" comparator_offset_mv -0.8 0.001

# the slower of the two records sets the delay, in either order
bash "$here/make_case.sh" "$work/late_above" 0 0 0 0 0 2.3e-9
post late_above
expect "$work/late_above.log" comparator_delay_ns 1.8 0.011
expect "$work/late_above.log" comparator_decision 1 0

# swapped comparator records must fail the decision
bash "$here/make_case.sh" "$work/swapped" 0 0 0 0 1
post swapped
expect "$work/swapped.log" comparator_decision 0 0

# a missing file or drift walk, a missing ladder tap, a garbled reading, a
# record without d3, a walk that stops short of -40 C and a missing supply
# reading must fail the run
bash "$here/make_case.sh" "$work/missing" 0 0 0 0 0
rm "$work/missing/hold.txt"
bash "$here/make_case.sh" "$work/no_walk" 0 0 0 0 0
rm "$work/no_walk/drift.raw"
bash "$here/make_case.sh" "$work/no_tap" 0 0 0 0 0
sed -i 's/xtree\.x0\.x1\.mid/xtree.x0.x1.gone/' "$work/no_tap/ladder.raw"
bash "$here/make_case.sh" "$work/garbled" 0 0 0 0 0
sed -i 's/^hot_v_c255 = .*/hot_v_c255 = nan/' "$work/garbled/run.log"
bash "$here/make_case.sh" "$work/no_trip" 0 0 0 0 0
sed -i '/^gate_trip_v/d' "$work/no_trip/run.log"
bash "$here/make_case.sh" "$work/no_last" 0 0 0 0 0
awk '{ $5 = ""; print }' "$work/no_last/compare_below.txt" > "$work/no_last/cut.txt"
mv "$work/no_last/cut.txt" "$work/no_last/compare_below.txt"
bash "$here/make_case.sh" "$work/short_sweep" 0 0 0 0 0
sed -i 's/^ 2\t-4\.0*e+01/ 2\t-2.5e+01/' "$work/short_sweep/drift.raw"
bash "$here/make_case.sh" "$work/no_supply" 0 0 0 0 0
sed -i '/^supply_v/d' "$work/no_supply/run.log"
for case in missing no_walk no_tap garbled no_trip no_last short_sweep no_supply; do
    post $case
    if [ "$(cat "$work/$case.status")" = 0 ]; then
        echo "FAIL $case: the post script passed"
        failed=1
    fi
done

[ $failed = 0 ] && echo "PASS vtune_dac: known-answer, order and broken-input checks of the bench figures"
exit $failed
