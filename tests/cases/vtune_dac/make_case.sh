#!/usr/bin/env bash
#------------------------------------------------------------------------------
# make_case.sh  synthetic vtune_dac bench outputs with known figures
#------------------------------------------------------------------------------
# make_case.sh DIR BUMP_LOW BUMP_HIGH DROP128 DROP255 SWAP [RISE [OFFSET [SUPPLY [BOW]]]]
# Writes into DIR the files that bench/vtune_dac.spice leaves: an ideal
# ladder of SUPPLY / 510 steps from SUPPLY / 4 (default 1.2 V, 2.352941 mV)
# with extra volts BUMP_LOW from code 100 up and BUMP_HIGH from code 200 up,
# held levels DROP128 and DROP255 below their taps, and comparator, settling
# and hold records. SWAP=1 exchanges the two comparator records. RISE
# (default 1.5e-9) is when compare crosses 0.6 V in the record above. OFFSET
# (default 0.5e-3) is the input at which d3 meets the output gate's trip of
# 0.6 V, with a gain of -50 to d3. The drift sweep moves held vtune at code
# 255 from 0.899 V at -40 C to 0.9005 V at 105 C, and the drift walk bows
# every tap at 105 C by BOW (default 1e-3) times 4 c (255 - c) / 255^2 above
# its cold level.
set -euo pipefail
dir=$1 bump_low=$2 bump_high=$3 drop128=$4 drop255=$5 swap=$6 rise=${7:-1.5e-9} offset=${8:-0.5e-3}
supply=${9:-1.2} bow=${10:-1e-3}
mkdir -p "$dir"

# ladder taps, named by walking the tree from the top, as ngspice names them
awk -v bl="$bump_low" -v bh="$bump_high" -v s="$supply" '
    function level(c) { return s * (127.5 + c) / 510 + (c >= 100 ? bl : 0) + (c >= 200 ? bh : 0) }
    function walk(prefix, low, size,    mid) {
        if (size < 2) return
        mid = low + size / 2
        if (mid != 255) { name[n] = "v(" prefix ".mid)"; value[n] = level(mid); n++ }
        walk(prefix ".x0", low, size / 2)
        walk(prefix ".x1", mid, size / 2)
    }
    BEGIN {
        name[n] = "v(vdd)"; value[n] = s; n++
        name[n] = "v(xdac.code0)"; value[n] = level(0); n++
        name[n] = "v(xdac.code255)"; value[n] = level(255); n++
        walk("xdac.xtree", 0, 256)
        print "Title: * vtune_dac.spice"
        print "Plotname: Operating Point"
        print "No. Variables: " n
        print "No. Points: 1"
        print "Variables:"
        for (k = 0; k < n; k++) printf "\t%d\t%s\tvoltage\n", k, name[k]
        print "Values:"
        printf " 0\t%.12e\n", value[0]
        for (k = 1; k < n; k++) printf "\t%.12e\n", value[k]
    }' > "$dir/ladder.raw"

tap128=$(awk -v bl="$bump_low" -v s="$supply" 'BEGIN { printf "%.12e", s * 255.5 / 510 + bl }')
tap255=$(awk -v bl="$bump_low" -v bh="$bump_high" -v s="$supply" 'BEGIN { printf "%.12e", s * 382.5 / 510 + bl + bh }')
held128=$(awk -v t="$tap128" -v d="$drop128" 'BEGIN { printf "%.12e", t - d }')
held255=$(awk -v t="$tap255" -v d="$drop255" 'BEGIN { printf "%.12e", t - d }')

# readings as the deck prints them
cat > "$dir/run.log" <<LOG
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
held_v_c128 = $held128
out_v_c128 = $held128
supply_v = $supply
idd_dac_a = 3.100000000000e-06
held_v_c255 = $held255
above_dv = 2.400000000000e-03
zero_idd_a = 8.000000000000e-05
below_dv = -2.300000000000e-03
cold_v_c255 = 8.990000000000e-01
hot_v_c255 = 9.005000000000e-01
gate_trip_v = 6.000000000000e-01
LOG

# Drift walk from 105 to -40 C in three points. Each tap sits at its ideal
# level at -40 C, bowed up at 105 C, and halfway at 32.5 C.
awk -v s="$supply" -v bow="$bow" '
    function level(c) { return s * (127.5 + c) / 510 }
    function walk(prefix, low, size,    mid) {
        if (size < 2) return
        mid = low + size / 2
        if (mid != 255) { name[n] = "v(" prefix ".mid)"; code[n] = mid; n++ }
        walk(prefix ".x0", low, size / 2)
        walk(prefix ".x1", mid, size / 2)
    }
    BEGIN {
        name[n] = "temp-sweep"; code[n] = -1; n++
        name[n] = "v(xdac.code0)"; code[n] = 0; n++
        name[n] = "v(xdac.code255)"; code[n] = 255; n++
        walk("xdac.xtree", 0, 256)
        split("105 32.5 -40", temp, " ")
        print "Title: * vtune_dac.spice"
        print "Plotname: DC transfer characteristic"
        print "No. Variables: " n
        print "No. Points: 3"
        print "Variables:"
        for (k = 0; k < n; k++) printf "\t%d\t%s\t%s\n", k, name[k], (k ? "voltage" : "temp-sweep")
        print "Values:"
        for (p = 1; p <= 3; p++) {
            weight = (3 - p) / 2
            printf " %d\t%.12e\n", p - 1, temp[p]
            for (k = 1; k < n; k++) printf "\t%.12e\n", level(code[k]) + weight * bow * 4 * code[k] * (255 - code[k]) / 255^2
        }
    }' > "$dir/drift.raw"

# Comparator: dac_zero falls through 0.6 V at 0.5 ns. First-stage gain -10
# and trip point +0.5 mV, so d1 moves by -19 mV (above) and +28 mV (below)
# at the sampling time 2.8 ns later. Compare crosses 0.6 V 1.0 ns after the
# fall in the record above; in the one below it glitches high from 1.0 to
# 1.6 ns and falls back through 0.6 V 1.5 ns after the fall.
record() {
    awk -v y="$1" -v rises="$2" -v r="$rise" -v y3="$3" 'BEGIN {
        print " time v(dac_zero) v(compare) v(xdac.d1) v(xdac.d3)"
        for (k = 0; k <= 360; k++) {
            t = k * 1e-11
            z = (t <= 0.475e-9) ? 1.2 : (t >= 0.525e-9 ? 0 : 1.2 * (0.525e-9 - t) / 0.05e-9)
            c = 0
            if (rises) c = (t <= r - 0.1e-9) ? 0 : (t >= r + 0.1e-9 ? 1.2 : 1.2 * (t - r + 0.1e-9) / 0.2e-9)
            else if (t > 1.4e-9 && t < 2.1e-9) c = (t <= 1.6e-9) ? 1.2 * (t - 1.4e-9) / 0.2e-9 : (t >= 1.9e-9 ? 1.2 * (2.1e-9 - t) / 0.2e-9 : 1.2)
            d = 0.56 + (t > 0.5e-9 ? y * (t - 0.5e-9) / 2.8e-9 : 0)
            l = 0.6 + (t > 0.5e-9 ? y3 * (t - 0.5e-9) / 2.8e-9 : 0)
            printf " %.6e %.6e %.6e %.6e %.6e\n", t, z, c, d, l
        }
    }'
}
last_above=$(awk -v o="$offset" 'BEGIN { printf "%.9e", -50 * (2.4e-3 - o) }')
last_below=$(awk -v o="$offset" 'BEGIN { printf "%.9e", -50 * (-2.3e-3 - o) }')
if [ "$swap" = 1 ]; then
    record 0.028 0 "$last_below" > "$dir/compare_above.txt"
    record -0.019 1 "$last_above" > "$dir/compare_below.txt"
else
    record -0.019 1 "$last_above" > "$dir/compare_above.txt"
    record 0.028 0 "$last_below" > "$dir/compare_below.txt"
fi

# plate settling with a 40 ns time constant from 1 ns, 0.3 V away
awk -v target="$held128" 'BEGIN {
    print " time v(xdac.plate)"
    for (k = 0; k <= 1200; k++) {
        t = k * 0.5e-9
        v = (t <= 1e-9) ? target - 0.3 : target - 0.3 * exp(-(t - 1e-9) / 40e-9)
        printf " %.6e %.9e\n", t, v
    }
}' > "$dir/settle.txt"

# held vtune rising 2 mV/ms
awk 'BEGIN {
    print " time v(vtune)"
    for (k = 0; k <= 20; k++) { t = k * 5e-5; printf " %.6e %.9e\n", t, 0.6 + 2 * t }
}' > "$dir/hold.txt"
