#!/usr/bin/env bash
#------------------------------------------------------------------------------
# reset.sh  Icarus reset test of the control logic
#------------------------------------------------------------------------------
# usage: bench/reset.sh [--strict]
#
# The figures judge under signoff; --strict also exits 1 on any unknown output
# or reset value mismatch, for make reset.

set -euo pipefail

strict=0
[[ ${1:-} == --strict ]] && strict=1

dir=${SIGNOFF_DIR:-build/reset}
mkdir -p "$dir"

# the plan package first, before the modules that import it
sources=(rtl/letdiv_plan_pkg.sv)
for file in rtl/*.sv; do
    [[ $file == rtl/letdiv_plan_pkg.sv ]] || sources+=("$file")
done
for file in rtl/letdiv_control.sv tests/reset/reset_test.sv "${sources[@]}"; do
    [[ -f $file ]] || { echo "reset: missing $file" >&2; exit 1; }
done

# compile and run
iverilog -g2012 -Wall -Wno-timescale -s reset_test -o "$dir/reset_test.vvp" \
    "${sources[@]}" tests/reset/reset_test.sv > "$dir/compile.log" 2>&1 || {
    cat "$dir/compile.log" >&2
    echo "reset: iverilog failed" >&2
    exit 1
}
vvp -n "$dir/reset_test.vvp" > "$dir/reset.log" 2>&1 || {
    cat "$dir/reset.log" >&2
    echo "reset: vvp failed" >&2
    exit 1
}

# A run that stopped before its last check printed no count, and fails.
grep -E '^(unknown|reset value): ' "$dir/reset.log" >&2 || true
grep -q '^checks = 260$' "$dir/reset.log" || { echo "reset: checks incomplete" >&2; exit 1; }
count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$dir/reset.log")
mismatches=$(sed -n 's/^reset_mismatches = \([0-9][0-9]*\)$/\1/p' "$dir/reset.log")
[[ -n $count && -n $mismatches ]] || { echo "reset: no unknown_outputs or reset_mismatches line" >&2; exit 1; }
echo "unknown_outputs = $count"
echo "reset_mismatches = $mismatches"

if (( strict && (count > 0 || mismatches > 0) )); then
    echo "reset: the reset test failed" >&2
    exit 1
fi
