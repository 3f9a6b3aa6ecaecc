#!/usr/bin/env bash
#------------------------------------------------------------------------------
# logic.sh  self-checking logic bench around the loop model
#------------------------------------------------------------------------------
# usage: bench/logic.sh [PARAMETER_FOLDER]   (default model/params)
#
# The bench is rebuilt from rtl/ first, so a patched copy of the logic is the
# one that runs.

set -euo pipefail
cd "$(dirname "$0")/.."

folder=${1:-model/params}
for corner in typical slow fast; do
    [ -f "$folder/$corner.txt" ] || { echo "logic.sh: no parameter file $folder/$corner.txt" >&2; exit 2; }
done

make --no-print-directory -f model/model.mk logic-bench >&2
build/bin/letdiv-logic-bench "$folder"
