#!/bin/bash
#------------------------------------------------------------------------------
# run.sh  known answers and broken inputs of bench/start/state.awk
#------------------------------------------------------------------------------
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
script=$here/../../../bench/start/state.awk
failed=0

# raw files written afresh by make_cases.py
cases=$(mktemp -d)
trap 'rm -rf "$cases"' EXIT
(cd "$cases" && python3 "$here/make_cases.py") || { echo "FAIL start_state: make_cases.py"; exit 1; }

state() {
    local raw=$1
    shift
    awk -f "$script" -v keep='^v\\(xdut\\.' -v drop='samp_n\\)$' -v from=2.9e-7 -v limit=0.02 \
        -v label=case -v kick_p='v(xdut.samp_p)' -v kick_n='v(xdut.samp_n)' -v kick=0.02 "$@" "$cases/$raw"
}

# last point, kick on samp_p, samp_n dropped, the inner node left out
out=$(state settled.raw) || { echo "FAIL start_state: settled case refused"; failed=1; }
expected=$'* case\n.ic v(xdut.a)=1.251\n.ic v(xdut.samp_p)=2.43'
if [ "$out" = "$expected" ]; then
    echo "PASS start_state settled: $(echo "$out" | tr '\n' ' ')"
else
    echo "FAIL start_state settled: got $(echo "$out" | tr '\n' ' ')"
    failed=1
fi

# the negative kick lands on samp_n when it is kept
out=$(awk -f "$script" -v keep='samp_n\)$' -v from=0 -v limit=1 -v label=case \
    -v kick_p='v(xdut.samp_p)' -v kick_n='v(xdut.samp_n)' -v kick=0.02 "$cases/settled.raw")
if [ "$out" = $'* case\n.ic v(xdut.samp_n)=2.37' ]; then
    echo "PASS start_state kick sign"
else
    echo "FAIL start_state kick sign: got $(echo "$out" | tr '\n' ' ')"
    failed=1
fi

# a moving node left free is neither printed nor tested, any other still is
out=$(state moving.raw -v free='samp_p\\)$') || { echo "FAIL start_state free: moving free node refused"; failed=1; }
if [ "$out" = $'* case\n.ic v(xdut.a)=1.251' ]; then
    echo "PASS start_state free: $(echo "$out" | tr '\n' ' ')"
else
    echo "FAIL start_state free: got $(echo "$out" | tr '\n' ' ')"
    failed=1
fi
if state moving.raw -v free='samp_n\\)$' > /dev/null 2>&1; then
    echo "FAIL start_state free: a moving node that is not free was accepted"
    failed=1
else
    echo "PASS start_state free: a moving node that is not free is refused"
fi

# a node still moving, a garbled value, no values: each must fail
for broken in moving garbled no_values; do
    if state $broken.raw > /dev/null 2>&1; then
        echo "FAIL start_state $broken: accepted"
        failed=1
    else
        echo "PASS start_state $broken: refused"
    fi
done
exit $failed
