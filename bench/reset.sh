#!/usr/bin/env bash
#------------------------------------------------------------------------------
# reset.sh  Icarus reset test of the control logic
#------------------------------------------------------------------------------

set -euo pipefail

dir=${SIGNOFF_DIR:-build/reset}
mkdir -p "$dir"

sources=(rtl/*.sv)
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
grep '^unknown: ' "$dir/reset.log" >&2 || true
grep -q '^checks = 4$' "$dir/reset.log" || { echo "reset: checks incomplete" >&2; exit 1; }
count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$dir/reset.log")
[[ -n $count ]] || { echo "reset: no unknown_outputs line" >&2; exit 1; }
echo "unknown_outputs = $count"
