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
start=9e-9
slot=4.5e-9
settle=3.1e-9
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }')

# The run must reach its operating point without the transient fallback and
# run to its end.
if [ ! -f run.log ] || grep -q -i -E 'transient op started|timestep too small|simulation\(s\) aborted' run.log; then
    echo "divider_post.sh: the run did not start cleanly or stopped early, see run.log" >&2
    exit 1
fi

# Every measurement runs even when an earlier one fails, so that each figure
# that exists is printed. A figure that can't be measured is left out, and
# signoff fails its row for the missing line; the script fails only when the
# run itself did not complete, because its exit status drops every figure.
failed=0

# clock duty after the receivers have settled
"$measure" duty "$data" --signal 'v(clk_out)' --threshold "$threshold" --from "$start" \
    | grep '^duty_pct' || failed=1

# strobe delay of every code in its own window
codes=codes.txt
: > "$codes"
for k in 0 1 2 3 4 5 6 7 8 9; do
    awk -v k="$k" -v s="$start" -v w="$slot" -v d="$settle" \
        'BEGIN { printf "%d %.4e %.4e\n", k, s + k * w + d, s + (k + 1) * w - 0.05e-9 }' >> "$codes"
done
if ! "$measure" strobe "$data" --clock 'v(clk_out)' --strobe 'v(strobe_out)' --threshold "$threshold" \
    --period 625e-12 --codes "$codes" > strobe.figures; then
    failed=1
    # The worst code is then unknown, but each window that has its edges
    # still gives its own delay.
    while read -r k from to; do
        echo "$k $from $to" > code_$k.txt
        "$measure" strobe "$data" --clock 'v(clk_out)' --strobe 'v(strobe_out)' --threshold "$threshold" \
            --period 625e-12 --codes code_$k.txt 2> /dev/null | grep "^delay_ps_k$k " >> strobe.figures || true
    done < "$codes"
fi
grep -E '^(delay_ps_k[0-9]|strobe_error_ps) ' strobe.figures || failed=1
echo "strobe_codes_measured = $(grep -c '^delay_ps_k[0-9] ' strobe.figures || true)"

# clear margins: the clear must outlast the close of the window that the
# spurious edge opens, and be gone before the next counted edge
hold=()
release=()
for part in main copy; do
    while read -r k from to; do
        if [ "$part" = main ]; then from=$start; to=$(awk -v s="$start" -v w="$slot" 'BEGIN { printf "%.4e", s + 10 * w }'); fi
        h=$("$measure" delay "$data" --from-signal "x_$part" --from-edge fall --to-signal "clear_$part" \
            --to-edge fall --threshold 0 --from "$from" --to "$to" | awk '$1 == "delay_min_ps" { print $3 }') || failed=1
        r=$("$measure" delay "$data" --from-signal "clear_$part" --from-edge fall --to-signal "x_$part" \
            --to-edge rise --threshold 0 --from "$from" --to "$to" | awk '$1 == "delay_min_ps" { print $3 }') || failed=1
        [ -n "$h" ] && hold+=("$h")
        [ -n "$r" ] && release+=("$r")
        [ "$part" = main ] && break
    done < "$codes"
done
# copy windows without a clear leave fewer than eleven values
[ "${#hold[@]}" -eq 11 ] && [ "${#release[@]}" -eq 11 ] || failed=1
[ "${#hold[@]}" -gt 0 ] && printf '%s\n' "${hold[@]}" | sort -g | head -1 | awk '{ print "clear_hold_ps = " $1 }'
[ "${#release[@]}" -gt 0 ] && printf '%s\n' "${release[@]}" | sort -g | head -1 | awk '{ print "clear_release_ps = " $1 }'

[ "$failed" = 0 ] || echo "divider_post.sh: some figures could not be measured, see above" >&2
exit 0
