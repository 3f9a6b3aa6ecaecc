#------------------------------------------------------------------------------
# state.awk  .ic lines from the last point of an ngspice ascii raw file
#------------------------------------------------------------------------------
# Variables: keep (regex of vectors to print), drop (regex left out), free
# (regex left out and kept out of the settling test), from (start of the
# settling test, s), limit (largest move allowed after from, V), label (first
# line), kick_p and kick_n (vectors offset by +kick and -kick). Every other
# voltage without # takes part in the settling test; device-internal nodes
# can't take an .ic.

function fail(message) {
    print "state.awk: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    if (text !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/)
        fail("not a number: " text)
    return text + 0
}

/^No\. Variables:/ { count = number($3) }
/^Variables:/      { in_names = 1; next }
/^Values:/         { in_names = 0; in_values = 1; next }

in_names {
    name[$1] = $2
    kind[$1] = $3
    next
}

in_values && NF == 0 { next }

in_values {
    if (NF == 2) {
        index_ = 0
        time = number($2)
        points++
        next
    }
    if (NF != 1)
        fail("unexpected line in Values: " $0)
    index_++
    value = number($1)
    if (time >= from) {
        if (!(index_ in low) || value < low[index_]) low[index_] = value
        if (!(index_ in high) || value > high[index_]) high[index_] = value
    }
    last[index_] = value
}

END {
    if (failed)
        exit 1
    if (!count || !points)
        fail("no variables or no values")
    if (time < from)
        fail("the run ends at " time " s, before " from " s")
    if (index_ != count - 1)
        fail("the last point holds " index_ + 1 " of " count " values")

    print "* " label
    worst = 0
    for (i = 1; i < count; i++) {
        if (kind[i] != "voltage" || name[i] ~ /#/ || (free != "" && name[i] ~ free))
            continue
        if (high[i] - low[i] > worst) {
            worst = high[i] - low[i]
            worst_name = name[i]
        }
        if (name[i] !~ keep || (drop != "" && name[i] ~ drop))
            continue
        level = last[i]
        if (kick_p != "" && name[i] == kick_p) level += kick
        if (kick_n != "" && name[i] == kick_n) level -= kick
        printf ".ic %s=%.6g\n", name[i], level
        printed++
    }
    if (!printed)
        fail("no vector matches " keep)
    if (worst > limit)
        fail(sprintf("%s moved %.3g V after %g s", worst_name, worst, from))
}
