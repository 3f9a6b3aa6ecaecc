#!/bin/bash
#------------------------------------------------------------------------------
# divider_post.sh  figures of the divider bench from its waveforms
#------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
measure=$root/build/bin/letdiv-measure
cd "$SIGNOFF_DIR"
data=divider_out.txt

# slot timing, as in bench/divider.spice
first=2.5e-9
slot=3.4e-9
duty_from=12e-9
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }')

# The run must start from reset without the transient fallback of the
# operating point, and run to its end.
if [ ! -f run.log ] || grep -q -i -E 'transient op started|timestep too small|simulation\(s\) aborted' run.log; then
    echo "divider_post.sh: the run did not start cleanly or stopped early, see run.log" >&2
    exit 1
fi

# Every measurement runs even when an earlier one fails, so that each figure
# that exists is printed. A figure that can't be measured is left out, and
# signoff fails its row for the missing line.
failed=0

# clock duty once the receiver has settled; the main divider sees no code change
"$measure" duty "$data" --signal 'v(clk_out)' --threshold "$threshold" --from "$duty_from" \
    | grep '^duty_pct' || failed=1

# slot windows: strobe from 2.05 ns into the slot, when the copy runs
codes=codes.txt
slots=slots.txt
releases=releases.txt
: > "$codes"
: > "$slots"
: > "$releases"
for k in 0 1 2 3 4 5 6 7 8 9; do
    awk -v k="$k" -v s="$first" -v w="$slot" \
        'BEGIN { printf "%d %.4e %.4e\n", k, s + k * w + 2.05e-9, s + (k + 1) * w - 0.03e-9 }' >> "$codes"
    awk -v k="$k" -v s="$first" -v w="$slot" \
        'BEGIN { printf "%d %.4e %.4e\n", k, s + k * w, s + (k + 1) * w - 0.03e-9 }' >> "$slots"
    awk -v k="$k" -v s="$first" -v w="$slot" \
        'BEGIN { printf "%d %.4e %.4e\n", k, s + k * w + 0.6e-9, s + (k + 1) * w - 0.03e-9 }' >> "$releases"
done
if "$measure" strobe "$data" --clock 'v(clk_out)' --strobe 'v(strobe_out)' --threshold "$threshold" \
    --period 625e-12 --codes "$codes" > strobe.figures; then
    grep -E '^(delay_ps_k[0-9]|strobe_error_ps) ' strobe.figures
else
    failed=1
fi

# the same at the divider's CML outputs, ahead of the receivers
if "$measure" strobe "$data" --clock main_cml --strobe copy_cml --threshold 0 \
    --period 625e-12 --codes "$codes" > strobe_cml.figures; then
    grep -E '^(delay_ps_k[0-9]|strobe_error_ps) ' strobe_cml.figures | sed 's/^/cml_/'
else
    failed=1
fi

# least margin of one edge against another, both ways, over every slot
least() {
    local name=$1 from_signal=$2 from_edge=$3 to_signal=$4 to_edge=$5 windows=${6:-$slots}
    local values=()
    while read -r k from to; do
        value=$("$measure" delay "$data" --from-signal "$from_signal" --from-edge "$from_edge" \
            --to-signal "$to_signal" --to-edge "$to_edge" --threshold 0 --from "$from" --to "$to" \
            | awk '$1 == "delay_min_ps" { print $3 }') || true
        [ -n "$value" ] && values+=("$value")
    done < "$windows"
    if [ "${#values[@]}" -eq 0 ]; then
        failed=1
        return
    fi
    printf '%s\n' "${values[@]}" | sort -g | head -1 | awk -v n="$name" '{ print n " = " $1 }'
}

# release chain: g against the first latch's closing edge (its clock, the
# main's, falling), the first latch against the second's (chain clock
# rising), and the release
# against the copy's counted edges. The release windows start 0.6 ns into
# the slot, after the hold has fallen, because the hold lets the copy go
# while g is still low and the pulse then forces it again.
least release_g_after_ps        first_clock fall g           rise
least release_g_before_ps       g           rise first_clock fall
least release_latch_after_ps    chain_clock rise latch1      rise
least release_latch_before_ps   latch1      rise chain_clock rise
least release_window_after_ps   x_copy      rise force_copy  fall "$releases"
least release_window_before_ps  force_copy  fall x_copy      rise "$releases"

# clear margins of both cores: the clear must outlast the close of the window
# that the spurious edge opens, and be gone before the next counted edge
least clear_hold_main_ps        x_main      fall clear_main  fall
least clear_release_main_ps     clear_main  fall x_main      rise
least clear_hold_copy_ps        x_copy      fall clear_copy  fall
least clear_release_copy_ps     clear_copy  fall x_copy      rise

[ "$failed" = 0 ] || echo "divider_post.sh: some figures could not be measured, see above" >&2
exit 0
