#!/usr/bin/env bash
#------------------------------------------------------------------------------
# swap.sh  loop bring-up, one block swapped to transistors per stage
#------------------------------------------------------------------------------
# usage: bench/bringup/swap.sh STAGE|all [JOBS]
# Stage 0 is all behavioural; each later stage adds the transistor blocks of
# its row. Runs at the typical corner in build/bringup/sSTAGE/.

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

stages=(
    ""
    "loop_filter"
    "loop_filter gm_pump"
    "loop_filter gm_pump sampler"
    "loop_filter gm_pump sampler bias"
    "loop_filter gm_pump sampler bias vco vco_buffer"
    "loop_filter gm_pump sampler bias vco vco_buffer divider fll_divider cml2cmos pfd fll_pump"
)
blocks="bias vco vco_buffer sampler gm_pump loop_filter"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

stage() {
    local number=$1 folder=$root/build/bringup/s$1
    local chosen=" ${stages[$1]} "
    rm -rf "$folder"
    mkdir -p "$folder/init"

    # corner header, typical
    {
        echo ".lib $models/cornerMOSlv.lib mos_tt"
        echo ".lib $models/cornerMOShv.lib mos_tt"
        echo ".lib $models/cornerHBT.lib hbt_typ"
        echo ".lib $models/cornerRES.lib res_typ"
        echo ".lib $models/cornerCAP.lib cap_typ"
        echo ".lib $models/cornerDIO.lib dio_tt"
        echo ".include $stdcells"
        echo ".option seed=1"
        echo ".temp 27"
        echo ".param vdd=1.2 vcc=3.3 coil_scale=1.0"
    } > "$folder/header.spice"

    # transistor or behavioural blocks
    {
        for block in $blocks; do
            if [[ $chosen == *" $block "* ]]; then
                cat "spice/$block.spice"
            else
                cat "bench/bringup/behavioural/$block.spice"
            fi
            echo
        done
        if [[ $chosen == *" divider "* ]]; then
            for block in divider fll_divider cml2cmos pfd fll_pump; do
                cat "spice/$block.spice"
                echo
            done
        else
            cat bench/bringup/behavioural/idle.spice
        fi
    } > "$folder/cells.spice"

    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/init/.spiceinit"
    echo "set num_threads=1" >> "$folder/init/.spiceinit"

    SPICE_USERINIT_DIR=$folder/init PDK=ihp-sg13g2 \
    SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
    SIGNOFF_VDD=1.2 SIGNOFF_VCC=3.3 \
        bash bench/loop.sh > "$folder/figures.txt" 2> "$folder/errors.txt" \
        && echo "stage $number (${stages[$1]:-behavioural}): $(tr '\n' ' ' < "$folder/figures.txt")" \
        || echo "stage $number (${stages[$1]:-behavioural}): FAILED, $(tail -n 1 "$folder/errors.txt")"
}

if [ "${1:-all}" = all ]; then
    jobs=${2:-2}
    for number in "${!stages[@]}"; do
        stage "$number" &
        if [ "$(jobs -r | wc -l)" -ge "$jobs" ]; then wait -n; fi
    done
    wait
else
    stage "$1"
fi
