#------------------------------------------------------------------------------
# make_cases.py  synthetic waveforms with known answers for the model bench
#------------------------------------------------------------------------------

import math
import os
import sys

folder = sys.argv[1]


def write(name, rows):
    with open(os.path.join(folder, name), "w") as out:
        for row in rows:
            out.write(" ".join("%.12e" % v for v in row) + "\n")


# two tones, 7.9 GHz then 8.2 GHz from 1 ns, phase continuous
rows, phase = [], 0.0
for i in range(2001):
    t = i * 1e-12
    rows.append((t, 0.5 * math.sin(phase)))
    phase += 2 * math.pi * (7.9e9 if t < 1e-9 else 8.2e9) * 1e-12
write("two_tones.txt", rows)
write("flat.txt", [(i * 1e-12, 0.1) for i in range(2001)])

# filter transimpedance: C2 shunt, R in series with C1, 1 nS leak
def filter_case(name, r, c1, c2, garble=False):
    rows = []
    for k in range(49):
        f = 1e3 * 10 ** (k / 8)
        w = 2 * math.pi * f
        z = 1 / (1e-9 + 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1))
        rows.append((f, z.real, z.imag))
    write(name, rows)
    if garble:
        with open(os.path.join(folder, name), "a") as out:
            out.write("1.2e9 overflow -\n")


filter_case("filter_nominal.txt", 10e3, 24e-12, 1.5e-12)
filter_case("filter_half.txt", 5e3, 24e-12, 1.5e-12)
filter_case("filter_swapped.txt", 10e3, 6e-12, 12e-12)
filter_case("filter_garbled.txt", 10e3, 24e-12, 1.5e-12, garble=True)

# sampler: 0.28 V gain, 20 ps aperture delay, pump drawing 1.6 uS, -30 nA offset
t_ref, f_tank, amplitude, delay = 1 / 320e6, (25 + 1 / 8) * 320e6, 0.28, 20e-12


def sampler_case(name, cycles):
    rows = []
    steps = int(cycles * t_ref / 1e-12)
    for i in range(steps):
        t = i * 1e-12
        k = math.floor(t / t_ref)
        local = t - k * t_ref
        ref = 1.2 * min(1, local / 30e-12) if local < t_ref / 2 else 1.2 * max(0, 1 - (local - t_ref / 2) / 30e-12)
        last_fall = (k + 0.5) * t_ref + 15e-12 if local >= t_ref / 2 + 15e-12 else (k - 0.5) * t_ref + 15e-12
        held = amplitude * math.sin(2 * math.pi * f_tank * (last_fall + delay)) if last_fall > 0 else 0.0
        pump = -1.6e-6 * held - 30e-9
        tank = 0.45 * math.sin(2 * math.pi * f_tank * t)
        rows.append((t, ref, tank, held, pump, 0.3 + held / 2, 0.3 - held / 2, 3.3 + tank / 2))
    write(name, rows)


sampler_case("sampler.txt", 9)
sampler_case("sampler_short.txt", 1.2)

# impulse sensitivity 0.2 + 0.8 cos, 24 kicks of 10 fC three periods apart
f, charge, inductance, swing = 8e9, 10e-15, 0.7e-9, 0.5
qmax = swing / ((2 * math.pi * f) ** 2 * inductance)
centres = [1e-9 + (3 * k + k / 24) / f + 5e-12 for k in range(24)]
jumps = [(0.2 + 0.8 * math.cos(2 * math.pi * ((c * f) % 1))) * charge / qmax for c in centres]
stop = 1e-9 + (3 * 24 + 2) / f
quiet, kicked = [], []
for i in range(int(stop / 1e-12) + 1):
    t = i * 1e-12
    phase = sum(j for c, j in zip(centres, jumps) if c <= t)
    for rows, extra in ((quiet, 0.0), (kicked, phase)):
        v = swing * math.sin(2 * math.pi * f * t + extra)
        rows.append((t, v, 3.3 + v / 2, 3.3 - v / 2))
write("quiet.txt", quiet)
write("kicked.txt", kicked)
write("short_tone.txt", quiet[: len(quiet) // 2])

# PFD flags: inner 34 ps lag and 26 ps lead, outer 70 ps and 58 ps, at
# offsets from -64 to 92 ps, each held two cycles as in the bench; with
# LAGGING, the first cycle of each offset keeps the previous offset's flags,
# as a stepped run without the resets would
count, step, repeats = 40, 4e-12, 2


def pfd_case(name, inner_lag, inner_lead, outer_lag, outer_lead, lagging=False):
    def flags(j):
        d = (j - count // 2 + 4) * step
        return (1.2 if d > inner_lag or d < -inner_lead else 0.0,
                1.2 if d > outer_lag or d < -outer_lead else 0.0)
    rows = []
    for i in range(int((count * repeats + 1.5) * 20)):
        t = i * t_ref / 20
        k = math.floor(t / t_ref - 1.55)
        if k < 0:
            rows.append((t, 0.0, 0.0))
            continue
        k = min(k, count * repeats - 1)
        j = k // repeats
        if lagging and k % repeats == 0 and j > 0:
            j -= 1
        rows.append((t,) + flags(j))
    write(name, rows)
    return rows


# the same flags, stopping midway through the last offset's second cycle
write("pfd_short.txt", pfd_case("pfd.txt", 34e-12, 26e-12, 70e-12, 58e-12)[:-30])
pfd_case("pfd_lagging.txt", 34e-12, 26e-12, 70e-12, 58e-12, lagging=True)
pfd_case("pfd_never.txt", 1, 1, 70e-12, 58e-12)
# centred off zero, inner -2 to 58 ps and outer -34 to 86 ps
pfd_case("pfd_centred.txt", 58e-12, 2e-12, 86e-12, 34e-12)
pfd_case("pfd_open.txt", 58e-12, 2e-12, 120e-12, 34e-12)

# pump codes drawing 1 uS x 2^(code/12) from the filter, 5 nA offset; FLL 41 uA up, 39 uA down,
# in the state order of the pump run: chosen code, 16 codes at -50 and +50 mV,
# FLL up, FLL down, 100 ns each
states = [(5e-9, 0.0)]
for code in range(16):
    gm = 1e-6 * 2 ** (code / 12)
    states += [(0.05 * gm + 5e-9, 0.0), (-0.05 * gm + 5e-9, 0.0)]
states += [(5e-9, 4.1e-5), (5e-9, -3.9e-5)]
rows = []
for k, (gm_current, fll_current) in enumerate(states):
    for step in range(10):
        rows.append(((k + step / 10) * 100e-9, gm_current, fll_current))
write("pumps.txt", rows)
write("pumps_short.txt", rows[: len(rows) // 2])

# the same states with numerical ringing of +-8% of each level, alternating
# every 2 ns
rows = []
for k, (gm_current, fll_current) in enumerate(states):
    for step in range(50):
        sign = 1.08 if step % 2 == 0 else 0.92
        rows.append(((k + step / 50) * 100e-9, gm_current * sign, fll_current * sign))
write("pumps_ringing.txt", rows)
write("pump_noise.txt", [(1e3 * 10 ** (k / 10), 1e-12) for k in range(61)])

# pump noise 1e-24 A^2/Hz with a 50 kHz flicker corner, densities in A/rtHz
write("pump_noise_flicker.txt", [(f, math.sqrt(1e-24 * (1 + 50e3 / f))) for f in
                                 (1e3 * 10 ** (k / 10) for k in range(61))])

# cml2cmos: gain 100 with a pole at 1.1 GHz, 10 nV/rtHz at the input
sweep = [1e3 * 10 ** (k / 10) for k in range(74)]
gain = [100 / math.sqrt(1 + (x / 1.1e9) ** 2) for x in sweep]
write("receiver_ac.txt", [(x, g) for x, g in zip(sweep, gain)])
write("receiver_noise.txt", [(x, g * 1e-8) for x, g in zip(sweep, gain)])
write("receiver_noise_short.txt", [(x, g * 1e-8) for x, g in zip(sweep[:5], gain[:5])])

# tracked sampler noise, 1 uV/rtHz flat to 10 GHz
write("sampler_noise.txt", [(1e3 * 10 ** (k / 10), 1e-6) for k in range(71)])

# the same with a 20 kHz flicker corner
write("sampler_noise_flicker.txt", [(f, 1e-6 * math.sqrt(1 + 20e3 / f)) for f in
                                    (1e3 * 10 ** (k / 10) for k in range(71))])

# VCO: sensitivity 0.5 + cos, device noise 1e-22 A^2/Hz with a 1 MHz corner
with open(os.path.join(folder, "isf.figures"), "w") as out:
    out.write("qmax_c = 3e-13\nf_lock_hz = 8e9\n")
    for k in range(16):
        out.write("isf_phase_%d = %.6f\nisf_gamma_%d = %.6f\n" % (k, k / 16, k, 0.5 + math.cos(2 * math.pi * k / 16)))
sweep = [10 * 10 ** (k / 10) for k in range(100)]
for phase in range(8):
    write("vco_noise%d.txt" % phase, [(x, math.sqrt(1e-22 * (1 + 1e6 / x))) for x in sweep])

# bank law: 1/f^2 linear in the bits, seven bands simulated
def band_frequency(band, vtune):
    capacitance = 1.0 + 0.05 * band + 0.02 * vtune
    return 7.2e9 / math.sqrt(capacitance / 1.0)


with open(os.path.join(folder, "bands.txt"), "w") as out:
    for band in (0, 1, 2, 4, 7, 8, 15):
        out.write("%d %.9e %.9e\n" % (band, band_frequency(band, 0.9), band_frequency(band, 0.3)))
with open(os.path.join(folder, "bands_few.txt"), "w") as out:
    for band in (0, 1, 2):
        out.write("%d %.9e %.9e\n" % (band, band_frequency(band, 0.9), band_frequency(band, 0.3)))

# clocked pump: 320 MHz reference, held +50 mV then -40 mV from 25 ns, pump
# drawing 1.8 uS with -10 nA offset through a one-cycle lag
def clocked_case(name, first, second, gm, lag_cycles, stop, switch=25e-9):
    t_ref, rows, current = 1 / 320e6, [], 0.0
    step = 5e-12
    for i in range(int(round(stop / step)) + 1):
        t = i * step
        phase = (t % t_ref) / t_ref
        ref = 1.2 if phase < 0.5 else 0.0
        held = first if t < switch else second
        current += (-gm * held - 10e-9 - current) * step / (lag_cycles * t_ref)
        rows.append((t, ref, held, current))
    write(name, rows)

clocked_case("clocked.txt", 0.05, -0.04, 1.8e-6, 1, 50e-9)
clocked_case("clocked_reversed.txt", -0.04, 0.05, 1.8e-6, 1, 50e-9)
clocked_case("clocked_swapped.txt", 0.05, -0.04, -1.8e-6, 1, 50e-9)
clocked_case("clocked_slow.txt", 0.05, -0.04, 1.8e-6, 4, 50e-9)
clocked_case("clocked_short.txt", 0.05, -0.04, 1.8e-6, 1, 40e-9)
with open(os.path.join(folder, "clocked.txt")) as source:
    lines = source.readlines()
lines[5000] = lines[5000].replace("e", "x", 1)
with open(os.path.join(folder, "clocked_garbled.txt"), "w") as out:
    out.writelines(lines)

# 6 cycles a segment with a 1.5 cycle lag, where the last cycle is still 3% short
clocked_case("clocked_lagging.txt", 0.05, -0.04, 1.8e-6, 1.5, 37.5e-9, 18.75e-9)

# vtune_dac ladder: 2.35 mV steps from 0.3 V with one double step at code
# 100, and its operating point as an ngspice ASCII raw file
def dac_raw(name, leave_out=None, garble=False):
    lsb = 0.6 / 255
    names, values = ["v(vcc_pin)"], [3.3]
    for c in range(256):
        if c == leave_out:
            continue
        if c == 0:
            node = "v(xdac.code0)"
        elif c == 255:
            node = "v(xdac.code255)"
        else:
            low = (c & -c).bit_length() - 1
            node = "v(xdac.xtree" + "".join(".x%d" % ((c >> j) & 1) for j in range(7, low, -1)) + ".mid)"
        names.append(node)
        values.append(0.3 + c * lsb + (lsb if c > 100 else 0.0))
    with open(os.path.join(folder, name), "w") as out:
        out.write("Title: dac\nPlotname: Operating Point\nFlags: real\n")
        out.write("No. Variables: %d\nNo. Points: 1\nVariables:\n" % len(names))
        for k, n in enumerate(names):
            out.write("\t%d\t%s\tvoltage\n" % (k, n))
        out.write("Values:\n")
        for k, v in enumerate(values):
            text = "x%.6e" % v if garble and k == 5 else "%.12e" % v
            out.write((" 0\t%s\n" if k == 0 else "\t%s\n") % text)

dac_raw("dac_ladder.raw")
dac_raw("dac_ladder_missing.raw", leave_out=64)
dac_raw("dac_ladder_garbled.raw", garble=True)
write("dac_drift.txt", [(-40, 0.8997), (32.5, 0.8996), (105, 0.8994)])
write("dac_drift_down.txt", [(105, 0.8994), (32.5, 0.8996), (-40, 0.8997)])
write("dac_drift_unordered.txt", [(-40, 0.8997), (105, 0.8994), (32.5, 0.8996)])

# comparator: zeroing until 0.5 ns, the first stage moving +10 mV above and
# -6 mV below over the 2.8 ns window, compare high above and low below
def dac_decision(name, move, high):
    rows = []
    for i in range(721):
        t = i * 5e-12
        zero = 1.2 if t < 0.5e-9 else 0.0
        first = 0.6 + (move * min(1.0, (t - 0.5e-9) / 2.8e-9) if t > 0.5e-9 else 0.0)
        compare = 1.2 if (high and t > 1.5e-9) else 0.0
        rows.append((t, zero, compare, first))
    write(name, rows)

dac_decision("dac_above.txt", 0.010, True)
dac_decision("dac_below.txt", -0.006, False)
dac_decision("dac_above_wrong.txt", 0.010, False)

# clocked records: 6 cycles at phase b, 6 at phase a, 6 at b again, the
# samples +60 mV and -30 mV, pump drawing 1.7 uS with a -5 nA offset
def dynamics_case(name, delay, pole, carry, first=-0.03, second=0.06):
    samples = [first] * 6 + [second] * 6 + [first] * 6
    held, targets, current, rows = first, [], -1.7e-6 * first - 5e-9, []
    for k, sample in enumerate(samples):
        held = (1 - carry) * sample + carry * held
        targets.append(-1.7e-6 * held - 5e-9)
        current += pole * (targets[max(k - delay, 0)] - current)
        rows.append((k // 6, held, current))
    with open(os.path.join(folder, name), "w") as out:
        for segment, v, i in rows:
            out.write("%d %.9e %.9e\n" % (segment, v, i))

dynamics_case("dynamics.txt", 1, 0.7, 0.14)
dynamics_case("dynamics_halved.txt", 2, 0.35, 0.28)
dynamics_case("dynamics_reversed.txt", 1, 0.7, 0.14, 0.06, -0.03)
dynamics_case("dynamics_ideal.txt", 0, 1.0, 0.0)
with open(os.path.join(folder, "dynamics.txt")) as source:
    lines = source.readlines()
with open(os.path.join(folder, "dynamics_garbled.txt"), "w") as out:
    out.writelines(lines[:8] + [lines[8].replace("e", "x", 1)] + lines[9:])
with open(os.path.join(folder, "dynamics_short.txt"), "w") as out:
    out.writelines(lines[:14])
with open(os.path.join(folder, "dynamics_flat.txt"), "w") as out:
    out.writelines("%d 1.0e-02 -2.2e-08\n" % (k // 6) for k in range(18))

# ngspice logs: a singular matrix is accepted only inside a stepped operating
# point that completed
LOGS = {
    "log_clean.log": ["Circuit: * deck", "Initial Transient Solution", "No. of Data Rows : 20"],
    "log_gmin_done.log": ["Warning: singular matrix:  check node n.x1.nr1#i1", "",
                          "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
                          "Initial Transient Solution", "No. of Data Rows : 20"],
    "log_source_done.log": ["Warning: singular matrix:  check node a", "Note: Starting dynamic gmin stepping",
                            "Warning: Dynamic gmin stepping failed", "Note: Starting source stepping",
                            "Note: Source stepping completed", "No. of Data Rows : 20"],
    "log_fallback.log": ["Warning: singular matrix:  check node a", "Note: Starting dynamic gmin stepping",
                         "Warning: Dynamic gmin stepping failed", "Note: Transient op started",
                         "Note: Transient op finished successfully", "No. of Data Rows : 20"],
    "log_in_transient.log": ["Initial Transient Solution", "Warning: singular matrix:  check node a",
                             "No. of Data Rows : 20"],
    "log_unfinished.log": ["Warning: singular matrix:  check node a", "Note: Starting dynamic gmin stepping"],
    "log_step.log": ["Initial Transient Solution", "doAnalyses: TRAN:  Timestep too small; time = 1e-9"],
    "log_error.log": ["Error: unknown subckt: x1 a b nokit_res"],
}
for name, lines in LOGS.items():
    with open(os.path.join(folder, name), "w") as out:
        out.write("\n".join(lines) + "\n")

# the VCO's hot and cold runs, 7.99 and 8.01 GHz
for name, f in (("tone_hot.txt", 7.99e9), ("tone_cold.txt", 8.01e9)):
    write(name, [(i * 1e-12, 0.5 * math.sin(2 * math.pi * f * i * 1e-12)) for i in range(2001)])

# the sliding run's aperture delay of 40 ps
with open(os.path.join(folder, "sampler_delay.figures"), "w") as out:
    out.write("sampler_delay_s = 4.0e-11\nhold_cm_v = 0.6\n")
with open(os.path.join(folder, "sampler_nodelay.figures"), "w") as out:
    out.write("hold_cm_v = 0.6\n")

# wake runs: rf_enable at 5 ns, the tank still until 30 ns and then swinging
# 0.5 V at 8 GHz plus the offsets given from each time on, at 5 ps steps
def wake_case(name, offsets, stop=1.05e-6, still_after=None):
    rows, phase, step = [], 0.0, 5e-12
    for i in range(int(round(stop / step)) + 1):
        t = i * step
        running = t >= 30e-9 and (still_after is None or t < still_after)
        rows.append((t, 0.5 * math.sin(phase) if running else 0.0))
        offset = [o for start, o in offsets if t >= start - 1e-15][-1]
        phase += 2 * math.pi * (8e9 + offset) * step
    write(name, rows)


# offsets change only at window edges (55, 105, 125, 305, 555 and 1025 ns);
# the late case ends 1 MHz either side of 8.008 GHz in its last window
wake_case("wake_early_peak.txt", ((0, 60e6), (55e-9, -40e6), (105e-9, 1.5e6), (125e-9, -10e6),
                                  (305e-9, 3e6), (555e-9, 0.0)))
wake_case("wake_late_peak.txt", ((0, -10e6), (55e-9, 5e6), (105e-9, 6.5e6), (125e-9, 12e6),
                                 (305e-9, -32e6), (555e-9, 7e6), (1025e-9, 9e6)))
wake_case("wake_stalled.txt", ((0, 0.0),), still_after=60e-9)
wake_case("wake_short.txt", ((0, 0.0),), stop=1.0e-6)
