#------------------------------------------------------------------------------
# loop_bench.py  decks, decisions and figures of the loop bench
#------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys

from analysis import plan

ROOT    = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
MEASURE = os.path.join(ROOT, "build", "bin", "letdiv-measure")
STATE   = "loop_state.json"

#------------------------------------------------------------------------------
# plan and run lengths, counted in reference cycles and steps
#------------------------------------------------------------------------------

F_TARGET     = float(plan.TARGET_HZ)
T_REF        = 1 / plan.REFERENCE_HZ
K_MID        = float(plan.PUMP_CENTRE_HZ_PER_V)
KEEP_MARGIN  = float(plan.KEEP_MARGIN_HZ)
BAND_SPACING = 90e6

# levels are tenths of a volt, ladder taps from 0.3 V
LEVEL_OF_TAP    = round(plan.TAP_BASE_V / plan.TAP_STEP_V)
KVCO_LEVEL_LOW  = LEVEL_OF_TAP + plan.KVCO_LOCK_TAP_LOW
KVCO_LEVEL_HIGH = LEVEL_OF_TAP + plan.KVCO_LOCK_TAP_HIGH

# 130 MHz is 0.2 V at the steepest tuning, so such a band misses the rule
FAR_FROM_TARGET = 130e6

# Transistor VCO runs take 50 steps a VCO cycle. The stand-in runs take 10,
# because the stand-in's phase is integrated exactly. Against 5 ps steps the
# detector's zero moves by up to 0.9 ps and its gain by up to 2.3%, against
# 0.6 ps and 3.0% at 10 ps, while each cycle costs a fifth less.
TRANSISTOR_STEP = 2.5e-12
STANDIN_STEP    = 12.5e-12

# The tank is at full swing within 1 ns of its kick. Open-loop frequencies
# are read over 25 VCO periods, one reference period, so that the sampler's
# kick at the reference rate averages out.
OPEN_STOP = 5.2e-9
OPEN_FROM = 1.5e-9
T_CLOSE   = 10e-12

# The lock point comes from a stand-in whose VCO gains a fifth of a period a
# reference cycle for six cycles and loses it for six more.
SWEEP_SLIDE  = 5
SWEEP_CYCLES = 12

# The filter's zero near 1 MHz leaves a tail that takes about 170 to 220
# reference cycles from a 27 ps start to drift less than 1 ps/us. The
# settling run is checked every SETTLE_CHUNK cycles from SETTLE_FIRST on, and
# stops at the first check where the last 40 cycles drift less than
# SETTLE_DRIFT, half the drift row's limit, and stay within SETTLE_SPREAD of
# their final phase, or at the cap. One window at a turn of a ringing reads
# almost no drift, so the spread bound, a quarter of the settled-error row,
# keeps such a turn from passing unless the ringing is below about 2.6 ps.
SETTLE_CAP    = 320
SETTLE_FIRST  = 112
SETTLE_CHUNK  = 8
SETTLE_DRIFT  = 1.0
SETTLE_SPREAD = 0.5
SETTLE_WINDOW = 40
START_OFFSET  = 27e-12

# The check run's tank starts from the same charge kick as the open-loop
# runs, so the crossing of the run nearest the lock voltage places the
# reference, and the first sampling edge lands CHECK_OFFSET past the
# stand-in's lock point. The first half cycle lets the dividers leave reset.
CHECK_SKIP   = 0.5
CHECK_CYCLES = 10
CHECK_OFFSET = 35e-12
# The check run's chain delay is read from the FLL clock edges of its second
# half, where the receivers' bias has settled to within about a picosecond;
# the model bench reads it from CHAIN_TABLE, typed in from this figure.
CHAIN_SPREAD = 5e-12
CHAIN_TABLE  = os.path.join(ROOT, "bench", "model", "pfd_chain.txt")

# The whole deck's start state comes from a supply ramp at 150 ps steps. The
# bias settles within 500 ns at every corner, and in the last 20 ns no node
# outside the VCO may move by more than 5 mV. At 200 ps steps the fast ramp
# stopped on a time step in the bias block with the raised gm pump.
START_STOP      = 500e-9
START_STEP      = 150e-12
START_WINDOW    = 20e-9
START_SETTLED_V = 5e-3

# falling reference edge, mid-slope, after the pulse's delay
REF_EDGE = 30e-12
REF_FALL = 0.5 * T_REF + 0.5 * REF_EDGE


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# files
#------------------------------------------------------------------------------

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def number(text, where):
    if not NUMBER.match(text):
        raise BenchError("not a number in %s: %r" % (where, text))
    value = float(text)
    if not math.isfinite(value):
        raise BenchError("not a finite number in %s: %r" % (where, text))
    return value


def figure(path, key):
    """Last NAME = number line of KEY in PATH, as ngspice and the tools print them."""
    found = None
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) >= 3 and words[0] == key and words[1] == "=":
                    found = words[2]
    except OSError as error:
        raise BenchError("can't read %s: %s" % (path, error))
    if found is None:
        raise BenchError("no figure %s in %s" % (key, path))
    return number(found, "%s of %s" % (key, path))


def columns(path):
    """wrdata file with vector names: dict of name to list of floats."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            if not names:
                raise BenchError("no vector names in %s" % path)
            data = {name: [] for name in names}
            for count, line in enumerate(handle, 2):
                words = line.split()
                if not words:
                    continue
                if len(words) != len(names):
                    raise BenchError("line %d of %s holds %d values, not %d" % (count, path, len(words), len(names)))
                for name, word in zip(names, words):
                    data[name].append(number(word, "line %d of %s" % (count, path)))
    except OSError as error:
        raise BenchError("can't read %s: %s" % (path, error))
    if not data[names[0]]:
        raise BenchError("no values in %s" % path)
    return data


def load_state():
    try:
        with open(STATE) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise BenchError("can't read %s: %s" % (STATE, error))


def save_state(state):
    with open(STATE + ".new", "w") as handle:
        json.dump(state, handle, indent=1, sort_keys=True)
    os.replace(STATE + ".new", STATE)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError("%s is not set" % name)
    return value


def show(name, value, digits=None):
    text = value if digits is None else "%.*f" % (digits, value)
    print("%s = %s" % (name, text))


def measure(arguments, output):
    """Runs letdiv-measure with ARGUMENTS and writes its figures to OUTPUT."""
    if not os.access(MEASURE, os.X_OK):
        raise BenchError("%s is not built (make tools)" % MEASURE)
    with open(output, "w") as handle:
        done = subprocess.run([MEASURE] + arguments, stdout=handle, stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        raise BenchError("letdiv-measure %s failed: %s" % (arguments[0], done.stderr.strip()))
    return output


#------------------------------------------------------------------------------
# band, lock voltage and gain, as the calibration finds them
#------------------------------------------------------------------------------

class NeedRun(Exception):
    def __init__(self, band, level):
        super().__init__("band %d at vtune 0.%d" % (band, level))
        self.band = band
        self.level = level


def lock_segment(points, target=F_TARGET):
    """Lock voltage, slope and taps from (level, frequency) pairs of one band."""
    ordered = sorted((level / 10, frequency) for level, frequency in points)
    below = [point for point in ordered if point[1] <= target]
    above = [point for point in ordered if point[1] > target]
    if not below or not above:
        raise BenchError("the levels run so far do not bracket %.4g Hz" % target)
    (v0, f0), (v1, f1) = below[-1], above[0]
    if v1 <= v0:
        raise BenchError("frequency falls with vtune between %.1f and %.1f V" % (v1, v0))
    slope = (f1 - f0) / (v1 - v0)
    vlock = v0 + (target - f0) / slope
    return vlock, slope, round(10 * vlock), round(10 * v0), round(10 * v1)


def local_slope(points, vtune):
    """Slope at VTUNE of the parabola through the three (level, frequency) pairs nearest it."""
    nearest = sorted(set(points), key=lambda point: (abs(point[0] / 10 - vtune), point[0]))[:3]
    if len({level for level, _ in nearest}) < 3:
        raise BenchError("the local slope at %.4g V needs three levels, not %d" % (vtune, len(nearest)))
    slope = 0.0
    for i, (level, frequency) in enumerate(nearest):
        others = [other / 10 for j, (other, _) in enumerate(nearest) if j != i]
        here = level / 10
        slope += frequency * ((vtune - others[0]) + (vtune - others[1])) / ((here - others[0]) * (here - others[1]))
    return slope


def pump_code(kvco, k_mid=K_MID):
    """Code that holds K_VCO x gm at its nominal product: gm_k = gm_0 2^(k/s), s the plan's steps an octave, 7.5 at k_mid."""
    if kvco <= 0:
        raise BenchError("K_VCO of %.4g Hz/V is not positive" % kvco)
    exact = plan.PUMP_CENTRE_CODE - plan.PUMP_STEPS_PER_OCTAVE * math.log2(kvco / k_mid)
    return exact, max(0, min(plan.PUMP_CODE_COUNT - 1, round(exact)))


def fit_plan(first_band, measured, target=F_TARGET, keep=KEEP_MARGIN, search=True):
    """Band search and lock fit over MEASURED[(band, level)] frequencies.

    Raises NeedRun for the first level that is not measured yet, so that it
    can be called again after each run. Without SEARCH the band is taken as
    kept, and only the levels of the lock fit are asked for.
    """
    def at(band, level):
        if (band, level) not in measured:
            raise NeedRun(band, level)
        return measured[(band, level)]

    band = first_band
    kept = not search
    if not search:
        level = 6
        direction = 1 if at(band, level) < target else -1
        while (at(band, level) < target) == (direction > 0):
            level += direction
            if not 4 <= level <= 8:
                raise BenchError("band %d does not reach %.4g Hz between 0.4 and 0.8 V" % (band, target))
    for _ in range(4 if search else 0):
        f6 = at(band, 6)
        if abs(f6 - target) > FAR_FROM_TARGET:
            step = round((target - f6) / BAND_SPACING)
        else:
            if f6 >= target:
                at(band, 4)
                if f6 < target + keep:
                    at(band, 8)
            else:
                at(band, 8)
                if f6 > target - keep:
                    at(band, 4)
            low = measured.get((band, 4), f6)
            high = measured.get((band, 8), f6)
            if high < target + keep:
                step = max(1, round((target - f6) / BAND_SPACING))
            elif low > target - keep:
                step = -max(1, round((f6 - target) / BAND_SPACING))
            else:
                kept = True
                break
        if not 0 <= band + step < plan.BAND_COUNT:
            break
        band += step
    if not kept:
        raise BenchError("no band keeps %.4g Hz between 0.4 and 0.8 V with %.4g Hz to spare" % (target, keep))

    def segment():
        return lock_segment([(level, f) for (b, level), f in measured.items() if b == band], target)

    vlock, slope, tap, tap_low, tap_high = segment()
    if tap_high - tap_low > 1:
        at(band, tap_low + 1)
        vlock, slope, tap, tap_low, tap_high = segment()

    # K_VCO one tap either side of the lock tap, kept inside 0.4 to 0.8 V
    middle = min(max(tap, KVCO_LEVEL_LOW), KVCO_LEVEL_HIGH)
    offset = plan.KVCO_TAP_OFFSET
    kvco = (at(band, middle + offset) - at(band, middle - offset)) / plan.KVCO_SPACING_V
    at(band, tap)

    # The stand-in takes the tuning curve's own slope at the lock voltage,
    # because the segment's slope parts from it where the curve bends.
    local = local_slope([(level, f) for (b, level), f in measured.items() if b == band], vlock)
    return {"band": band, "vlock": vlock, "slope": slope, "tap": tap, "kvco": kvco, "kvco_local": local}


def run_name(band, level):
    return "b%d_t%d" % (band, level)


def open_loop_frequency(log):
    """VCO frequency from 25 periods of an open-loop run's log."""
    first = figure(log, "tc_a")
    last = figure(log, "tc_b")
    if last <= first:
        raise BenchError("tank crossings out of order in %s" % log)
    return 25 / (last - first)


#------------------------------------------------------------------------------
# reference placement
#------------------------------------------------------------------------------

def rising_crossings(times, positive, negative):
    """Times where positive - negative crosses zero upward, interpolated."""
    found = []
    for i in range(1, len(times)):
        before = positive[i - 1] - negative[i - 1]
        after = positive[i] - negative[i]
        if before < 0 <= after and after != before:
            found.append(times[i - 1] + (times[i] - times[i - 1]) * (-before) / (after - before))
    return found


def settled_delay(crossing, period, phase, first, t_ref=T_REF):
    """Delay within one reference period whose falling edges land PHASE
    before the VCO's rising crossings, the first such crossing at or after
    FIRST."""
    if period <= 0:
        raise BenchError("VCO period of %.4g s is not positive" % period)
    wanted = crossing + math.ceil((first - crossing) / period) * period - phase
    return (wanted - REF_FALL) % t_ref


#------------------------------------------------------------------------------
# settling checks
#------------------------------------------------------------------------------

def falling_edges(times, values, threshold):
    """Times where VALUES cross THRESHOLD downward, interpolated."""
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - threshold, values[i] - threshold
        if before > 0 >= after and after != before:
            found.append(times[i - 1] + (times[i] - times[i - 1]) * before / (before - after))
    return found


def start_phase(phase_file, start, threshold):
    """Time from the first falling reference edge after START to the next
    rising VCO crossing, as the placement aims it."""
    data = columns(phase_file)
    for name in ("time", "v(ref)", "v(xdut.coil_p)", "v(xdut.coil_n)"):
        if name not in data:
            raise BenchError("no vector %s in %s" % (name, phase_file))
    edges = [t for t in falling_edges(data["time"], data["v(ref)"], threshold) if t >= start]
    if not edges:
        raise BenchError("no falling reference edge after %g s in %s" % (start, phase_file))
    crossings = [t for t in rising_crossings(data["time"], data["v(xdut.coil_p)"], data["v(xdut.coil_n)"])
                 if t > edges[0]]
    if not crossings:
        raise BenchError("no VCO crossing after the first sampling edge in %s" % phase_file)
    return crossings[0] - edges[0]


def rising_edges(times, values, threshold):
    """Times where VALUES cross THRESHOLD upward, interpolated."""
    return falling_edges(times, [-v for v in values], -threshold)


def chain_delay(phase_file, start, threshold, t_vco, spread_limit=CHAIN_SPREAD):
    """Delay from the tank's rising crossing to each rising FLL clock edge at
    the PFD from START on, folded into one VCO period: any VCO period may
    hold the divided edge. Circular mean, its largest deviation and the
    number of edges; fewer than three edges, or edges spread by more than
    SPREAD_LIMIT about their mean, fail."""
    if t_vco <= 0:
        raise BenchError("VCO period of %.4g s is not positive" % t_vco)
    data = columns(phase_file)
    for name in ("time", "v(xdut.coil_p)", "v(xdut.coil_n)", "v(xdut.fll_clock)"):
        if name not in data:
            raise BenchError("no vector %s in %s" % (name, phase_file))
    times = data["time"]
    crossings = rising_crossings(times, data["v(xdut.coil_p)"], data["v(xdut.coil_n)"])
    delays = []
    for edge in rising_edges(times, data["v(xdut.fll_clock)"], threshold):
        before = [c for c in crossings if c <= edge]
        if edge >= start and before:
            delays.append(edge - before[-1])
    if len(delays) < 3:
        raise BenchError("%d FLL clock edges after %g s in %s, not 3" % (len(delays), start, phase_file))
    angle = math.atan2(sum(math.sin(2 * math.pi * d / t_vco) for d in delays),
                       sum(math.cos(2 * math.pi * d / t_vco) for d in delays))
    folded = (angle / (2 * math.pi) * t_vco) % t_vco
    spread = max(abs(folded_difference(d, folded, t_vco)) for d in delays)
    if spread > spread_limit:
        raise BenchError("FLL clock edges spread by %.3g s about their mean in %s, not settled" % (spread, phase_file))
    return folded, spread, len(delays)


def folded_difference(a, b, period):
    """A less B, folded into plus or minus half a PERIOD."""
    return (a - b + period / 2) % period - period / 2


def chain_table(path, corner):
    """The model bench's typed-in chain delay at CORNER."""
    return figure(path, "%s_chain_delay_s" % corner)


def settled(figures, drift=SETTLE_DRIFT, spread=SETTLE_SPREAD):
    """Last window's drift within DRIFT and its phase within SPREAD of the final phase."""
    if "drift_ps_per_us" not in figures or "lock_error_ps" not in figures:
        return False
    return abs(figures["drift_ps_per_us"]) <= drift and figures["lock_error_ps"] <= spread


def read_figures(path):
    result = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 3 and words[1] == "=":
                result[words[0]] = number(words[2], "%s of %s" % (words[0], path))
    return result


#------------------------------------------------------------------------------
# held start state from the supply ramp
#------------------------------------------------------------------------------

def raw_state(path, keep, free, drop, start, limit, kicks):
    """.ic lines from the last point of an ngspice ascii raw file.

    Every voltage not matched by FREE and without '#' must move less than
    LIMIT after START. Voltages matching KEEP but not FREE or DROP are
    printed, each offset by KICKS[name] if given.
    """
    names, kinds = [], []
    low, high, last = {}, {}, []
    count = None
    points = 0
    time = None
    section = None
    index = 0
    try:
        handle = open(path)
    except OSError as error:
        raise BenchError("can't read %s: %s" % (path, error))
    with handle:
        for line in handle:
            words = line.split()
            if line.startswith("No. Variables:"):
                count = int(number(words[2], path))
                continue
            if line.startswith("Variables:"):
                section = "names"
                continue
            if line.startswith("Values:"):
                section = "values"
                last = [None] * (count or 0)
                continue
            if section == "names":
                if len(words) < 3:
                    raise BenchError("short variable line in %s: %r" % (path, line))
                names.append(words[1])
                kinds.append(words[2])
            elif section == "values" and words:
                if len(words) == 2:
                    time = number(words[1], path)
                    points += 1
                    index = 0
                    continue
                if len(words) != 1:
                    raise BenchError("unexpected line in the values of %s: %r" % (path, line))
                index += 1
                if index >= len(last):
                    raise BenchError("a point of %s holds more than %d values" % (path, len(last)))
                value = number(words[0], path)
                if time >= start:
                    low[index] = min(value, low.get(index, value))
                    high[index] = max(value, high.get(index, value))
                last[index] = value
    if not count or not points or len(names) != count:
        raise BenchError("no variables or no values in %s" % path)
    if time < start:
        raise BenchError("%s ends at %g s, before %g s" % (path, time, start))
    if index != count - 1:
        raise BenchError("the last point of %s holds %d of %d values" % (path, index + 1, count))
    lines = []
    worst, worst_name = 0.0, ""
    for i in range(1, count):
        name = names[i]
        if kinds[i] != "voltage" or "#" in name or (free and re.search(free, name)):
            continue
        if high[i] - low[i] > worst:
            worst, worst_name = high[i] - low[i], name
        if not re.search(keep, name) or (drop and re.search(drop, name)):
            continue
        lines.append(".ic %s=%.6g" % (name, last[i] + kicks.get(name, 0.0)))
    if not lines:
        raise BenchError("no vector of %s matches %s" % (path, keep))
    if worst > limit:
        raise BenchError("%s moved %.3g V after %g s" % (worst_name, worst, start))
    return lines


#------------------------------------------------------------------------------
# figures of the check run
#------------------------------------------------------------------------------

STATISTICS = {"Total analysis time (seconds)": "analysis_s", "Transient analysis time": "transient_s",
              "Total iterations": "iterations", "Transient iterations": "transient_iterations",
              "Transient timepoints": "steps", "Rejected timepoints": "rejected"}


def run_statistics(text, where):
    """Last figures of ngspice's rusage report in TEXT, as a dict."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        key = STATISTICS.get(name.strip())
        if key and equals:
            found[key] = number(value.strip(), "%s of %s" % (name.strip(), where))
    missing = sorted(set(STATISTICS.values()) - set(found))
    if missing:
        raise BenchError("no %s in the run statistics of %s" % (", ".join(missing), where))
    if found["steps"] <= 0:
        raise BenchError("no time steps in the run statistics of %s" % where)
    return found


def power_mw(icc, idd, vcc, vdd):
    return 1e3 * (abs(icc) * vcc + abs(idd) * vdd)


def correction_sign(hold_mv, pump_mv):
    """1 when the pump current, read as its drop, opposes the held error."""
    return int(hold_mv * pump_mv < 0)


def cpu_seconds(runs, names):
    """Sum of the CPU seconds of NAMES in RUNS (lines: name wall cpu)."""
    seconds = {}
    for line in runs:
        words = line.split()
        if len(words) == 3:
            seconds[words[0]] = words[2]
    total = 0.0
    for name in names:
        if name not in seconds:
            raise BenchError("no CPU time of run %s" % name)
        total += number(seconds[name], "CPU time of run %s" % name)
    return round(total, 1)


#------------------------------------------------------------------------------
# decks
#------------------------------------------------------------------------------

def deck_params(state, name):
    """Writes loop_params.spice of run NAME and returns the deck to run."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    fit = state.get("fit", {})
    band = fit.get("band")
    code = fit.get("gm_code")
    deck = "loop.spice"
    standin = None
    extra = []
    power_window = None
    meas_from = OPEN_FROM
    match = re.match(r"^b(\d+)_t(\d)$", name)
    if match:
        cells = "fit"
        band, level, code = int(match.group(1)), int(match.group(2)), 8
        vtune, delay, close, stop, step = level / 10, 0, 1, OPEN_STOP, TRANSISTOR_STEP
        extra = [".param tank_kick=0 pulse_kick=1"]
    elif name == "sweep":
        cells, standin = "standins", "sweep.spice"
        vtune, delay, close = fit["vlock"], 0, T_CLOSE
        stop, step = SWEEP_CYCLES * T_REF, STANDIN_STEP
    elif name == "settle":
        cells, standin, deck = "standins", "standin.spice", "settle.spice"
        vtune, delay, close = fit["vlock"], state["settle_delay"], T_CLOSE
        stop, step = T_CLOSE + settle_cap() * T_REF, STANDIN_STEP
    elif name == "start":
        # reference delay and pump enable at 1 s, so both stay off
        cells = "transistors"
        vtune, delay, close, stop, step = state["vtune_settled"], 1, 1, START_STOP, START_STEP
        extra = [".param supply_ramp=1 tank_kick=0 open_loop=0 t_release=1 t_save=%r" % (START_STOP - START_WINDOW),
                 ".option method=gear"]
    elif name == "check":
        cells = "transistors"
        vtune, delay, close = state["vtune_settled"], state["check_delay"], T_CLOSE
        meas_from, stop = check_window()
        step = TRANSISTOR_STEP
        power_window = CHECK_CYCLES * T_REF
        extra = [".param tank_kick=0 pulse_kick=1"]
        if state.get("held_start"):
            extra.append('.include "start.ic"')
    else:
        raise BenchError("no run named %s" % name)
    if band is None or code is None:
        raise BenchError("run %s needs the fitted band and pump code" % name)

    lines = ['.include "%s"' % header]
    if standin:
        lines.append('.include "%s"' % standin)
    if cells == "standins":
        # KLU only in the stand-in runs. In the open-loop transistor runs it
        # finds the PFD's inner flag low at typical and slow, where SPARSE
        # finds it high, and in the ramp it meets singular matrices.
        lines.append('.include "%s"' % os.path.join(ROOT, "bench", "standins", "oscillator.spice"))
        lines.append(".option klu")
    if cells != "transistors":
        lines.append('.include "%s"' % os.path.join(ROOT, "bench", "standins", "dividers.spice"))
    lines.append('.include "%s"' % netlist)
    lines.append('.include "%s"' % os.path.join(ROOT, "spice", "coil.spice"))
    lines.append('.include "%s"' % os.path.join(ROOT, "spice", "letdiv.spice"))
    for bit in range(4):
        lines.append(".param band_bit%d=%d" % (bit, (band >> bit) & 1))
        lines.append(".param gm_bit%d=%d" % (bit, (code >> bit) & 1))
    lines.append(".param vtune_preset=%r ref_delay=%r" % (vtune, delay))
    lines.append(".param t_close=%r t_stop=%r t_step=%r" % (close, stop, step))
    lines.append(".param gm_start=%r" % (vdd if close < 1e-9 else 0))
    if power_window is None:
        power_window = min(100e-9, stop - OPEN_FROM)
    lines.append(".param t_power=%r" % power_window)
    lines.append(".param t_meas=%r" % meas_from)
    lines += extra
    with open("loop_params.spice", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return deck


def settle_cap():
    text = os.environ.get("LOOP_SETTLE_CYCLES", "")
    cap = int(text) if text else SETTLE_CAP
    if cap < 2 * SETTLE_WINDOW:
        raise BenchError("a settling run of %d cycles has no two drift windows of %d" % (cap, SETTLE_WINDOW))
    return cap


def check_window():
    return CHECK_SKIP * T_REF, (CHECK_SKIP + CHECK_CYCLES) * T_REF


def control_deck(body, control):
    """loop.spice with its control block replaced by CONTROL."""
    cut = body.find("\n.control")
    if cut < 0:
        raise BenchError("loop.spice holds no control block")
    return body[:cut + 1] + control


SETTLE_CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let more = 1
let next_stop = {first}
let last_stop = {last}
stop when time > $&next_stop
run
while more > 0
  wrdata phase.txt v(ref) v(xdut.coil_p) v(xdut.coil_n) v(xdut.hold_p) v(xdut.hold_n)
  shell python3 -m analysis.loop_bench settle-check
  source settle_decision.sp
  if next_stop > last_stop - 1e-12
    let more = 0
  end
  if more > 0
    let next_stop = next_stop + {chunk}
    delete all
    if next_stop < last_stop - 1e-12
      stop when time > $&next_stop
    end
    resume
  end
end
let power_from = next_stop - 100e-9
meas tran vtune_end avg v(vtune) from=$&power_from to=$&next_stop
wrdata check.txt v(xdut.hold_p) v(xdut.hold_n) v(vtune) v(xdut.pump) v(xdut.fll_clock)
rusage all
quit
.endc
.end
"""

def phase_options(state):
    vdd = float(environment("SIGNOFF_VDD"))
    return ["--ref", "v(ref)", "--ref-threshold", repr(vdd / 2), "--edge", "fall",
            "--vco-p", "v(xdut.coil_p)", "--vco-n", "v(xdut.coil_n)", "--vco-period", repr(1 / F_TARGET),
            "--centre", repr(state["lock_phase_ps"] * 1e-12), "--from", repr(T_CLOSE),
            "--window", str(SETTLE_WINDOW), "--settle", "8"]


#------------------------------------------------------------------------------
# commands
#------------------------------------------------------------------------------

def command_begin(arguments):
    settle_cap()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCC"):
        environment(name)
    # The model bench's band comes from the logic's calibration, keep rule
    # included, on the same VCO at this corner, so the fit does not repeat
    # the keep rule's counts at 0.4 and 0.8 V.
    first = plan.SEARCH_FIRST_BAND
    from_model = False
    params = arguments.model_params
    if params and os.path.exists(params) and os.path.getsize(params) > 0:
        first = int(figure(params, "vco_band_lock"))
        from_model = True
    save_state({"first_band": first, "band_from_model": from_model, "model_params": params})


def command_deck(arguments):
    print(deck_params(load_state(), arguments.name))


def command_ran(arguments):
    """Checks the log of run NAME and files its outputs and CPU time."""
    name = arguments.name
    log = name + ".log"
    try:
        text = open(log).read()
    except OSError as error:
        raise BenchError("can't read %s: %s" % (log, error))
    if re.search(r"^(error|fatal)|simulation\(s\) aborted|timestep too small", text, re.I | re.M):
        raise BenchError("ngspice reported an error in run %s, see %s" % (name, os.path.abspath(log)))
    # The transient fallback of the operating point drops the .ic presets.
    if "Transient op started" in text:
        raise BenchError("the operating point of run %s needed the transient fallback, so its presets are lost" % name)
    for output in ("phase.txt", "check.txt"):
        if not os.path.exists(output):
            raise BenchError("run %s wrote no %s" % (name, output))
        os.replace(output, "%s.%s" % (name, output))
    cpu = number(open(name + ".cpu").read().split()[-1], name + ".cpu")
    state = load_state()
    state.setdefault("statistics", {})[name] = run_statistics(text, log)
    save_state(state)
    with open("runs.txt", "a") as handle:
        handle.write("%s %d %.2f\n" % (name, arguments.wall, cpu))


def command_fit_next(arguments):
    """Prints the next fit run's name, or nothing once the fit is complete."""
    state = load_state()
    measured = {}
    for name in state.get("fit_runs", []):
        band, level = (int(part) for part in name[1:].split("_t"))
        measured[(band, level)] = open_loop_frequency(name + ".log")
    try:
        result = fit_plan(state["first_band"], measured, search=not state.get("band_from_model", False))
    except NeedRun as need:
        name = run_name(need.band, need.level)
        if name in state.get("fit_runs", []):
            raise BenchError("run %s is asked for twice" % name)
        state.setdefault("fit_runs", []).append(name)
        save_state(state)
        print(name)
        return
    # the lock fit's own rounding, as the calibration's table reads it
    result["vlock"] = float("%.4f" % result["vlock"])
    result["slope"] = float("%.6e" % result["slope"])
    result["kvco_local"] = float("%.6e" % result["kvco_local"])
    exact, code = pump_code(result["kvco"])
    if not 0 <= round(exact) < plan.PUMP_CODE_COUNT:
        sys.stderr.write("loop_bench: pump code %.3f is clamped to %d\n" % (exact, code))
    result.update(gm_exact=exact, gm_code=code)
    state["fit"] = result

    # The stand-in meets 8 GHz at the lock voltage with the curve's slope there.
    nearest = run_name(result["band"], result["tap"]) + ".log"
    standin = ["* fitted at this corner from runs %s" % " ".join(state["fit_runs"]),
               ".param fit_f_low=%r fit_kvco=%r fit_v_low=%r fit_slide=0 fit_reverse=1"
               % (F_TARGET, result["kvco_local"], result["vlock"]),
               ".param fit_tank_pp=%r" % figure(nearest, "tank_pp"),
               ".param fit_samp_pp=%r fit_samp_cm=%r" % (figure(nearest, "samp_pp"), figure(nearest, "samp_cm"))]
    with open("standin.spice", "w") as handle:
        handle.write("\n".join(standin) + "\n")

    # The same stand-in at a fixed frequency, a fifth of a VCO period a
    # reference cycle fast and then as slow; the held value at each phase
    # gives the detector's stable zero, on its falling slope because a
    # positive held voltage pulls vtune down. A slide one way only leaves the
    # pump's share of the held charge indistinguishable from a phase shift,
    # so the slide turns at the sixth sampling edge.
    sweep = list(standin)
    sweep[1] = (".param fit_f_low=%r fit_kvco=0 fit_v_low=%r fit_slide=%r fit_reverse=%r"
                % (F_TARGET, result["vlock"], F_TARGET / (25 * SWEEP_SLIDE),
                   0.5 * T_REF + 15e-12 + (SWEEP_CYCLES / 2 - 1) * T_REF))
    with open("sweep.spice", "w") as handle:
        handle.write("\n".join(sweep) + "\n")
    save_state(state)


def command_lockpoint(arguments):
    """Lock point of the stand-in loop, then the settling deck."""
    state = load_state()
    vdd = float(environment("SIGNOFF_VDD"))
    measure(["lockpoint", "sweep.phase.txt", "--ref", "v(ref)", "--ref-threshold", repr(vdd / 2),
             "--edge", "fall", "--vco-p", "v(xdut.coil_p)", "--vco-n", "v(xdut.coil_n)",
             "--vco-period", repr(1 / F_TARGET), "--held-p", "v(xdut.hold_p)", "--held-n", "v(xdut.hold_n)",
             "--slope", "fall"], "sweep.figures")
    state["lock_phase_ps"] = figure("sweep.figures", "lock_phase_ps")
    state["detector_amplitude_v"] = figure("sweep.figures", "held_amplitude_v")

    # The stand-in's tank starts at its positive peak, so it crosses rising a
    # quarter period before each whole period. Phases are read around the
    # lock point, so the run never crosses the wrap of the phase.
    start_phase = state["lock_phase_ps"] * 1e-12 - START_OFFSET
    state["settle_delay"] = float("%.6e" % settled_delay(0.75 / F_TARGET, 1 / F_TARGET, start_phase, 0))
    with open("loop.spice") as handle:
        body = handle.read()
    control = SETTLE_CONTROL.format(first=repr(T_CLOSE + SETTLE_FIRST * T_REF),
                                    last=repr(T_CLOSE + settle_cap() * T_REF),
                                    chunk=repr(SETTLE_CHUNK * T_REF))
    with open("settle.spice", "w") as handle:
        handle.write(control_deck(body, control))
    for stale in ("settle_checks.txt", "settle_check.failed", "settle_check.log"):
        if os.path.exists(stale):
            os.remove(stale)
    save_state(state)


def command_settle_check(arguments):
    """Between chunks of the settling run: writes settle_decision.sp."""
    more = 0
    try:
        state = load_state()
        measure(["phase", "phase.txt"] + phase_options(state), "settle_check.figures")
        figures = read_figures("settle_check.figures")
        with open("settle_checks.txt", "a") as handle:
            handle.write("%s %s %s\n" % (figures.get("samples"), figures.get("drift_ps_per_us"),
                                         figures.get("lock_error_ps")))
        more = 0 if settled(figures) else 1
        print("progress: loop %s: settling run at cycle %d, drift %s ps/us, spread %s ps" % (
            os.environ.get("SIGNOFF_CORNER", ""), int(figures.get("samples", 0)),
            figures.get("drift_ps_per_us"), figures.get("lock_error_ps")))
    except (BenchError, OSError, KeyError) as error:
        with open("settle_check.failed", "w") as handle:
            handle.write("the phase measure failed between chunks: %s\n" % error)
    with open("settle_decision.sp", "w") as handle:
        handle.write("*ng_script\nlet more = %d\n" % more)


def command_settle_figures(arguments):
    state = load_state()
    if os.path.exists("settle_check.failed"):
        raise BenchError("%s in run settle" % open("settle_check.failed").read().strip())
    measure(["phase", "settle.phase.txt"] + phase_options(state) + ["--csv", "settle.phase.csv"], "settle.figures")
    fit = state["fit"]
    final = figure("settle.figures", "final_phase_ps")
    prior = figure("settle.figures", "prior_drift_ps_per_us")
    state.update(vtune_settled=figure("settle.log", "vtune_end"), final_phase_ps=final,
                 settle_cycles=int(figure("settle.figures", "samples")),
                 first_phase_ps=figure("settle.figures", "first_phase_ps"))
    for key in ("start_error_ps", "lock_error_ps", "final_phase_ps", "end_drift_ps_per_us", "samples"):
        show(key, "%.10g" % figure("settle.figures", key))
    show("settle_prior_drift_ps_per_us", abs(prior), 4)
    show("settle_settled", "%d" % int(settled(read_figures("settle.figures"))))
    try:
        checks = sum(1 for line in open("settle_checks.txt") if line.strip())
    except OSError:
        raise BenchError("no settle_checks.txt from run settle")
    show("settle_checks", "%d" % checks)
    show("band", "%d" % fit["band"])
    show("gm_code", "%d" % fit["gm_code"])
    show("gm_code_exact", fit["gm_exact"], 3)
    show("kvco_mhz_per_v", fit["kvco"] / 1e6, 2)
    show("kvco_lock_segment_mhz_per_v", fit["slope"] / 1e6, 2)
    show("kvco_lock_local_mhz_per_v", fit["kvco_local"] / 1e6, 2)
    show("vtune_preset_v", "%.6g" % fit["vlock"])
    show("vtune_settled_v", "%.10g" % state["vtune_settled"])
    show("lock_phase_predicted_ps", "%.10g" % state["lock_phase_ps"])
    show("lock_phase_miss_ps", abs(final - state["lock_phase_ps"]), 3)
    show("detector_amplitude_v", "%.10g" % state["detector_amplitude_v"])
    save_state(state)


def command_model_step_args(arguments):
    """Arguments of the model's step run against the settling run."""
    state = load_state()
    params = state.get("model_params", "")
    if not params or not os.path.exists(params) or os.path.getsize(params) == 0:
        raise BenchError("no model parameters, so no model comparison")
    # The model counts a VCO ahead of its lock point as positive, and the
    # phase measure counts a crossing after the sampling edge as positive,
    # so the model starts from the negated error and is compared with its
    # sign turned. It starts at its own lock voltage, as the stand-in starts
    # at 8 GHz, so that the two VCO fits' difference in vtune is no step.
    start_error = state["first_phase_ps"] - state["final_phase_ps"]
    print("%s step --start-phase-ps %r --band %d --code %d --cycles %d" % (
        params, -start_error, state["fit"]["band"], state["fit"]["gm_code"], max(state["settle_cycles"], 128)))


def command_model_compare(arguments):
    measure(["compare", "settle.phase.csv", "--column", "phase_ps", "--model", "model_step.csv",
             "--model-column", "phase_error_ps", "--model-sign", "-1", "--settle", "8"], "compare.figures")
    show("model_error_pct", "%.10g" % figure("compare.figures", "model_error_pct"))
    show("model_step_settled", "%.10g" % figure("model_step.figures", "step_settled"))
    show("model_worst_cycle", "%.10g" % figure("compare.figures", "worst_row"))
    show("model_start_error_ps", "%.10g" % figure("compare.figures", "model_start_error"))
    show("model_vtune_lock_v", "%.10g" % figure("model_step.figures", "vtune_lock_v"))


def command_held_state(arguments):
    """Check run's held start state from the supply ramp."""
    state = load_state()
    lines = raw_state("start.raw", keep=r"^v\(xdut\.", free=r"^v\(xdut\.(coil_|xcoil\.|xvco\.)",
                      drop=r"^v\(xdut\.(xgm_pump\.|pump\)|xfilter\.(zero|xc))",
                      start=START_STOP - START_WINDOW, limit=START_SETTLED_V, kicks={})
    with open("start.ic", "w") as handle:
        handle.write("* start state of the check run\n" + "\n".join(lines) + "\n")
    os.remove("start.raw")
    state["held_start"] = True
    save_state(state)


def command_check_place(arguments):
    """Reference delay of the check run."""
    state = load_state()

    # The tank's crossings after the kick follow the open-loop run nearest
    # the lock voltage to within a few ps (figure check_start_phase_ps).
    fit = state["fit"]
    crossing = figure(run_name(fit["band"], fit["tap"]) + ".log", "tc_a")
    phase = state["final_phase_ps"] * 1e-12 + CHECK_OFFSET
    state["check_delay"] = float("%.6e" % settled_delay(crossing, 1 / F_TARGET, phase, check_window()[0]))
    save_state(state)


def command_check_figures(arguments):
    """Figures of the check run; each stands alone, so one that fails is left out."""
    vdd = float(environment("SIGNOFF_VDD"))
    vcc = float(environment("SIGNOFF_VCC"))
    start, stop = check_window()
    failed = 0
    show("check_ran", "1")
    try:
        icc, idd = figure("check.log", "icc"), figure("check.log", "idd")
        show("power_mw", power_mw(icc, idd, vcc, vdd), 3)
        show("icc_ma", 1e3 * abs(icc), 3)
        show("idd_ma", 1e3 * abs(idd), 3)
    except BenchError as error:
        sys.stderr.write("loop_bench: no power figure from the check run: %s\n" % error)
        failed += 1
    try:
        window = ["--from", repr(start), "--to", repr(stop)]
        averages = {}
        for signal in ("v(xdut.hold_p)", "v(xdut.hold_n)", "v(xdut.pump)", "v(vtune)"):
            output = measure(["average", "check.check.txt", "--signal", signal] + window,
                             "average_%s.figures" % re.sub(r"\W", "", signal))
            averages[signal] = figure(output, "average")
        hold_mv = 1e3 * (averages["v(xdut.hold_p)"] - averages["v(xdut.hold_n)"])
        pump_mv = 1e3 * (averages["v(xdut.pump)"] - averages["v(vtune)"])
        show("check_hold_mv", "%.10g" % hold_mv)
        show("check_pump_drop_mv", "%.10g" % pump_mv)
        show("check_correction_sign", "%d" % correction_sign(hold_mv, pump_mv))
    except BenchError as error:
        sys.stderr.write("loop_bench: no correction figures from the check run: %s\n" % error)
        failed += 1
    try:
        # VCO periods between the first and last FLL clock edges of the second
        # half of the window, so that both average over the same span while
        # vtune moves. The divider chain's delay still settles for about four
        # periods after its reset, which lengthens the first FLL periods by
        # up to 18 ps.
        measure(["duty", "check.check.txt", "--signal", "v(xdut.fll_clock)", "--threshold", repr(vdd / 2),
                 "--from", repr(start + CHECK_CYCLES / 2 * T_REF), "--to", repr(stop)], "fll.figures")
        window = ["--from", repr(figure("fll.figures", "first_rise_s")),
                  "--to", repr(figure("fll.figures", "last_rise_s"))]
        measure(["average", "check.phase.txt", "--signal", "v(xdut.coil_p)"] + window, "coil.figures")
        measure(["duty", "check.phase.txt", "--signal", "v(xdut.coil_p)",
                 "--threshold", repr(figure("coil.figures", "average"))] + window, "vco.figures")
        show("check_fll_ratio", figure("fll.figures", "period_ps") / figure("vco.figures", "period_ps"), 5)
    except BenchError as error:
        sys.stderr.write("loop_bench: no FLL ratio from the check run: %s\n" % error)
        failed += 1
    try:
        delay, spread, edges = chain_delay("check.phase.txt", start + CHECK_CYCLES / 2 * T_REF, vdd / 2, 1 / F_TARGET)
        show("check_chain_delay_ps", 1e12 * delay, 2)
        show("check_chain_spread_ps", 1e12 * spread, 2)
        show("check_chain_edges", "%d" % edges)
        typed = chain_table(CHAIN_TABLE, environment("SIGNOFF_CORNER"))
        show("check_chain_table_error_ps", 1e12 * abs(folded_difference(delay, typed, 1 / F_TARGET)), 2)
    except BenchError as error:
        sys.stderr.write("loop_bench: no chain delay from the check run: %s\n" % error)
        failed += 1
    try:
        # aimed at the stand-in's lock phase plus CHECK_OFFSET, modulo a VCO period
        state = load_state()
        aimed = (state["final_phase_ps"] * 1e-12 + CHECK_OFFSET) % (1 / F_TARGET)
        placed = start_phase("check.phase.txt", start, vdd / 2)
        show("check_start_phase_ps", 1e12 * placed, 2)
        show("check_start_phase_aimed_ps", 1e12 * aimed, 2)
    except (BenchError, KeyError) as error:
        sys.stderr.write("loop_bench: no start phase of the check run: %s\n" % error)
        failed += 1
    return failed


def command_cpu(arguments):
    """CPU split of the bench by part, from runs.txt."""
    state = load_state()
    try:
        with open("runs.txt") as handle:
            runs = handle.read().splitlines()
    except OSError as error:
        raise BenchError("can't read runs.txt: %s" % error)
    ran = {line.split()[0] for line in runs if line.split()}
    parts = [("model_params_cpu_s", ["model_params"]), ("fit_cpu_s", state.get("fit_runs", [])),
             ("sweep_cpu_s", ["sweep"]), ("settle_cpu_s", ["settle"]),
             ("check_start_cpu_s", ["start"]), ("check_cpu_s", ["check"])]
    total = []
    for key, names in parts:
        present = [name for name in names if name in ran]
        if present:
            show(key, "%.1f" % cpu_seconds(runs, present))
            total += present
    statistics = state.get("statistics", {})
    for key, name in (("settle", "settle"), ("check", "check")):
        if name in statistics:
            run = statistics[name]
            show("%s_steps" % key, "%d" % run["steps"])
            show("%s_iterations_per_step" % key, run["transient_iterations"] / run["steps"], 2)
            show("%s_op_iterations" % key, "%d" % (run["iterations"] - run["transient_iterations"]))
            show("%s_op_cpu_s" % key, run["analysis_s"] - run["transient_s"], 1)
            show("%s_transient_cpu_s" % key, run["transient_s"], 1)
    if "check" in ran and "settle_cycles" in state:
        estimate = cpu_seconds(runs, ["check"]) * state["settle_cycles"] / (CHECK_SKIP + CHECK_CYCLES)
        show("full_settle_cpu_estimate_s", "%.0f" % estimate)
    show("loop_cpu_s", "%.1f" % cpu_seconds(runs, total))


#------------------------------------------------------------------------------
# entry
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="loop_bench")
    commands = parser.add_subparsers(dest="command", required=True)
    begin = commands.add_parser("begin")
    begin.add_argument("--model-params", default="")
    deck = commands.add_parser("deck")
    deck.add_argument("name")
    ran = commands.add_parser("ran")
    ran.add_argument("name")
    ran.add_argument("--wall", type=int, default=0)
    for name in ("fit-next", "lockpoint", "settle-check", "settle-figures", "model-step-args",
                 "model-compare", "held-state", "check-place", "check-figures", "cpu"):
        commands.add_parser(name)
    arguments = parser.parse_args(argv)
    handler = globals()["command_" + arguments.command.replace("-", "_")]
    try:
        result = handler(arguments)
    except BenchError as error:
        sys.stderr.write("loop_bench %s: %s\n" % (arguments.command, error))
        return 2
    return 1 if result else 0


if __name__ == "__main__":
    sys.exit(main())
