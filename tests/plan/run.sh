#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh  checks of the committed plan constants
#------------------------------------------------------------------------------

set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
generate="python3 $root/tools/plan/generate.py"
failed=0

# committed files as the generator writes them
$generate --check --output "$root" || failed=1

# an altered file and a missing one must both fail the check
$generate --output "$work" > /dev/null || { echo "FAIL plan: generator did not run"; exit 1; }
printf ' ' >> "$work/model/plan.h"
rm "$work/bench/plan.spice"
$generate --check --output "$work" > "$work/check.log"
status=$?
if [ $status -ne 0 ] && grep -q '^FAIL plan: model/plan.h' "$work/check.log" &&
   grep -q '^FAIL plan: bench/plan.spice' "$work/check.log" &&
   grep -q '^PASS plan: rtl/letdiv_plan_pkg.sv' "$work/check.log"; then
    echo "PASS plan: an altered and a missing file fail the check"
else
    echo "FAIL plan: an altered or a missing file passed the check"
    failed=1
fi
exit $failed
