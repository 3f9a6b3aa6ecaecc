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
# before an input rise, so input and output count the same cycles.
steady_from=1.98e-9;   steady_to=5.08e-9       # five cycles before the first stop
low_first=25.6e-9;     low_last=25.9e-9        # first rise after 20.3 ns low
high_first=50.9e-9;    high_last=51.2e-9       # first fall after 20.2 ns high
before_from=51.33e-9;  before_to=53.205e-9     # three cycles before the step
step_from=53.05e-9;    step_to=55.7e-9         # both steps and the edges after them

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
        rise = worst(v["step_rise_a_min"] - v["before_rise_a"], v["step_rise_a_max"] - v["before_rise_a"])
        fall = worst(v["step_fall_a_min"] - v["before_fall_a"], v["step_fall_a_max"] - v["before_fall_a"])
        printf "rx_cm_step_ps = %.3f\n", (rise > fall ? rise : fall)
        printf "rx_cm_extra_edges = %d\n", v["cycles_out"] - v["cycles_in"]
    }' "$values"
