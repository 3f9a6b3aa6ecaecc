#------------------------------------------------------------------------------
# model_bench.py  measurements of the model bench's block runs
#------------------------------------------------------------------------------

import math
import os
import re
import sys

from analysis import plan


class MeasureError(Exception):
    pass


def fail(msg):
    raise MeasureError(msg)

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        fail("%s is not a number: %r" % (what, text))
    if not math.isfinite(value):
        fail("%s is not finite" % what)
    return value

def columns(path, count):
    if not os.path.isfile(path):
        fail("no file " + path)
    rows = []
    for line in open(path):
        if not line.strip():
            continue
        cells = line.split()
        if len(cells) < count:
            fail("%s: a row has %d columns, %d expected" % (path, len(cells), count))
        rows.append([number(c, path) for c in cells[:count]])
    if len(rows) < 3:
        fail(path + " holds too few rows")
    return [list(c) for c in zip(*rows)]

def figures(path):
    found = {}
    if not os.path.isfile(path):
        fail("no file " + path)
    for line in open(path):
        cells = line.split()
        if len(cells) == 3 and cells[1] == "=":
            found[cells[0]] = number(cells[2], cells[0])
    return found

def need(table, key):
    if key not in table:
        fail("missing figure " + key)
    return table[key]

def crossings(t, v, level=0.0, rising=True):
    found = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return found

shown = []


def show(name, value):
    shown.append(("%s = %d" if isinstance(value, int) else "%s = %.6e") % (name, value))

def exact(name, value):
    shown.append("%s = %r" % (name, value))

# frequency FILE A:B ...  mean frequency from rising crossings in each window
def frequency(args):
    t, v = columns(args[0], 2)
    rising = crossings(t, v)
    for k, window in enumerate(args[1:]):
        start, stop = (number(x, "window") for x in window.split(":"))
        inside = [c for c in rising if start <= c <= stop]
        if len(inside) < 3:
            fail("%s: fewer than 3 crossings in %s" % (args[0], window))
        show("f%d_hz" % k, (len(inside) - 1) / (inside[-1] - inside[0]))

def kick_times(start, period, count):
    return [start + (3 * k + k / count) * period for k in range(count)]

# kick-source START PERIOD COUNT CHARGE ON  triangle kicks of 10 ps across the tank
def kick_source(args):
    start, period = number(args[0], "start"), number(args[1], "period")
    count, charge, on = int(args[2]), number(args[3], "charge"), args[4] == "1"
    peak = charge / 5e-12 if on else 0.0
    points = ["0 0"]
    for t in kick_times(start, period, count):
        points.append("%.6e 0 %.6e %.6e %.6e 0" % (t, t + 5e-12, peak, t + 10e-12))
    shown.append("ikicks coil_n coil_p pwl(" + points[0])
    for p in points[1:]:
        shown.append("+ " + p)
    shown.append("+ )")

def periodic(phases, values, phase):
    pairs = sorted(zip(phases, values))
    xs = [p for p, _ in pairs]
    ys = [v for _, v in pairs]
    xs = [xs[-1] - 1] + xs + [xs[0] + 1]
    ys = [ys[-1]] + ys + [ys[0]]
    phase %= 1.0
    for k in range(len(xs) - 1):
        if xs[k] <= phase <= xs[k + 1]:
            return ys[k] + (ys[k + 1] - ys[k]) * (phase - xs[k]) / (xs[k + 1] - xs[k])
    fail("phase outside the table")

# tank_level QUIET START PERIOD  amplitude and common mode from four periods
# before START on
def tank_level(quiet, start, period):
    late = [i for i, t in enumerate(quiet[0]) if t >= start - 4 * period]
    if len([c for c in crossings(quiet[0], quiet[1]) if c >= start - 4 * period]) < 8:
        fail("the tank has fewer than 8 crossings from %.4g s" % (start - 4 * period))
    amplitude = 0.5 * (max(quiet[1][i] for i in late) - min(quiet[1][i] for i in late))
    common = sum(0.5 * (quiet[2][i] + quiet[3][i]) for i in late) / len(late)
    return amplitude, common

# tank QUIET START PERIOD  tank amplitude and common mode of the unkicked run
def tank(args):
    amplitude, common = tank_level(columns(args[0], 4), number(args[1], "start"), number(args[2], "period"))
    show("tank_amplitude_v", amplitude)
    show("tank_cm_v", common)

# isf KICKED QUIET START PERIOD COUNT CHARGE L_DIFF  impulse sensitivity
def isf(args):
    kicked, quiet = columns(args[0], 4), columns(args[1], 4)
    start, period = number(args[2], "start"), number(args[3], "period")
    count, charge, inductance = int(args[4]), number(args[5], "charge"), number(args[6], "inductance")
    ck, cq = crossings(kicked[0], kicked[1]), crossings(quiet[0], quiet[1])
    if len(cq) < 3 * count or abs(len(ck) - len(cq)) > 1:
        fail("kicked and quiet runs have %d and %d crossings" % (len(ck), len(cq)))
    amplitude, common = tank_level(quiet, start, period)
    tail = [c for c in cq if c >= start - 4 * period]
    local = (tail[-1] - tail[0]) / (len(tail) - 1)
    omega = 2 * math.pi / local
    qmax = amplitude / (omega ** 2 * inductance)
    def shift(t):
        reference = min(cq, key=lambda c: abs(c - t))
        partner = min(ck, key=lambda c: abs(c - reference))
        if abs(partner - reference) > 0.25 * local:
            fail("no kicked crossing near %.4g s" % reference)
        return partner - reference
    phases, gammas = [], []
    for k, t in enumerate(kick_times(start, period, count)):
        centre = t + 5e-12
        before = max(c for c in cq if c <= centre)
        phases.append(((centre - before) / local) % 1.0)
        delay = shift(centre + 2.5 * local) - shift(centre - 0.5 * local)
        gammas.append(-2 * math.pi * delay / local * qmax / charge)
    show("tank_amplitude_v", amplitude)
    show("tank_cm_v", common)
    show("f_lock_hz", 1 / local)
    show("qmax_c", qmax)
    show("gamma_rms", math.sqrt(sum(g * g for g in gammas) / count))
    show("gamma_dc", sum(gammas) / count)
    for k in range(count):
        show("isf_phase_%d" % k, phases[k])
        show("isf_gamma_%d" % k, gammas[k])

def spectrum(path):
    f, density = columns(path, 2)
    return f, [d * d for d in density]

def at(f, s, where):
    if where <= f[0] or where >= f[-1]:
        fail("%.3g Hz is outside the noise sweep" % where)
    for k in range(len(f) - 1):
        if f[k] <= where <= f[k + 1]:
            w = math.log(where / f[k]) / math.log(f[k + 1] / f[k])
            return math.exp((1 - w) * math.log(s[k]) + w * math.log(s[k + 1]))

# Flicker corner of a spectrum whose white floor is read at F_WHITE: the
# highest frequency below it where the density reaches twice the floor, or,
# if the sweep's low end stays below that, f x (S(f) / floor - 1) there.
def flicker_corner(f, s, f_white):
    floor = at(f, s, f_white)
    for k in range(len(f) - 1, 0, -1):
        if f[k] > f_white:
            continue
        if s[k - 1] >= 2 * floor > s[k]:
            w = math.log(2 * floor / s[k]) / math.log(s[k - 1] / s[k])
            return floor, f[k] * (f[k - 1] / f[k]) ** w
    return floor, max(0.0, f[0] * (s[0] / floor - 1))

# white floors are read a decade above the flicker and below the loop's poles
noise_white_hz = 10e6
boltzmann = 1.380649e-23

# vco-noise ISF_FIGURES F0 L_DIFF R_DIFF TEMP_C FILES...  phase noise at
# 1 MHz, flicker corner, and the coil's own loss alone for comparison
def vco_noise(args):
    if len(args) < 13:
        fail("vco-noise needs ISF_FIGURES F0 L_DIFF R_DIFF TEMP_C and at least 8 noise files")
    table, f0 = figures(args[0]), number(args[1], "f0")
    inductance, resistance = number(args[2], "l_diff"), number(args[3], "r_diff")
    kelvin = number(args[4], "temp_c") + 273.15
    args = args[:2] + args[5:]
    count = len([k for k in table if k.startswith("isf_phase_")])
    if count < 8:
        fail("fewer than 8 impulse sensitivity points")
    phases = [table["isf_phase_%d" % k] for k in range(count)]
    gammas = [table["isf_gamma_%d" % k] for k in range(count)]
    qmax = need(table, "qmax_c")
    sweeps = [spectrum(p) for p in args[2:]]
    points = len(sweeps)
    weight = [periodic(phases, gammas, j / points) for j in range(points)]
    white = sum(weight[j] ** 2 * at(*sweeps[j], need(table, "f_lock_hz")) for j in range(points)) / points
    offset = 1e6
    show("noise_vco_dbc_hz_1mhz", 10 * math.log10(white / (2 * qmax ** 2 * (2 * math.pi * offset) ** 2)))
    f = sweeps[0][0]
    def upconverted(k):
        return (sum(weight[j] * math.sqrt(sweeps[j][1][k]) for j in range(points)) / points) ** 2
    corner = None
    for k in range(len(f) - 1, 0, -1):
        if f[k] > f0 / 10:
            continue
        if upconverted(k - 1) >= white > upconverted(k):
            w = math.log(white / upconverted(k)) / math.log(upconverted(k - 1) / upconverted(k))
            corner = f[k] * (f[k - 1] / f[k]) ** w
            break
    if corner is None:
        corner = f[0] * upconverted(0) / white
        show("noise_vco_flicker_extrapolated", 1)
    show("noise_vco_flicker_corner_hz", corner)
    show("noise_vco_white_a2_hz", white / max(g * g for g in weight))

    # the coil's series loss alone, as the parallel tank loss (omega L)^2 / R
    omega = 2 * math.pi * need(table, "f_lock_hz")
    coil = 4 * boltzmann * kelvin * resistance / (omega * inductance) ** 2
    rms = math.sqrt(sum(g * g for g in weight) / points)
    coil_only = 10 * math.log10(rms ** 2 * coil / (2 * qmax ** 2 * (2 * math.pi * offset) ** 2))
    show("noise_vco_coil_only_dbc_hz_1mhz", coil_only)
    show("noise_vco_excess_db", 10 * math.log10(white / (2 * qmax ** 2 * (2 * math.pi * offset) ** 2)) - coil_only)
    show("noise_vco_coil_parallel_ohm", (omega * inductance) ** 2 / resistance)

# filter FILE  C2 shunt, R in series with C1, and a leak, fitted to the admittance
def filter_fit(args):
    f, real, imag = columns(args[0], 3)
    samples = []
    for k in range(len(f)):
        if 1e3 <= f[k] <= 1e8:
            z = complex(real[k], imag[k])
            if z == 0:
                fail("zero impedance at %.3g Hz" % f[k])
            samples.append((2 * math.pi * f[k], 1 / z))
    if len(samples) < 8:
        fail("too few points from 1 kHz to 100 MHz")
    low, high = samples[0], samples[-1]
    total = low[1].imag / low[0]
    shunt = high[1].imag / high[0]
    resistance = 1 / max(high[1].real, 1e-12)
    leak = max(low[1].real * 0.5, 1e-15)
    x = [math.log(shunt), math.log(max(total - shunt, shunt * 1e-3)), math.log(resistance), math.log(leak)]
    def model(p, w):
        c2, c1, r, g = (math.exp(v) for v in p)
        return complex(g, w * c2) + 1j * w * c1 / (1 + 1j * w * r * c1)
    def residuals(p):
        out = []
        for w, y in samples:
            e = (model(p, w) - y) / abs(y)
            out += [e.real, e.imag]
        return out
    damping = 1e-3
    for _ in range(200):
        r0 = residuals(x)
        jac = []
        for i in range(4):
            step = list(x)
            step[i] += 1e-6
            jac.append([(a - b) / 1e-6 for a, b in zip(residuals(step), r0)])
        a = [[sum(jac[i][n] * jac[j][n] for n in range(len(r0))) for j in range(4)] for i in range(4)]
        b = [-sum(jac[i][n] * r0[n] for n in range(len(r0))) for i in range(4)]
        for i in range(4):
            a[i][i] *= 1 + damping
        m = [row + [b[i]] for i, row in enumerate(a)]
        for i in range(4):
            pivot = max(range(i, 4), key=lambda r: abs(m[r][i]))
            m[i], m[pivot] = m[pivot], m[i]
            if m[i][i] == 0:
                fail("filter fit is singular")
            for r in range(4):
                if r != i:
                    factor = m[r][i] / m[i][i]
                    m[r] = [u - factor * v for u, v in zip(m[r], m[i])]
        delta = [m[i][4] / m[i][i] for i in range(4)]
        trial = [u + v for u, v in zip(x, delta)]
        if sum(e * e for e in residuals(trial)) < sum(e * e for e in r0):
            x, damping = trial, damping / 3
        else:
            damping *= 10
        if max(abs(d) for d in delta) < 1e-9:
            break
    error = max(abs(e) for e in residuals(x))
    if error > 0.05:
        fail("filter fit misses the admittance by %.1f%%" % (100 * error))
    c2, c1, r, g = (math.exp(v) for v in x)
    show("filter_r_ohm", r)
    show("filter_c1_f", c1)
    show("filter_c2_f", c2)
    show("filter_fit_error", error)

# sampler FILE F_REF SKIP VDD  detector gain and aperture delay, pump current
def sampler(args):
    t, ref, tank, held, pump, hold_p, hold_n, node_p = columns(args[0], 8)
    t_ref, skip, vdd = 1 / number(args[1], "f_ref"), int(args[2]), number(args[3], "vdd")
    falls = crossings(t, ref, vdd / 2, rising=False)
    rising = crossings(t, tank)
    def average(values, start, stop):
        chosen = [values[i] for i in range(len(t)) if start <= t[i] <= stop]
        if not chosen:
            fail("no samples from %.4g to %.4g s" % (start, stop))
        return sum(chosen) / len(chosen)
    rows = []
    for fall in falls:
        if fall + t_ref > t[-1]:
            break
        before = [c for c in rising if c <= fall]
        after = [c for c in rising if c > fall]
        if len(before) < 2 or not after:
            fail("no tank crossing around the edge at %.4g s" % fall)
        period = after[0] - before[-1]
        phase = (fall - before[-1]) / period
        v = average(held, fall + 0.6 * t_ref / 2, fall + 0.95 * t_ref / 2)
        i = average(pump, fall + 0.05 * t_ref, fall + 1.05 * t_ref) if fall + 1.05 * t_ref <= t[-1] else None
        cm = 0.5 * (average(hold_p, fall + 0.6 * t_ref / 2, fall + 0.95 * t_ref / 2)
                    + average(hold_n, fall + 0.6 * t_ref / 2, fall + 0.95 * t_ref / 2))
        rows.append((phase, v, i, cm, period))
    if skip < 1 or len(rows) < skip + 6:
        fail("fewer than 6 sampled cycles after the first %d" % skip)
    rows = rows[skip:]
    phases = [2 * math.pi * r[0] for r in rows]
    basis = [[math.sin(p), math.cos(p), 1.0] for p in phases]
    a, b, c = solve([[sum(u[i] * u[j] for u in basis) for j in range(3)] for i in range(3)],
                    [sum(u[i] * r[1] for u, r in zip(basis, rows)) for i in range(3)])
    amplitude = math.hypot(a, b)
    period = sum(r[4] for r in rows) / len(rows)
    delay = (math.atan2(b, a) / (2 * math.pi)) % 1.0
    if delay > 0.75:
        delay -= 1.0
    miss = max(abs(a * u[0] + b * u[1] + c - r[1]) for u, r in zip(basis, rows))
    if miss > 0.2 * amplitude:
        fail("held values miss the fitted sine by %.3g V" % miss)
    pairs = [(r[1], r[2]) for r in rows if r[2] is not None]
    n = len(pairs)
    mv, mi = sum(p[0] for p in pairs) / n, sum(p[1] for p in pairs) / n
    slope = sum((p[0] - mv) * (p[1] - mi) for p in pairs) / sum((p[0] - mv) ** 2 for p in pairs)
    late = [i for i in range(len(t)) if t[i] >= falls[skip - 1]]
    node = 0.5 * (max(tank[i] for i in late) - min(tank[i] for i in late))
    show("sampler_amplitude_raw_v", amplitude)
    show("sampler_tank_node_v", node)
    show("sampler_delay_s", delay * period)
    show("sampler_offset_v", c)
    show("sampler_fit_miss_v", miss)
    show("pump_gm_transient_s", -slope)
    show("pump_offset_a", mi - slope * mv)
    show("hold_cm_v", sum(r[3] for r in rows) / len(rows))

def solve(a, b):
    n = len(b)
    m = [list(row) + [b[i]] for i, row in enumerate(a)]
    for i in range(n):
        pivot = max(range(i, n), key=lambda r: abs(m[r][i]))
        m[i], m[pivot] = m[pivot], m[i]
        if m[i][i] == 0:
            fail("singular fit")
        for r in range(n):
            if r != i:
                factor = m[r][i] / m[i][i]
                m[r] = [u - factor * v for u, v in zip(m[r], m[i])]
    return [m[i][n] / m[i][i] for i in range(n)]

def printed(path):
    if not os.path.isfile(path):
        fail("no file " + path)
    for line in open(path):
        match = re.match(r"\s*\S+\s*=\s*(\S+)", line)
        if match:
            return number(match.group(1), path)
    fail(path + " holds no printed value")

def pump_states(code):
    states = [(code, 0.0, 0, 0)]
    for c in range(16):
        states += [(c, -0.05, 0, 0), (c, 0.05, 0, 0)]
    return states + [(code, 0.0, 1, 0), (code, 0.0, 0, 1)]


# pump-source CODE DWELL HOLD_CM VDD  stepped codes, held levels and FLL states
def pump_source(args):
    code, dwell, cm, vdd = int(args[0]), number(args[1], "dwell"), number(args[2], "hold_cm"), number(args[3], "vdd")
    states = pump_states(code)
    def source(name, nodes, value):
        points = ["0 %.6g" % value(states[0])]
        for k in range(1, len(states)):
            points.append("%.6e %.6g %.6e %.6g" % (k * dwell, value(states[k - 1]), k * dwell + 1e-9, value(states[k])))
        shown.append("%s %s pwl(%s" % (name, nodes, points[0]))
        for p in points[1:]:
            shown.append("+ " + p)
        shown.append("+ )")
    for bit in range(4):
        source("vgm%d" % bit, "gm%d_src 0" % bit, lambda s, b=bit: vdd * ((s[0] >> b) & 1))
    source("vhold_p", "hold_p 0", lambda s: cm + s[1] / 2)
    source("vhold_n", "hold_n 0", lambda s: cm - s[1] / 2)
    source("vup", "up_src 0", lambda s: vdd * s[2])
    source("vdn", "dn_src 0", lambda s: vdd * s[3])


# pumps FILE CODE DWELL NOISE  gm of every code, FLL currents, pump noise floor
# and flicker corner
def pumps(args):
    t, gm_current, fll_current = columns(args[0], 3)
    code, dwell = int(args[1]), number(args[2], "dwell")
    states = pump_states(code)
    if t[-1] < (len(states) - 0.2) * dwell:
        fail("%s stops before its last state" % args[0])
    # A point read catches any ringing of the pump's output node, so each
    # state is the time average from half to nine tenths of its dwell.
    def value(column, k):
        start, stop = (k + 0.5) * dwell, (k + 0.9) * dwell
        total = 0.0
        for j in range(1, len(t)):
            low, high = max(start, t[j - 1]), min(stop, t[j])
            if high > low:
                slope = (column[j] - column[j - 1]) / (t[j] - t[j - 1])
                total += (column[j - 1] + slope * (0.5 * (low + high) - t[j - 1])) * (high - low)
        if t[0] > start or t[-1] < stop:
            fail("state %d is not covered from %.4g to %.4g s" % (k, start, stop))
        return total / (stop - start)
    show("pump_offset_dc_a", value(gm_current, 0))
    for c in range(16):
        show("pump_gm_s_c%d" % c, (value(gm_current, 1 + 2 * c) - value(gm_current, 2 + 2 * c)) / 0.1)
    show("fll_pump_up_a", value(fll_current, len(states) - 2))
    show("fll_pump_dn_a", -value(fll_current, len(states) - 1))
    f, s = spectrum(args[3])
    floor, corner = flicker_corner(f, s, noise_white_hz)
    show("noise_pump_a2_hz", floor)
    show("noise_pump_flicker_corner_hz", corner)

# sampler-noise FILE F_REF  tracked noise held once a reference cycle: its
# whole variance folds into a white floor below f_ref / 2, and its flicker
# stays at its own frequencies
def sampler_noise(args):
    f, s = spectrum(args[0])
    variance = sum(0.5 * (s[k] + s[k + 1]) * (f[k + 1] - f[k]) for k in range(len(f) - 1))
    held = 2 * variance / number(args[1], "f_ref")
    floor, corner = flicker_corner(f, s, noise_white_hz)
    show("sampler_noise_rms_v", math.sqrt(variance))
    show("noise_sampler_v2_hz", held)
    show("noise_sampler_flicker_corner_hz", corner * floor / held)

# A window flag keeps the previous cycle's decision near the windows' edges,
# so a run stepped one way moves the edges it crosses the way it steps, and
# the centre with them. A locked loop holds one offset, so each offset is taken as a steady run takes it:
# the PFD is reset, the offset is held for PFD_REPEATS cycles, and the last
# cycle's flags are read, 0.65 of a period after its reference edge. The
# reset pulse comes after that read and 0.3 of a period before the next
# offset's first reference edge.
PFD_REPEATS = 2
PFD_READ = 0.65
PFD_RESET = (0.95, 1.08)

def pfd_delays(count, step, first):
    # The reference input's centring delay sets where the windows lie, so
    # the offsets start at FIRST, before the outer window's leading edge.
    return [first + k * step for k in range(count)]

# pfd-source T_REF COUNT STEP FIRST VDD  COUNT offsets of the divided edge
# against the reference, each held PFD_REPEATS cycles after a reset
def pfd_source(args):
    t_ref, count, step, vdd = number(args[0], "t_ref"), int(args[1]), number(args[2], "step"), number(args[4], "vdd")
    delays = pfd_delays(count, step, number(args[3], "first"))
    shown.append(".param t_ref=%.6e cycles=%d" % (t_ref, count * PFD_REPEATS))
    shown.append("vdiv div_src 0 pwl(0 0")
    for k in range(count * PFD_REPEATS):
        rise = (k + 1.25) * t_ref + delays[k // PFD_REPEATS]
        shown.append("+ %.6e 0 %.6e %.6e %.6e %.6e %.6e 0" % (rise, rise + 30e-12, vdd, rise + t_ref / 2, vdd, rise + t_ref / 2 + 30e-12))
    shown.append("+ )")
    # cleared through the first half cycle, then before each later offset
    shown.append("vreset reset_src 0 pwl(0 %.6e %.6e %.6e %.6e 0" % (vdd, t_ref / 2, vdd, t_ref / 2 + 30e-12))
    for j in range(1, count):
        start = j * PFD_REPEATS
        high, low = (start + PFD_RESET[0]) * t_ref, (start + PFD_RESET[1]) * t_ref
        shown.append("+ %.6e 0 %.6e %.6e %.6e %.6e %.6e 0" % (high, high + 30e-12, vdd, low, vdd, low + 30e-12))
    shown.append("+ )")

# pfd FILE T_REF COUNT STEP FIRST VDD F_REF SAMPLER_DELAY CHAIN_DELAY T_VCO
# window half-widths and centre from the steady offsets, and the lock
# point's offset from the centre: at lock the tank crosses one sampler delay
# after the reference's falling edge, half a reference period (50% duty)
# after the rising edge that the PFD compares, and the divided edge reaches
# the PFD the chain's delay later, modulo one VCO period
def pfd(args):
    if len(args) != 10:
        fail("pfd needs FILE T_REF COUNT STEP FIRST VDD F_REF SAMPLER_DELAY CHAIN_DELAY T_VCO")
    t, inner, outer = columns(args[0], 3)
    t_ref, count, step = number(args[1], "t_ref"), int(args[2]), number(args[3], "step")
    first, vdd, f_ref = number(args[4], "first"), number(args[5], "vdd"), number(args[6], "f_ref")
    sampler_delay, chain_delay, t_vco = number(args[7], "sampler delay"), number(args[8], "chain delay"), number(args[9], "t_vco")
    cycles = count * PFD_REPEATS
    if t[-1] < (cycles + 0.25 + PFD_READ) * t_ref:
        fail("the PFD run stops before its last cycle's flags")
    def level(values, when):
        i = min(range(len(t)), key=lambda j: abs(t[j] - when))
        return 1 if values[i] > vdd / 2 else 0
    def read(values, k):
        return level(values, (k + 1.25 + PFD_READ) * t_ref)
    delays = pfd_delays(count, step, first)
    # an offset whose cycles disagree after the reset is not steady
    unsteady = 0
    for j in range(count):
        held = [(read(inner, k), read(outer, k)) for k in range(j * PFD_REPEATS, (j + 1) * PFD_REPEATS)]
        unsteady += int(len(set(held)) > 1)
    show("pfd_unsteady_offsets", unsteady)
    results = {}
    for name, values in (("inner", inner), ("outer", outer)):
        flags = [read(values, (j + 1) * PFD_REPEATS - 1) for j in range(count)]
        if flags[0] == 0 or flags[-1] == 0:
            fail("%s window: a flag at the end of the steps is clear" % name)
        # An arbiter near balance can resolve either way, so the width is
        # taken from the number of clear flags and the centre from their mean
        # rather than from the first set one on each side.
        clear = [d for d, f in zip(delays, flags) if f == 0]
        if not clear:
            fail("%s window: no step is clear" % name)
        half = 0.5 * len(clear) * step
        centre = sum(clear) / len(clear)
        show("pfd_%s_s" % name, half)
        show("pfd_%s_lag_s" % name, centre + half)
        show("pfd_%s_lead_s" % name, half - centre)
        results[name] = centre
    centre = 0.5 * (results["inner"] + results["outer"])
    show("pfd_centre_s", centre)
    show("pfd_chain_delay_s", chain_delay)
    lock = 0.5 / f_ref + sampler_delay + chain_delay
    offset = (lock - centre + t_vco / 2) % t_vco - t_vco / 2
    show("pfd_offset_s", offset)
    show("pfd_lock_offset_ps", offset * 1e12)

# receiver AC_FILE NOISE_FILE F_CLOCK SWING  cml2cmos jitter: noise referred to
# the input over the passband, against the input slope of a sine of the CML
# swing at the clock frequency
def receiver(args):
    f, gain = columns(args[0], 2)
    fn, s = spectrum(args[1])
    clock, swing = number(args[2], "clock"), number(args[3], "swing")
    if min(gain) <= 0:
        fail("no gain")
    inside = [k for k in range(len(fn)) if f[0] < fn[k] < f[-1]]
    if len(inside) < 8:
        fail("gain and noise sweeps overlap in fewer than 8 points")
    fn = [fn[k] for k in inside]
    s = [s[k] for k in inside]
    g = [at(f, gain, x) for x in fn]
    peak = max(g)
    band = [k for k in range(len(fn)) if g[k] >= peak / math.sqrt(2)]
    if len(band) < 2:
        fail("passband holds fewer than two points")
    referred = [s[k] / g[k] ** 2 for k in range(len(fn))]
    variance = sum(0.5 * (referred[k] + referred[k + 1]) * (fn[k + 1] - fn[k])
                   for k in range(band[0], band[-1]))
    f = fn
    slope = 2 * math.pi * clock * swing
    show("receiver_gain", peak)
    show("receiver_band_hz", f[band[-1]])
    show("receiver_input_noise_rms_v", math.sqrt(variance))
    show("noise_receiver_s_rms", math.sqrt(variance) / slope)

# cml-jitter TABLE TEMP_C STAGE...  edge jitter of a CML path from each
# stage's load noise against its own edge: a stage is TAIL_UA:upper or
# TAIL_UA:lower, read from the gate table. The load's RC holds kT/C on each
# side, the pair's collector shot noise about doubles it, and the 300 mV
# edge crosses zero at its swing over the time constant, delay / ln 2.
def cml_jitter(args):
    if len(args) < 3:
        fail("cml-jitter needs TABLE TEMP_C and at least one stage")
    path, kelvin = args[0], number(args[1], "temp_c") + 273.15
    if not os.path.isfile(path):
        fail("no file " + path)
    rows = {}
    for line in open(path):
        cells = line.split()
        if cells and not line.startswith("#") and cells[0] != "tail_uA":
            if len(cells) != 5:
                fail("%s: a row has %d columns, 5 expected" % (path, len(cells)))
            rows[int(number(cells[0], path))] = [number(c, path) for c in cells[1:]]
    variance = 0.0
    for stage in args[2:]:
        tail, _, level = stage.partition(":")
        if level not in ("upper", "lower") or int(tail) not in rows:
            fail("stage %s is not TAIL_UA:upper or TAIL_UA:lower of the table" % stage)
        load, swing, upper, lower = rows[int(tail)]
        tau = 1e-12 * (upper if level == "upper" else lower) / math.log(2)
        noise = 2 * (2 * boltzmann * kelvin * load / tau)
        variance += noise * (tau / (1e-3 * swing)) ** 2
    show("noise_cml_divider_s_rms", math.sqrt(variance))

# band-law FILE  every band from simulated ones (lines: band f_low f_high),
# with 1/f^2 linear in the four bank bits at each vtune end
def band_law(args):
    if not os.path.isfile(args[0]):
        fail("no file " + args[0])
    measured = {}
    for line in open(args[0]):
        cells = line.split()
        if len(cells) != 3:
            fail("%s: a line has %d fields, 3 expected" % (args[0], len(cells)))
        measured[int(cells[0])] = (number(cells[1], "f_low"), number(cells[2], "f_high"))
    if len(measured) < 6:
        fail("fewer than 6 simulated bands")
    worst = 0.0
    for side, name in ((0, "lo"), (1, "hi")):
        rows = [[1.0] + [float((b >> i) & 1) for i in range(4)] for b in measured]
        values = [1 / measured[b][side] ** 2 for b in measured]
        law = solve([[sum(r[i] * r[j] for r in rows) for j in range(5)] for i in range(5)],
                    [sum(r[i] * v for r, v in zip(rows, values)) for i in range(5)])
        for band in range(16):
            inverse = law[0] + sum(law[i + 1] * ((band >> i) & 1) for i in range(4))
            if inverse <= 0:
                fail("the bank law gives no frequency for band %d" % band)
            fitted = 1 / math.sqrt(inverse)
            if band in measured:
                worst = max(worst, abs(fitted - measured[band][side]))
                fitted = measured[band][side]
            show("vco_f_%s_hz_b%d" % (name, band), fitted)
    show("vco_band_fit_miss_hz", worst)

# clocked FILE F_REF VDD START SEGMENT RECORD  held voltage and pump current
# settled at two fixed sampling phases, the first from START, the second from
# START + SEGMENT, each SEGMENT seconds long; RECORD gets every cycle's
# segment (0 before START), held voltage and pump current
def clocked(args):
    if len(args) != 6:
        fail("clocked needs FILE F_REF VDD START SEGMENT RECORD")
    t, ref, held, pump = columns(args[0], 4)
    t_ref, vdd = 1 / number(args[1], "f_ref"), number(args[2], "vdd")
    start, segment = number(args[3], "start"), number(args[4], "segment")
    falls = crossings(t, ref, vdd / 2, rising=False)
    def average(values, start, stop):
        chosen = [values[i] for i in range(len(t)) if start <= t[i] <= stop]
        if not chosen:
            fail("no samples from %.4g to %.4g s" % (start, stop))
        return sum(chosen) / len(chosen)
    def cycles(start, stop):
        found = [(average(held, f + 0.3 * t_ref, f + 0.475 * t_ref), average(pump, f, f + t_ref))
                 for f in falls if start < f and f + t_ref <= stop]
        if len(found) < 3:
            fail("fewer than 3 reference cycles from %.4g to %.4g s" % (start, stop))
        return found
    end = start + 2 * segment
    a, b = cycles(start, start + segment), cycles(start + segment, end - 1e-6 * segment)
    if t[-1] < end - 1e-3 * segment:
        fail("%s stops before its second segment ends" % args[0])
    # The pump settles geometrically after a step, by a third to a half a
    # cycle, so the settled value is extrapolated from the last three cycles
    # (Aitken); a segment that does not shrink that way fails.
    def settled(rows, k, scale, name):
        x0, x1, x2 = rows[-3][k], rows[-2][k], rows[-1][k]
        d1, d2 = x1 - x0, x2 - x1
        if abs(d2) <= 5e-3 * scale:
            return x2
        ratio = d2 / d1 if d1 != 0 else 2.0
        if not 0 < ratio < 0.7:
            fail("the %s segment is not settling (ratio %.3g a cycle)" % (name, ratio))
        return x2 + d2 * ratio / (1 - ratio)
    if len(a) < 3 or len(b) < 3:
        fail("fewer than 3 cycles a segment")
    swing_v = abs(a[-1][0] - b[-1][0])
    swing_a = abs(a[-1][1] - b[-1][1])
    if swing_v < 1e-3 or swing_a == 0:
        fail("the two phases hold the same voltage")
    with open(args[5], "w") as out:
        before = [(average(held, f + 0.3 * t_ref, f + 0.475 * t_ref), average(pump, f, f + t_ref))
                  for f in falls if f + t_ref <= start]
        for segment, rows in ((0, before), (1, a), (2, b)):
            for v, i in rows:
                out.write("%d %.9e %.9e\n" % (segment, v, i))
    ha, ia = settled(a, 0, swing_v, "first"), settled(a, 1, swing_a, "first")
    hb, ib = settled(b, 0, swing_v, "second"), settled(b, 1, swing_a, "second")
    gm = -(ia - ib) / (ha - hb)
    show("clocked_held_a_v", ha)
    show("clocked_held_b_v", hb)
    show("clocked_current_a_a", ia)
    show("clocked_current_b_a", ib)
    show("pump_gm_clocked_s", gm)
    show("pump_offset_a", 0.5 * (ia + ib) + gm * 0.5 * (ha + hb))

# record FILE  per-cycle rows of segment, held voltage and pump current, the
# segments 0, 1 and 2 in order
def record(path):
    if not os.path.isfile(path):
        fail("no file " + path)
    rows = []
    for line in open(path):
        cells = line.split()
        if not cells:
            continue
        if len(cells) != 3 or cells[0] not in ("0", "1", "2"):
            fail("%s: a line is not segment, held, current: %r" % (path, line))
        rows.append((int(cells[0]), number(cells[1], path), number(cells[2], path)))
    if [r[0] for r in rows] != sorted(r[0] for r in rows):
        fail(path + ": segments out of order")
    for segment, least in ((0, 1), (1, 3), (2, 3)):
        if len([r for r in rows if r[0] == segment]) < least:
            fail("%s: segment %d holds fewer than %d cycles" % (path, segment, least))
    return rows

# The model's pump follows its held voltage h: h(k) = (1 - c) s(k) + c h(k-1)
# for the sample s, and the current i(k) = i(k-1) + p (g(k-d) - i(k-1)) over
# the cycle after sample k, g(k) = -gm h(k) + offset. The two steps of
# segments 1 and 2 are fitted from the cycle before each step.
def carry_miss(rows, carry, segments=(1, 2)):
    total = 0.0
    for segment in segments:
        steps = [(rows[k][1], rows[k - 1][1]) for k in range(1, len(rows)) if rows[k][0] == segment]
        level = sum((h - carry * last) / (1 - carry) for h, last in steps) / len(steps)
        total += sum((h - carry * last - (1 - carry) * level) ** 2 for h, last in steps)
    return total

def pump_fit(rows, delay, pole, segments=(1, 2), fixed=None):
    # the current at each cycle is linear in gm and offset once delay and pole are fixed
    basis, measured = [], []
    for segment in segments:
        first = min(k for k in range(len(rows)) if rows[k][0] == segment)
        last = max(k for k in range(len(rows)) if rows[k][0] == segment)
        current, held_part, offset_part = rows[first - 1][2], 0.0, 0.0
        for k in range(first, last + 1):
            source = rows[max(k - delay, 0)][1]
            current += pole * (0 - current)
            held_part += pole * (-source - held_part)
            offset_part += pole * (1 - offset_part)
            basis.append((held_part, offset_part, current))
            measured.append(rows[k][2])
    a = [[sum(u[i] * u[j] for u in basis) for j in range(2)] for i in range(2)]
    b = [sum(u[i] * (m - u[2]) for u, m in zip(basis, measured)) for i in range(2)]
    if fixed:
        gm, offset = fixed
    elif a[0][0] * a[1][1] - a[0][1] * a[1][0] == 0:
        fail("the pump fit is singular")
    else:
        gm, offset = solve(a, b)
    return sum((u[0] * gm + u[1] * offset + u[2] - m) ** 2 for u, m in zip(basis, measured)), gm, offset

def golden(cost, low, high):
    ratio = (math.sqrt(5) - 1) / 2
    x1, x2 = high - ratio * (high - low), low + ratio * (high - low)
    f1, f2 = cost(x1), cost(x2)
    for _ in range(60):
        if f1 < f2:
            high, x2, f2 = x2, x1, f1
            x1 = high - ratio * (high - low)
            f1 = cost(x1)
        else:
            low, x1, f1 = x1, x2, f2
            x2 = low + ratio * (high - low)
            f2 = cost(x2)
    return 0.5 * (low + high)

# dynamics RECORD  pump delay, pole and hold carry from a clocked record
def dynamics(args):
    rows = record(args[0])
    held_step = min(abs(rows[k][1] - rows[k - 1][1]) for k in range(1, len(rows)) if rows[k][0] != rows[k - 1][0])
    currents = [r[2] for r in rows if r[0] > 0]
    if held_step < 1e-3 or max(currents) == min(currents):
        fail("the record holds no step of the held voltage or current")
    grid = [k / 100 for k in range(0, 100)]
    start = min(grid, key=lambda c: carry_miss(rows, c))
    carry = golden(lambda c: carry_miss(rows, c), max(start - 0.01, 0.0), min(start + 0.01, 0.999))
    if carry < 2e-4:
        carry = 0.0
    held_error = math.sqrt(carry_miss(rows, carry) / len(currents)) / held_step
    if held_error > 0.1:
        fail("the held cycles miss the fitted carry by %.1f%% of the step" % (100 * held_error))
    best = None
    for delay in range(9):
        grid = [k / 100 for k in range(1, 101)]
        start = min(grid, key=lambda p: pump_fit(rows, delay, p)[0])
        pole = golden(lambda p: pump_fit(rows, delay, p)[0], max(start - 0.01, 1e-4), min(start + 0.01, 1.0))
        if pole > 0.9998:
            pole = 1.0
        miss, gm, offset = pump_fit(rows, delay, pole)
        # A delay of a whole segment fits the current with the sign of gm
        # reversed, so only the pump's own sign is taken.
        if gm > 0 and (best is None or miss < best[0]):
            best = (miss, delay, pole, gm, offset)
    if best is None:
        fail("no delay fits the current with a current falling as the held voltage rises")
    miss, delay, pole, gm, offset = best
    swing = max(currents) - min(currents)
    error = math.sqrt(miss / len(currents)) / swing
    if error > 0.1:
        fail("the pump's cycles miss the fitted delay and pole by %.1f%% of the step" % (100 * error))
    show("pump_delay_cycles", delay)
    show("pump_pole_fraction", pole)
    show("hold_carry_fraction", carry)
    show("pump_dynamics_gm_s", gm)
    show("pump_dynamics_miss", error)
    show("hold_carry_miss", held_error)
    # each step alone, at the joint delay, gm and offset, to show both signs agree
    for segment in (1, 2):
        alone = golden(lambda p: pump_fit(rows, delay, p, (segment,), (gm, offset))[0], 1e-4, 1.0)
        show("pump_pole_fraction_step%d" % segment, alone)
        alone = golden(lambda c: carry_miss(rows, c, (segment,)), 0.0, 0.999)
        show("hold_carry_fraction_step%d" % segment, alone)

# dac LADDER DRIFT ABOVE BELOW ABOVE_DV BELOW_DV VDD WINDOW  largest ladder
# step, comparator offset and top code drift from 105 C to -40 C
def dac(args):
    ladder = raw_values(args[0])
    vdd, window = number(args[6], "vdd"), number(args[7], "window")
    above_dv, below_dv = number(args[4], "above_dv"), number(args[5], "below_dv")
    # tap c lies at the middle of the subtree that the bits above its lowest
    # set bit select; code 0 and code 255 are the ladder's ends
    taps = []
    for c in range(256):
        if c == 0:
            node = "v(xdac.code0)"
        elif c == 255:
            node = "v(xdac.code255)"
        else:
            low = (c & -c).bit_length() - 1
            node = "v(xdac.xtree" + "".join(".x%d" % ((c >> j) & 1) for j in range(7, low, -1)) + ".mid)"
        if node not in ladder:
            fail("ladder tap %d (%s) missing" % (c, node))
        taps.append(ladder[node])
    steps = [taps[c + 1] - taps[c] for c in range(255)]
    if min(steps) <= 0:
        fail("the ladder is not monotonic")
    temperature, held = columns(args[1], 2)
    if temperature[0] > temperature[-1]:
        temperature, held = temperature[::-1], held[::-1]
    if any(b <= a for a, b in zip(temperature, temperature[1:])):
        fail("%s is not a temperature sweep" % args[1])
    def decision(path, rises):
        t, zero, compare, first = columns(path, 4)
        falls = crossings(t, zero, vdd / 2, rising=False)
        if len(falls) != 1 or falls[0] + window > t[-1]:
            fail("%s holds no complete decision window" % path)
        def at(values, when):
            for k in range(1, len(t)):
                if t[k] >= when:
                    return values[k - 1] + (values[k] - values[k - 1]) * (when - t[k - 1]) / (t[k] - t[k - 1])
        right = (at(compare, falls[0] + window) > vdd / 2) == rises
        return at(first, falls[0] + window) - at(first, falls[0]), right
    if above_dv <= 0 or below_dv >= 0:
        fail("the input steps do not straddle the ladder")
    (up, right_up), (down, right_down) = decision(args[2], True), decision(args[3], False)
    if up == down:
        fail("the first stage did not respond")
    gain = (up - down) / (above_dv - below_dv)
    show("dac_step_v", max(steps))
    show("dac_min_step_v", min(steps))
    show("dac_offset_v", abs(above_dv - up / gain))
    show("dac_offset_signed_v", above_dv - up / gain)
    show("dac_first_gain", gain)
    show("dac_decisions_right", int(right_up) + int(right_down))
    show("dac_drift_v", abs(held[-1] - held[0]))

# raw_values FILE  operating point values of an ASCII raw file by name
def raw_values(path):
    if not os.path.isfile(path):
        fail("no file " + path)
    names, values, part = [], [], None
    for line in open(path):
        if line.startswith("Variables:"):
            part = "names"
            continue
        if line.startswith("Values:"):
            part = "values"
            continue
        cells = line.split()
        if part == "names" and len(cells) >= 2:
            names.append(cells[1])
        elif part == "values" and cells:
            values.append(number(cells[-1], path))
    if not names or len(values) != len(names):
        fail("%s holds %d names and %d values" % (path, len(names), len(values)))
    return dict(zip(names, values))

def control_start():
    return [".control", "set num_threads=1", "set wr_singlescale", "option numdgt=12"]

def band_bits(band):
    return ["alterparam band_bit%d=%d" % (bit, (band >> bit) & 1) for bit in range(4)]

# vco-runs bands STEP BAND...  every band from 0.3 V, stepped to 0.9 V at 1.15 ns
# vco-runs level BAND VTUNE STOP FILE TEMP SIGNALS  one run at a held vtune,
#   TEMP - for the corner's own, SIGNALS tank or all
# vco-runs wake BAND VTUNE FILE  rf_enable low from the operating point, up at
#   WAKE_START, and a 10 fC kick 1 ns later; fixed steps, so that the
#   integration's frequency error is the same in every window
# vco-runs noise AMPLITUDE  .noise at eight points across the tank's cycle
def vco_runs(args):
    if not args or args[0] not in ("bands", "level", "wake", "noise"):
        fail("vco-runs needs bands, level, wake or noise")
    kind, lines = args[0], []
    if kind == "bands":
        lines += control_start() + ["alterparam t_first=1.15n", "alterparam dwell=1n", "alterparam level0=0.3"]
        lines += ["alterparam level%d=0.9" % level for level in range(1, 7)]
        for band in (int(b) for b in args[2:]):
            lines += band_bits(band) + ["reset", "tran %s 1.9n" % args[1],
                                        "wrdata vco_band%d.txt v(coil_p,coil_n)" % band, "destroy all"]
    elif kind == "level":
        if len(args) != 7:
            fail("vco-runs level needs BAND VTUNE STOP FILE TEMP SIGNALS")
        band, vtune = int(args[1]), number(args[2], "vtune")
        lines += [] if args[5] == "-" else [".temp %g" % number(args[5], "temp")]
        lines += control_start() + band_bits(band)
        lines += ["alterparam level%d=%.6g" % (level, vtune) for level in range(7)]
        signals = "v(coil_p,coil_n)" + (" v(coil_p) v(coil_n)" if args[6] == "all" else "")
        lines += ["reset", "tran 2.5p %s" % args[3], "wrdata %s %s" % (args[4], signals)]
    elif kind == "wake":
        if len(args) != 4:
            fail("vco-runs wake needs BAND VTUNE FILE")
        band, vtune = int(args[1]), number(args[2], "vtune")
        lines += control_start() + band_bits(band)
        lines += ["alterparam level%d=%.6g" % (level, vtune) for level in range(7)]
        lines += ["alterparam rf_rest=0", "alterparam t_wake=%g" % WAKE_START,
                  "alterparam t_kick_start=%g" % (WAKE_START + 1e-9), "alterparam kick_peak=%g" % (10e-15 / 60e-12),
                  "reset", "save coil_p coil_n", "option trtol=100",
                  "tran %s %.9g 0 %s" % (WAKE_STEP, WAKE_START + WAKE_WINDOWS[-1][1] + WAKE_OVERRUN, WAKE_STEP),
                  "wrdata %s v(coil_p,coil_n)" % args[3]]
    else:
        amplitude = number(args[1], "amplitude")
        lines += control_start()
        for phase in range(8):
            lines += ["alterparam tank_swing=%.6g" % (amplitude / 2 * math.sin(2 * math.pi * phase / 8)),
                      "reset", "noise v(tank_noise) vnoise_in dec 10 10 20g", "setplot previous",
                      "wrdata vco_noise%d.txt onoise_spectrum" % phase, "destroy all"]
    shown.extend(lines + ["quit", ".endc"])

def value(folder, name, key):
    return number(pick(folder, name, key)[0].split()[2], key)

# derive FOLDER SWING CODE MISMATCH CORNER STEP_ONLY  figures that combine runs:
# detector gain at the tank's own swing from the clocked run (phases
# +-SWING VCO periods apart) and the sliding one, every pump code's gm by
# the DC law scaled by the clocked to DC ratio at CODE, and the DAC's held
# error with the 3-sigma figures of the MISMATCH table
def derive(args):
    folder, swing, code = args[0], number(args[1], "swing"), int(args[2])
    amplitude = value(folder, "isf.figures", "tank_amplitude_v")
    node = value(folder, "sampler.figures", "sampler_tank_node_v")
    held = abs(value(folder, "clocked.figures", "clocked_held_a_v") - value(folder, "clocked.figures", "clocked_held_b_v"))
    show("sampler_amplitude_v", held / (2 * math.sin(2 * math.pi * swing)) * amplitude / node)
    show("sampler_amplitude_sliding_v", value(folder, "sampler.figures", "sampler_amplitude_raw_v") * amplitude / node)
    dc = value(folder, "pumps.figures", "pump_gm_s_c%d" % code)
    ratio = value(folder, "clocked.figures", "pump_gm_clocked_s") / dc
    show("pump_gm_transient_ratio", value(folder, "sampler.figures", "pump_gm_transient_s") / dc)
    show("pump_gm_clocked_ratio", ratio)
    for c in range(16):
        show("pump_gm_s_c%d" % c, value(folder, "pumps.figures", "pump_gm_s_c%d" % c) * ratio)
    if args[5] != "1":
        mismatch, corner = os.path.dirname(args[3]), args[4]
        comparator = value(mismatch, os.path.basename(args[3]), corner + "_comparator_offset_v")
        ladder = value(mismatch, os.path.basename(args[3]), corner + "_ladder_error_v")
        show("dac_offset_v", value(folder, "dac.figures", "dac_offset_v") + comparator + ladder)
        show("dac_comparator_offset_3sigma_v", comparator)
        show("dac_ladder_error_3sigma_v", ladder)
        receiver = value(folder, "receiver.figures", "noise_receiver_s_rms")
        cml = value(folder, "receiver.figures", "noise_cml_divider_s_rms")
        show("noise_divider_s_rms", math.sqrt(receiver ** 2 + cml ** 2))

# vco-table BANK SHAPE BAND  the model's VCO keys: every band's ends from the
# bank law, and BAND's own ends and normalised shape from its tap runs
# (SHAPE holds f0_hz to f6_hz at 0.3 to 0.9 V), or a straight line for
# SHAPE straight
def vco_table(args):
    bank, band = figures(args[0]), int(args[2])
    if args[1] == "straight":
        taps = [need(bank, "vco_f_lo_hz_b%d" % band) + k / 6 * (need(bank, "vco_f_hi_hz_b%d" % band)
                - need(bank, "vco_f_lo_hz_b%d" % band)) for k in range(7)]
    else:
        shape = figures(args[1])
        taps = [need(shape, "f%d_hz" % k) for k in range(7)]
    if taps[-1] <= taps[0]:
        fail("the tuning curve of band %d does not rise from 0.3 to 0.9 V" % band)
    shown.append("f_ref_hz = %s" % plan.REFERENCE_HZ)
    shown.append("n_div = %d" % plan.DIVIDE_RATIO)
    for name, side in (("lo", 0), ("hi", -1)):
        for b in range(16):
            show("vco_f_%s_hz_b%d" % (name, b), taps[side] if b == band else need(bank, "vco_f_%s_hz_b%d" % (name, b)))
    show("vco_band_lock", band)
    for k in range(7):
        show("vco_shape_t%d" % (k + 3), (taps[k] - taps[0]) / (taps[-1] - taps[0]))

# pick FOLDER FILE PATTERN  lines of a figures file whose names match
def pick(folder, name, pattern, rename=None):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        fail("no file " + path)
    found = []
    for line in open(path):
        cells = line.split()
        if len(cells) == 3 and cells[1] == "=" and re.fullmatch(pattern, cells[0]):
            number(cells[2], cells[0])
            found.append("%s = %s" % (rename or cells[0], cells[2]))
    if not found:
        fail("%s holds no figure matching %s" % (path, pattern))
    return found

# params FOLDER CORNER TEMP STEP_ONLY  the model's parameter file from the
# figures of the block runs
def params(args):
    folder, corner, temp, step_only = args[0], args[1], number(args[2], "temp"), args[3] == "1"
    code = int(number(pick(folder, "calibrate.figures", "calibrate_gm_code")[0].split()[2], "gm code"))
    lines = ["# letdiv model parameters at the %s corner, from the block runs of bench/model.sh (schematic)" % corner]
    if step_only:
        lines.append("# only the keys of the model's step mode, without the drift, noise, DAC, kicked VCO, FLL pump and PFD runs")
    else:
        lines.append("# noise_* values are estimates from impulse sensitivity and device noise, not simulated phase noise")
        lines.append("# pfd_offset_s is the divided edge at the PFD with the tank at the sampler's held zero, "
                     "less the windows' centre, through the divider chain of bench/model/pfd_chain.txt")
    lines += ["f_ref_hz = %s" % plan.REFERENCE_HZ, "n_div = %d" % plan.DIVIDE_RATIO, "temp_c = %g" % temp]
    lines += pick(folder, "vco.figures", r"vco_.*")
    lines += ["# sampler_amplitude_v, pump_offset_a and pump_gm_s_c* come from the pump settled at fixed phases (clocked run)",
              "# pump_gm_s_c* are the DC law across codes scaled by the clocked to DC ratio at code %d" % code]
    lines += pick(folder, "sampler.figures", "sampler_delay_s")
    lines += pick(folder, "derived.figures", "sampler_amplitude_v")
    lines += pick(folder, "clocked.figures", "pump_offset_a")
    lines.append("# pump_delay_cycles, pump_pole_fraction and hold_carry_fraction are fitted to the clocked run's cycles at code %d" % code)
    lines += pick(folder, "dynamics.figures", "pump_delay_cycles|pump_pole_fraction|hold_carry_fraction")
    lines += pick(folder, "derived.figures", r"pump_gm_s_c\d+")
    if not step_only:
        lines += pick(folder, "pumps.figures", "fll_pump_up_a|fll_pump_dn_a")
    lines += pick(folder, "filter.figures", "filter_(r_ohm|c1_f|c2_f)")
    if not step_only:
        lines += pick(folder, "pfd.figures", "pfd_(inner|outer|offset)_s")
    if not step_only:
        lines.append("# dac_offset_v is this run's comparator offset plus the 3-sigma comparator offset and ladder error of bench/model/dac_mismatch.txt")
        lines.append("# vco_wake_* are the wake run's frequency less its own over its last window, at the lock band and vtune")
        lines += pick(folder, "wake.figures", r"vco_wake_(time_s|error_hz)_w\d+")
        lines += pick(folder, "dac.figures", "dac_step_v|dac_drift_v")
        lines += pick(folder, "derived.figures", "dac_offset_v")
        lines += pick(folder, "vco_noise.figures", "noise_vco_(dbc_hz_1mhz|flicker_corner_hz)")
        lines += pick(folder, "pumps.figures", "noise_pump_(a2_hz|flicker_corner_hz)")
        lines += pick(folder, "sampler_noise.figures", "noise_sampler_(v2_hz|flicker_corner_hz)")
        lines += pick(folder, "derived.figures", "noise_divider_s_rms")
    shown.extend(lines)

# printed FOLDER  figures of the block runs beside the parameters
def printed(args):
    folder = args[0]
    lines = pick(folder, "calibrate.figures", "calibrate_vtune_v", "vtune_lock_v")
    lines += pick(folder, "calibrate.figures", "calibrate_kvco_mhz_per_v", "kvco_mhz_per_v")
    lines += pick(folder, "calibrate.figures", "calibrate_gm_code", "gm_code")
    lines += pick(folder, "calibrate.figures", r"calibrate_(kept_bands|keeps_b\d+|rule_gm_code|kvco_counted_mhz_per_v)")
    lines += pick(folder, "isf.figures", "tank_amplitude_v|gamma_rms|gamma_dc")
    lines += pick(folder, "wake.figures", "vco_settled_hz|vco_wake_end_change_mhz|vco_wake_(peak_)?error_mhz")
    lines += pick(folder, "filter.figures", "filter_fit_error")
    lines += pick(folder, "bank.figures", "vco_band_fit_miss_hz")
    lines += pick(folder, "pfd.figures", r"pfd_(inner|outer)_(lag|lead)_s|pfd_centre_s|pfd_chain_delay_s|pfd_lock_offset_ps|pfd_unsteady_offsets")
    lines += pick(folder, "sampler.figures", "hold_cm_v")
    lines += pick(folder, "derived.figures", "pump_gm_transient_ratio|pump_gm_clocked_ratio|sampler_amplitude_sliding_v")
    lines += pick(folder, "clocked.figures", "pump_gm_clocked_s")
    lines += pick(folder, "dynamics.figures", "pump_dynamics_gm_s|pump_dynamics_miss|hold_carry_miss|"
                                               r"pump_pole_fraction_step[12]|hold_carry_fraction_step[12]")
    lines += pick(folder, "dac.figures", "dac_min_step_v|dac_offset_signed_v|dac_first_gain|dac_decisions_right")
    lines += pick(folder, "derived.figures", r"dac_(comparator_offset|ladder_error)_3sigma_v")
    lines += pick(folder, "vco_noise.figures", "noise_vco_(coil_only_dbc_hz_1mhz|excess_db|coil_parallel_ohm)")
    lines += pick(folder, "sampler_noise.figures", "sampler_noise_rms_v")
    lines += pick(folder, "receiver.figures", "noise_(receiver|cml_divider)_s_rms")
    shown.extend(lines)

# deck-times F_REF N_DIV F_TARGET COIL_SCALE TEMP: the bench's derived times,
# frequencies and the coil's values, as spice/coil.spice draws it (two halves
# of 0.35 nH and 1.7593 ohm at 27 C, 3.8e-3 a degree)
KICKS = 8
KICK_START = 1.0e-9

def deck_times(args):
    if len(args) != 5:
        fail("deck-times needs F_REF N_DIV F_TARGET COIL_SCALE TEMP")
    f_ref, n_div, f_target, coil_scale, temp = (number(a, "deck-times") for a in args)
    if min(f_ref, n_div, f_target, coil_scale) <= 0:
        fail("deck-times needs positive frequencies, ratio and coil scale")
    period = 1 / f_target
    show("kicks", KICKS)
    exact("t_kick_s", KICK_START)
    exact("period_s", period)
    exact("t_isf_s", KICK_START + (3 * KICKS + 2) * period)
    exact("coil_l_h", 0.7e-9 * coil_scale)
    exact("coil_r_ohm", 2 * 1.7593 * (1 + 3.8e-3 * (temp - 27)))
    exact("tank_r_ohm", 10 * 2 * math.pi * f_target * 0.35e-9 * coil_scale)
    exact("f_sliding_hz", (n_div + 1 / 6) * f_ref)
    exact("sliding_stop_s", 7.6 / f_ref)
    exact("clocked_start_s", 6 / f_ref)
    exact("clocked_segment_s", 6 / f_ref)

# clocked-phases SAMPLER_FIGURES N_DIV F_REF SWING: the held zero's phase of
# the tank source from the sliding run's aperture delay, against the source's
# phase at the reference's falling edge (half period plus half its edge), and
# the two phases either side of it
def clocked_phases(args):
    if len(args) != 4:
        fail("clocked-phases needs SAMPLER_FIGURES N_DIV F_REF SWING")
    delay = need(figures(args[0]), "sampler_delay_s")
    n_div, f_ref, swing = (number(a, "clocked-phases") for a in args[1:])
    cycles = n_div * f_ref
    zero = (-delay * cycles - (cycles * (0.5 / f_ref + 15e-12)) % 1) % 1
    exact("phase_zero", zero)
    exact("phase_a", zero + swing)
    exact("phase_b", zero - swing)

# vco-drift HOT COLD FROM:TO: the frequency from the hot run to the cold one
def vco_drift(args):
    if len(args) != 3:
        fail("vco-drift needs HOT COLD FROM:TO")
    found = []
    for path in args[:2]:
        frequency([path, args[2]])
        found.append(float(shown.pop().split()[2]))
    show("vco_drift_hz_hot_to_cold", found[1] - found[0])

# The wake run's windows, from the rf_enable edge. The last is the settled
# frequency that the others are read against, and the model's table ends
# there. The row takes the window 100 to 120 ns after the wake, and the relock
# budget gives the VCO's start and the dividers' release 50 ns.
WAKE_START = 5e-9
WAKE_STEP = "4p"
# Half a step past the last window, because a stop on a whole number of steps
# left a last step of 5e-24 s that failed at slow.
WAKE_OVERRUN = 2e-12
WAKE_WINDOWS = ((2e-9, 10e-9), (10e-9, 25e-9), (25e-9, 50e-9), (50e-9, 100e-9),
                (100e-9, 120e-9), (200e-9, 300e-9), (450e-9, 550e-9), (1000e-9, 1040e-9))
WAKE_ROW = 4
WAKE_RELEASE = 50e-9
WAKE_RUNNING_V = 0.05

# wake WAKE: the wake run's frequency in each window against its last
# window's at the same band and vtune, as the model's wake table, the row's
# window, the largest error from the release on, and the change between the
# two halves of the last window. A window before the release in which the
# tank swings under 50 mV counts as 0 Hz, because the VCO has not started;
# after it, that fails.
def wake(args):
    if len(args) != 1:
        fail("wake needs WAKE")
    t, v = columns(args[0], 2)
    if t[-1] < WAKE_START + WAKE_WINDOWS[-1][1] * 0.999:
        fail("%s ends at %.4g s, before the last window" % (args[0], t[-1]))
    rising = crossings(t, v)

    def rate(start, stop):
        inside = [c for c in rising if start <= c <= stop]
        swing = max((abs(x) for x, y in zip(v, t) if start <= y <= stop), default=0.0)
        if swing < WAKE_RUNNING_V or len(inside) < 3:
            return None
        return (len(inside) - 1) / (inside[-1] - inside[0])

    first, last = WAKE_WINDOWS[-1]
    halves = [rate(WAKE_START + a, WAKE_START + b) for a, b in ((first, 0.5 * (first + last)), (0.5 * (first + last), last))]
    settled = rate(WAKE_START + first, WAKE_START + last)
    if settled is None or None in halves:
        fail("%s: the tank is not running at the end of the run" % args[0])
    errors = []
    for a, b in WAKE_WINDOWS:
        found = rate(WAKE_START + a, WAKE_START + b)
        if found is not None:
            errors.append(found - settled)
        elif a < WAKE_RELEASE:
            errors.append(-settled)
        else:
            fail("%s: the tank is not running %.0f to %.0f ns after the wake" % (args[0], a * 1e9, b * 1e9))
    for k, ((a, b), error) in enumerate(zip(WAKE_WINDOWS, errors)):
        show("vco_wake_time_s_w%d" % k, 0.5 * (a + b))
        show("vco_wake_error_hz_w%d" % k, error)
    show("vco_settled_hz", settled)
    show("vco_wake_end_change_mhz", (halves[1] - halves[0]) / 1e6)
    show("vco_wake_peak_error_mhz", max(abs(e) for (a, _), e in zip(WAKE_WINDOWS, errors) if a >= WAKE_RELEASE) / 1e6)
    show("vco_wake_error_mhz", abs(errors[WAKE_ROW]) / 1e6)

# run-log LOG: an ngspice log that ended without error or fallback. A singular
# matrix is accepted only in an operating point that gmin or source stepping
# then completed; anywhere else it fails.
LOG_ERRORS = re.compile(r"^(error|fatal)|simulation\(s\) aborted|timestep too small|no simulations run", re.I)

def run_log(args):
    path = args[0] if args else ""
    if not os.path.isfile(path):
        fail("no log " + path)
    state = "clear"
    for line in open(path, errors="replace"):
        text = line.strip()
        if not text:
            continue
        if LOG_ERRORS.search(text):
            fail("%s: %s" % (path, text))
        if "transient op started" in text.lower():
            fail("%s: the operating point needed the transient fallback" % path)
        if "singular matrix" in text.lower():
            state = "start"
        elif state == "start":
            if not re.search(r"starting .*stepping", text, re.I):
                fail("%s: a singular matrix outside a stepped operating point" % path)
            state = "stepping"
        elif state == "stepping" and re.search(r"stepping completed", text, re.I):
            state = "clear"
    if state != "clear":
        fail("%s: a singular matrix that no stepping resolved" % path)
    show("run_log_clear", 1)

commands = {"band-law": band_law, "frequency": frequency,
            "kick-source": kick_source, "tank": tank, "isf": isf, "vco-noise": vco_noise, "filter": filter_fit,
            "sampler": sampler, "pumps": pumps, "pump-source": pump_source, "sampler-noise": sampler_noise,
            "pfd-source": pfd_source, "pfd": pfd, "receiver": receiver,
            "clocked": clocked, "dynamics": dynamics, "dac": dac, "params": params, "printed": printed,
            "vco-runs": vco_runs, "derive": derive,
            "cml-jitter": cml_jitter, "vco-table": vco_table,
            "run-log": run_log, "deck-times": deck_times, "clocked-phases": clocked_phases,
            "vco-drift": vco_drift, "wake": wake}


def run(argv):
    """Lines that one measurement prints, or MeasureError."""
    if not argv or argv[0] not in commands:
        fail("usage: model_bench KIND ARGS, KIND one of " + " ".join(sorted(commands)))
    del shown[:]
    commands[argv[0]](argv[1:])
    return list(shown)


def main():
    try:
        lines = run(sys.argv[1:])
    except MeasureError as error:
        sys.stderr.write("model_bench: %s\n" % error)
        return 2
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
