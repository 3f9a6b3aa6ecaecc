#!/usr/bin/env bash
#------------------------------------------------------------------------------
# fll_divider.sh  FLL divider reset state at every corner, by hand
#------------------------------------------------------------------------------
# usage: bench/bringup/fll_divider.sh [CORNER...]
# Runs bench/bringup/fll_divider.spice with the input in both phases at each
# corner in build/bringup/fll_divider/, one ngspice at a time, and fails on
# the transient fallback or a missing figure.

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=ihp-sg13g2
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
corners=${*:-typical slow fast}

# header CORNER: kit sections, supplies and temperature of the corner
header() {
    local process res hbt vdd temp vcc
    case $1 in
        typical) process=tt res=typ hbt=typ vdd=1.2  temp=27  vcc=3.3   ;;
        slow)    process=ss res=wcs hbt=wcs vdd=1.14 temp=105 vcc=3.135 ;;
        fast)    process=ff res=bcs hbt=bcs vdd=1.26 temp=-40 vcc=3.465 ;;
        *)       echo "fll_divider.sh: unknown corner $1" >&2; exit 2 ;;
    esac
    echo ".lib $models/cornerMOSlv.lib mos_$process"
    echo ".lib $models/cornerMOShv.lib mos_$process"
    echo ".lib $models/cornerRES.lib res_$res"
    echo ".lib $models/cornerCAP.lib cap_$res"
    echo ".lib $models/cornerHBT.lib hbt_$hbt"
    echo ".lib $models/cornerDIO.lib dio_$process"
    echo ".temp $temp"
    echo ".param vdd=$vdd vcc=$vcc"
    echo ".include $stdcells"
    for cell in bias fll_divider cml2cmos; do echo ".include $root/spice/$cell.spice"; done
}

status=0
for corner in $corners; do
    for phase in 0 1; do
        folder=$root/build/bringup/fll_divider/${corner}_phase$phase
        rm -rf "$folder"
        mkdir -p "$folder"
        cd "$folder"
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
        cp "$root/bench/bringup/fll_divider.spice" .
        header "$corner" > header.spice
        echo ".param phase=$phase" > fll_divider_params.spice
        echo "fll_divider.sh: $corner, input phase $phase" >&2
        ngspice -b fll_divider.spice > run.log 2>&1 || status=2
        if grep -q 'Transient op started' run.log; then
            echo "fll_divider.sh: $corner phase $phase needed the transient fallback" >&2
            status=2
        fi
        method=$(grep -oE '(Dynamic gmin|True gmin|Source) stepping completed' run.log | head -n 1 || true)
        echo "$corner phase $phase: operating point by ${method:-direct Newton}"
        grep -E '^v\(xfll\.[mq][123]' run.log | awk '{printf "  %s = %.3f\n", $1, $3}' || true
        for name in first_edge delay period current; do
            value=$(awk -v key="$name" '$1 == key && $2 == "=" {print $3}' run.log)
            [ -n "$value" ] || { echo "fll_divider.sh: no $name at $corner phase $phase" >&2; status=2; }
            echo "  $name = ${value:-missing}"
        done
    done
done
exit $status
