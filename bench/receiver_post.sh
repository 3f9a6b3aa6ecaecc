#!/bin/bash
#------------------------------------------------------------------------------
# receiver_post.sh  figures of the receiver bench from its waveforms
#------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
measure=$root/build/bin/letdiv-measure
cd "$SIGNOFF_DIR"
data=receiver_out.txt

if [ ! -f run.log ] || grep -q -i -E 'transient op started|timestep too small|simulation\(s\) aborted' run.log; then
    echo "receiver_post.sh: the run did not start cleanly or stopped early, see run.log" >&2
    exit 1
fi
[ -x "$measure" ] || { echo "receiver_post.sh: $measure is not built" >&2; exit 1; }

half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", v / 2 }')

# Times as in bench/receiver.spice. Each window opens and closes 20 ps
# before an input rise, so input and output count the same cycles. Recovery
# windows run three cycles from 5, 10 and 20 ns after each static input.
steady_from=20.08e-9;  steady_to=23.205e-9     # five cycles after 20 ns of running
low_first=45.6e-9;     low_last=45.9e-9        # first rise after 20 ns low
high_first=95.9e-9;    high_last=96.2e-9       # first fall after 20.6 ns high
low_5_from=50.705e-9;   low_5_to=52.58e-9
low_10_from=55.705e-9;  low_10_to=57.58e-9
low_20_from=65.705e-9;  low_20_to=67.58e-9
high_5_from=101.33e-9;  high_5_to=103.205e-9
high_10_from=106.33e-9; high_10_to=108.205e-9
high_20_from=116.33e-9; high_20_to=118.205e-9
before_from=116.33e-9; before_to=119.455e-9    # five cycles before the step
step_from=120.03e-9;   step_to=123.205e-9      # both steps and the edges after them

# delay NAME SIGNAL_IN SIGNAL_OUT EDGE FROM TO: mean input-to-output delay
delay() {
    local figures
    figures=$("$measure" delay "$data" --from-signal "$2" --from-edge "$4" --to-signal "$3" \
        --to-edge "$4" --threshold 0 --to-threshold "$half" --from "$5" --to "$6")
    echo "$figures" | awk -v name="$1" '$1 == "delay_mean_ps" { print name " " $3 }
                                         $1 == "delay_min_ps"  { print name "_min " $3 }
                                         $1 == "delay_max_ps"  { print name "_max " $3 }
                                         $1 == "count"         { print name "_count " $3 }'
}

# cycles SIGNAL THRESHOLD FROM TO: whole periods between rises
cycles() {
    "$measure" duty "$data" --signal "$1" --threshold "$2" --from "$3" --to "$4" \
        | awk '$1 == "cycles" { print $3 }'
}

values=values.txt
{
    delay rise_a   in_a out_a rise "$steady_from" "$steady_to"
    delay fall_a   in_a out_a fall "$steady_from" "$steady_to"
    delay rise_b   in_b out_b rise "$steady_from" "$steady_to"
    delay fall_b   in_b out_b fall "$steady_from" "$steady_to"
    delay first_rise_a in_a out_a rise "$low_first"  "$low_last"
    delay first_fall_a in_a out_a fall "$high_first" "$high_last"
    for when in 5 10 20; do
        from=low_${when}_from; to=low_${when}_to
        delay "low_${when}_rise_a" in_a out_a rise "${!from}" "${!to}"
        delay "low_${when}_fall_a" in_a out_a fall "${!from}" "${!to}"
        from=high_${when}_from; to=high_${when}_to
        delay "high_${when}_rise_a" in_a out_a rise "${!from}" "${!to}"
        delay "high_${when}_fall_a" in_a out_a fall "${!from}" "${!to}"
    done
    delay before_rise_a in_a out_a rise "$before_from" "$before_to"
    delay before_fall_a in_a out_a fall "$before_from" "$before_to"
    delay step_rise_a in_a out_a rise "$step_from" "$step_to"
    delay step_fall_a in_a out_a fall "$step_from" "$step_to"
    "$measure" duty "$data" --signal out_a --threshold "$half" --from "$steady_from" --to "$steady_to" \
        | awk '$1 == "duty_pct" { print "duty_a " $3 }'
    "$measure" duty "$data" --signal out_b --threshold "$half" --from "$steady_from" --to "$steady_to" \
        | awk '$1 == "duty_pct" { print "duty_b " $3 }'
    echo "cycles_in $(cycles in_a 0 "$step_from" "$step_to")"
    echo "cycles_out $(cycles out_a "$half" "$step_from" "$step_to")"
} > "$values"

# Every value must be there, because a missing one would leave its figure out
# silently.
for name in rise_a fall_a rise_b fall_b first_rise_a first_fall_a before_rise_a before_fall_a \
    low_5_rise_a low_5_fall_a low_10_rise_a low_10_fall_a low_20_rise_a low_20_fall_a \
    high_5_rise_a high_5_fall_a high_10_rise_a high_10_fall_a high_20_rise_a high_20_fall_a \
    step_rise_a_min step_rise_a_max step_fall_a_min step_fall_a_max duty_a duty_b cycles_in cycles_out; do
    if ! awk -v n="$name" '$1 == n && $2 ~ /^-?[0-9.]+$/ { found = 1 } END { exit !found }' "$values"; then
        echo "receiver_post.sh: no value for $name" >&2
        exit 1
    fi
done

awk '
    { v[$1] = $2 }
    function abs(x) { return x < 0 ? -x : x }
    function worst(a, b) { return abs(a) > abs(b) ? abs(a) : abs(b) }
    END {
        printf "rx_delay_rise_ps = %.3f\n", v["rise_a"]
        printf "rx_delay_fall_ps = %.3f\n", v["fall_a"]
        printf "rx_duty_pct = %.4f\n", v["duty_a"]
        printf "rx_duty_b_pct = %.4f\n", v["duty_b"]
        printf "rx_pair_skew_rise_ps = %.3f\n", v["rise_a"] - v["rise_b"]
        printf "rx_pair_skew_fall_ps = %.3f\n", v["fall_a"] - v["fall_b"]
        printf "rx_static_recovery_rise_ps = %.3f\n", v["first_rise_a"] - v["rise_a"]
        printf "rx_static_recovery_fall_ps = %.3f\n", v["first_fall_a"] - v["fall_a"]
        printf "rx_static_recovery_ps = %.3f\n", worst(v["first_rise_a"] - v["rise_a"], v["first_fall_a"] - v["fall_a"])
        for (n = 0; n < 3; n++) {
            t = n == 0 ? 5 : (n == 1 ? 10 : 20)
            low  = worst(v["low_" t "_rise_a"] - v["rise_a"], v["low_" t "_fall_a"] - v["fall_a"])
            high = worst(v["high_" t "_rise_a"] - v["rise_a"], v["high_" t "_fall_a"] - v["fall_a"])
            printf "rx_recovery_%dns_ps = %.3f\n", t, (low > high ? low : high)
        }
        rise = worst(v["step_rise_a_min"] - v["before_rise_a"], v["step_rise_a_max"] - v["before_rise_a"])
        fall = worst(v["step_fall_a_min"] - v["before_fall_a"], v["step_fall_a_max"] - v["before_fall_a"])
        printf "rx_cm_step_ps = %.3f\n", (rise > fall ? rise : fall)
        printf "rx_cm_extra_edges = %d\n", v["cycles_out"] - v["cycles_in"]
    }' "$values"
