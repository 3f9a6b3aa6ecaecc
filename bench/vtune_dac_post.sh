#!/bin/bash
#------------------------------------------------------------------------------
# vtune_dac_post.sh  figures of the vtune_dac bench
#------------------------------------------------------------------------------
set -euo pipefail

cd "$SIGNOFF_DIR"
vdd=$SIGNOFF_VDD
lsb=$(awk -v v="$vdd" 'BEGIN { printf "%.10e", v / 510 }')

# reference period and the part of it left for the decision, after the
# control logic's clock-to-output and the sampling flip-flop's setup
period=3.125e-9
window=2.8e-9
settle_tolerance=$(awk -v l="$lsb" 'BEGIN { printf "%.10e", 0.25 * l }')

for file in run.log ladder.raw drift.raw compare_above.txt compare_below.txt settle.txt hold.txt; do
    if [ ! -s "$file" ]; then
        echo "vtune_dac_post: $file is missing or empty" >&2
        exit 1
    fi
done

# reading NAME: the number that the deck printed as NAME, or failure
reading() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { v = $3 } END { print v }' run.log)
    if ! awk -v v="$value" 'BEGIN { exit !(v ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) }'; then
        echo "vtune_dac_post: reading $1 is missing or garbled" >&2
        exit 1
    fi
    echo "$value"
}

#------------------------------------------------------------------------------
# ladder: largest step and endpoint INL from the 256 tap voltages
#------------------------------------------------------------------------------

# taps FILE POINT: the 256 tap voltages of an ASCII raw file at its first
# or last point, with its first variable as a comment line. Tap c
# lies at the middle of the subtree that the bits above its lowest set bit
# select; code 0 and code 255 are the ladder's ends.
taps() {
    awk -v want="$2" '
        /^Variables:/ { part = 1; next }
        /^Values:/    { part = 2; points = 0; next }
        part == 1 && NF >= 2 { name[$1] = $2; first = (first == "" ? $2 : first) }
        part == 2 {
            if (NF == 2) {
                points++; index_now = 0; value = $2
                if (want == "first" && points > 1) exit_point = 1
            } else { index_now++; value = $1 }
            if (!exit_point) level[name[index_now]] = value
        }
        END {
            if (points < 1) { print "no points" > "/dev/stderr"; exit 1 }
            if (!(("v(xdac.code0)") in level) || !(("v(xdac.code255)") in level)) { print "ladder ends missing" > "/dev/stderr"; exit 1 }
            tap[0] = level["v(xdac.code0)"]
            tap[255] = level["v(xdac.code255)"]
            for (c = 1; c < 255; c++) {
                low = 0
                while (int(c / 2^low) % 2 == 0) low++
                node = "v(xdac.xtree"
                for (j = 7; j > low; j--) node = node ".x" (int(c / 2^j) % 2)
                node = node ".mid)"
                if (!(node in level)) { print "ladder tap " c " missing" > "/dev/stderr"; exit 1 }
                tap[c] = level[node]
            }
            printf "# %s %s\n", first, level[first]
            for (c = 0; c < 256; c++) {
                if (tap[c] !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "ladder tap " c " garbled" > "/dev/stderr"; exit 1 }
                printf "%d %.12e\n", c, tap[c]
            }
        }' "$1"
}

taps ladder.raw first | grep -v '^#' > ladder_levels.txt || { echo "vtune_dac_post: ladder.raw unreadable" >&2; exit 1; }

awk '
    { v[$1] = $2 }
    END {
        actual = (v[255] - v[0]) / 255
        largest = -1e9; smallest = 1e9; inl = 0
        for (c = 0; c < 255; c++) {
            step = v[c + 1] - v[c]
            if (step > largest) largest = step
            if (step < smallest) smallest = step
        }
        for (c = 0; c < 256; c++) {
            e = (v[c] - v[0] - c * actual) / actual
            if (e < 0) e = -e
            if (e > inl) inl = e
        }
        printf "dac_step_mv = %.4f\n", largest * 1e3
        printf "dac_min_step_mv = %.4f\n", smallest * 1e3
        printf "dac_inl_lsb = %.4f\n", inl
    }' ladder_levels.txt

#------------------------------------------------------------------------------
# held vtune against the ideal level
#------------------------------------------------------------------------------

# Every tap is held against its ideal level, the fraction (127.5 + c) / 510
# of the DAC's supply, with the largest drop of the hold path measured at
# codes 128 and 255 added. The ladder's own error takes the line through
# its two ends in place of the ideal levels.
held128=$(reading held_v_c128)
held255=$(reading held_v_c255)
supply=$(reading supply_v)
awk -v h1="$held128" -v h2="$held255" -v s="$supply" '
    function abs(x) { return x < 0 ? -x : x }
    { v[$1] = $2 }
    END {
        drop = abs(h1 - v[128]); if (abs(h2 - v[255]) > drop) drop = abs(h2 - v[255])
        error = 0
        for (c = 0; c < 256; c++) {
            e = abs(v[c] - s * (127.5 + c) / 510) + drop
            if (e > error) error = e
        }
        own = 0
        for (c = 0; c < 256; c++) {
            e = abs(v[c] - (v[0] + c * (v[255] - v[0]) / 255)) + drop
            if (e > own) own = e
        }
        printf "dac_output_error_mv = %.4f\n", error * 1e3
        printf "dac_hold_drop_mv = %.4f\n", drop * 1e3
        printf "ladder_error_mv = %.4f\n", own * 1e3
    }' ladder_levels.txt

#------------------------------------------------------------------------------
# held drift, standby current
#------------------------------------------------------------------------------

cold=$(reading cold_v_c255)
hot=$(reading hot_v_c255)
awk -v a="$cold" -v b="$hot" 'BEGIN { d = b - a; if (d < 0) d = -d; printf "dac_drift_mv = %.4f\n", d * 1e3 }'

# Every tap's drift from 105 to -40 C, with the hold path's own change at
# code 255 added, since the lock voltage sits mostly near mid-scale.
taps drift.raw first > drift_hot.txt || { echo "vtune_dac_post: drift.raw unreadable" >&2; exit 1; }
taps drift.raw last > drift_cold.txt || { echo "vtune_dac_post: drift.raw unreadable" >&2; exit 1; }
awk -v a="$cold" -v b="$hot" '
    function abs(x) { return x < 0 ? -x : x }
    FNR == 1 { part++; sweep[part] = $3; next }
    part == 1 { hot_tap[$1] = $2 }
    part == 2 { cold_tap[$1] = $2 }
    END {
        if (abs(sweep[1] - 105) > 0.01 || abs(sweep[2] + 40) > 0.01) { print "vtune_dac_post: drift.raw is not a walk from 105 to -40 C" > "/dev/stderr"; exit 1 }
        path = abs((b - hot_tap[255]) - (a - cold_tap[255]))
        worst = 0
        for (c = 0; c < 256; c++) {
            d = abs(hot_tap[c] - cold_tap[c]) + path
            if (d > worst) { worst = d; code = c }
        }
        printf "dac_drift_worst_mv = %.4f\n", worst * 1e3
        printf "dac_drift_worst_code = %d\n", code
    }' drift_hot.txt drift_cold.txt

idd=$(reading idd_dac_a)
zero_idd=$(reading zero_idd_a)
awk -v i="$idd" -v z="$zero_idd" 'BEGIN {
    printf "idd_standby_ua = %.4f\n", i * 1e6
    printf "comparator_idd_ua = %.3f\n", z * 1e6
}'

#------------------------------------------------------------------------------
# comparator: decision within the window, delay, offset
#------------------------------------------------------------------------------

# edges FILE RISES: dac_zero fall time, then compare and d1 at the sampling
# time, the settling time of compare (after it the level stays on the
# expected side of vdd/2 up to the sampling time, RISES 1 for high), d1 at
# the fall and d3 at the sampling time
edges() {
    awk -v half="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" -v window="$window" -v rises="$2" '
        $1 == "time" { next }
        NF < 5 || $1 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { bad = 1; next }
        {
            t = $1; z = $2; c = $3; d = $4; l = $5
            if (!fallen && n > 0 && zp >= half && z < half) {
                fallen = 1; tf = tp + (t - tp) * (zp - half) / (zp - z)
                d1_fall = dp + (d - dp) * (tf - tp) / (t - tp)
                tw = tf
            }
            if (fallen && !sampled) {
                wrong = rises ? (c < half) : (c > half)
                if (wrong) tw = t
                if (t >= tf + window) {
                    sampled = 1
                    ts = tf + window
                    c_s = cp + (c - cp) * (ts - tp) / (t - tp)
                    d_s = dp + (d - dp) * (ts - tp) / (t - tp)
                    l_s = lp + (l - lp) * (ts - tp) / (t - tp)
                    if (tw > ts) tw = ts
                }
            }
            tp = t; zp = z; cp = c; dp = d; lp = l; n++
        }
        END {
            if (bad || !fallen || !sampled) exit 1
            printf "%.6e %.6e %.6e %.6e %.6e %.6e\n", tf, c_s, d_s, tw - tf, d1_fall, l_s
        }' "$1"
}

above=$(edges compare_above.txt 1) || { echo "vtune_dac_post: compare_above.txt has no usable decision record" >&2; exit 1; }
below=$(edges compare_below.txt 0) || { echo "vtune_dac_post: compare_below.txt has no usable decision record" >&2; exit 1; }
above_dv=$(reading above_dv)
below_dv=$(reading below_dv)
gate_trip=$(reading gate_trip_v)

# The offset is the input at which d3, interpolated between the two records
# at the sampling time, meets the output gate's trip, so that every stage's
# stored error is in it; the first stage's alone is printed beside it.
awk -v vdd="$vdd" -v lsb="$lsb" -v dp="$above_dv" -v dm="$below_dv" \
    -v a="$above" -v b="$below" -v trip="$gate_trip" 'BEGIN {
    split(a, up, " "); split(b, dn, " ")
    if (dp - dm < lsb) { print "vtune_dac_post: input steps do not straddle the ladder" > "/dev/stderr"; exit 1 }
    ok = (up[2] > 0.8 * vdd) && (dn[2] < 0.2 * vdd)
    printf "comparator_decision = %d\n", ok
    delay = up[4] > dn[4] ? up[4] : dn[4]
    printf "comparator_delay_ns = %.4f\n", delay * 1e9
    yp = up[3] - up[5]; ym = dn[3] - dn[5]
    if (yp == ym) { print "vtune_dac_post: first stage did not respond" > "/dev/stderr"; exit 1 }
    gain = (yp - ym) / (dp - dm)
    printf "comparator_first_offset_mv = %.4f\n", (dp - yp / gain) * 1e3
    printf "comparator_first_gain = %.3f\n", gain
    if (up[6] == dn[6]) { print "vtune_dac_post: last stage did not respond" > "/dev/stderr"; exit 1 }
    printf "comparator_offset_mv = %.4f\n", (dp + (trip - up[6]) * (dp - dm) / (up[6] - dn[6])) * 1e3
}'

#------------------------------------------------------------------------------
# search timing and held drift
#------------------------------------------------------------------------------

# The code changes 1 ns into the settling record; the plate must come within
# a quarter step of the standby level at code 128.
awk -v target="$held128" -v tolerance="$settle_tolerance" -v period="$period" '
    $1 == "time" { next }
    NF < 2 || $1 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { bad = 1; next }
    {
        e = $2 - target; if (e < 0) e = -e
        if (e > tolerance) last = $1
        end = $1; n++
    }
    END {
        if (bad || n < 10) { print "vtune_dac_post: settle.txt garbled" > "/dev/stderr"; exit 1 }
        settled = (last < end)
        t = last - 1e-9; if (t < 0) t = 0
        cycles = int(t / period) + (t / period > int(t / period) ? 1 : 0) + 1
        printf "dac_settled = %d\n", settled
        printf "dac_settle_ns = %.1f\n", t * 1e9
        printf "dac_bit_cycles = %d\n", cycles
    }' settle.txt

awk '
    $1 == "time" { next }
    NF < 2 || $1 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { bad = 1; next }
    { t[n] = $1; v[n] = $2; n++ }
    END {
        if (bad || n < 3 || t[n - 1] < 0.9e-3) { print "vtune_dac_post: hold.txt garbled or short" > "/dev/stderr"; exit 1 }
        for (k = 0; k < n - 1 && t[k + 1] < 0.5e-3; k++) ;
        mid = v[k] + (v[k + 1] - v[k]) * (0.5e-3 - t[k]) / (t[k + 1] - t[k])
        printf "held_drift_mv_per_ms = %.5f\n", (v[n - 1] - mid) * 1e3 / ((t[n - 1] - 0.5e-3) * 1e3)
    }' hold.txt
