#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run_faults.sh  reset test on the logic and on deliberate test bugs
#------------------------------------------------------------------------------

set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# run CASE [PATCH]: the reset test in a copy, with the patch applied
run() {
    local copy=$work/$1
    mkdir -p "$copy/bench" "$copy/tests"
    cp -r "$root/rtl" "$copy/"
    cp -r "$root/tests/reset" "$copy/tests/"
    cp "$root/bench/reset.sh" "$copy/bench/"
    if [[ -n ${2:-} ]] && ! (cd "$copy" && patch -s -p1 < "$2"); then
        echo "FAIL reset $1: patch did not apply"
        failed=1
        return 2
    fi
    (cd "$copy" && SIGNOFF_DIR=$copy/out bash bench/reset.sh --strict) > "$copy/figures" 2> "$copy/errors"
}

run clean
status=$?
if [[ $status -eq 0 ]] && grep -qx 'unknown_outputs = 0' "$work/clean/figures" &&
   grep -qx 'reset_mismatches = 0' "$work/clean/figures"; then
    echo "PASS reset clean: no unknown output, every reset value as in the first reset"
else
    echo "FAIL reset clean: status $status, $(tr '\n' ' ' < "$work/clean/figures")"
    failed=1
fi

# Each deliberate test bug must give unknown outputs and a non-zero exit.
for patch in "$root"/tests/cases/reset/*.patch; do
    name=$(basename "$patch" .patch)
    run "$name" "$patch"
    status=$?
    [[ $status -eq 2 ]] && continue
    unknown=$(sed -n 's/^unknown_outputs = //p' "$work/$name/figures")
    if [[ $status -ne 0 && -n $unknown && $unknown -gt 0 ]]; then
        echo "PASS reset $name: caught, unknown_outputs = $unknown, exit $status"
    else
        echo "FAIL reset $name: not caught, unknown_outputs = ${unknown:-missing}, exit $status"
        failed=1
    fi
done
exit $failed
