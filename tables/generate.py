#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# generate.py  Sizing tables from the kit models with ngspice
# ------------------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
RUN = ROOT / "build" / "tables"
COMMAND = "make tables (python3 tables/generate.py)"
MAX_NGSPICE = 2


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

CORNERS = {
    "typical": {"mos": "mos_tt", "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ",
                "temp": 27,  "vcc": 3.3},
    "slow":    {"mos": "mos_ss", "hbt": "hbt_wcs", "res": "res_wcs", "cap": "cap_wcs",
                "temp": 105, "vcc": 3.135},
}


def corner_text(corner, parts):
    c = CORNERS[corner]
    return ", ".join([c[p] for p in parts] + [f"{c['temp']} C"])


def corner_libs(corner, parts):
    c = CORNERS[corner]
    files = {"mos": "cornerMOSlv.lib", "hbt": "cornerHBT.lib",
             "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
    lines = [f".lib {files[p]} {c[p]}" for p in parts]
    lines.append(f".temp {c['temp']}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def prepare_run_folder(refresh=False):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise MeasureError(f"{spiceinit} not found")
    RUN.mkdir(parents=True, exist_ok=True)
    if refresh or not (RUN / ".spiceinit").is_file():
        shutil.copyfile(spiceinit, RUN / ".spiceinit")


def run_deck(name, text, data=False):
    """Run one deck, returning its output, its wrdata text and the seconds spent."""
    deck = RUN / f"{name}.spice"
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    seconds = 0.0

    # A clean of build/ during the run removes the deck, so such a run is repeated.
    for _ in range(3):
        prepare_run_folder()
        deck.write_text(text)
        start = time.time()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, env=env,
                                capture_output=True, text=True)
        seconds += time.time() - start
        try:
            values = (RUN / f"{name}.txt").read_text() if data else None
            deck.read_text()
        except OSError:
            continue
        (RUN / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{name}: ngspice exited with {result.returncode}, "
                               f"see {RUN / name}.log")
        return result.stdout, values, seconds
    raise MeasureError(f"{name}: {RUN} was removed during three runs")


def read_wrdata(text, names, label):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = text.split("\n")
    header = lines[0].split()
    if header[1:] != list(names):
        raise MeasureError(f"{label}: columns {header[1:]} where {list(names)} were expected")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{label}: garbled number")
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{label}: too few rows or ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{label}: value not finite")
    return data[:, 0], {n: data[:, i + 1] for i, n in enumerate(names)}


def read_prints(text, names):
    """Values printed by ngspice as `name = number`."""
    values = {}
    for line in text.split("\n"):
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise MeasureError(f"garbled value for {parts[0].strip()}: {parts[1].strip()}")
    missing = [n for n in names if n not in values]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# lv MOS gm/ID table
# ------------------------------------------------------------------------------

MOS_LENGTHS = (0.13, 0.26, 0.5)
MOS_VGS = [round(0.2 + 0.05 * i, 2) for i in range(21)]
MOS_VDS = 0.6
MOS_PARAMS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "fug")


def mos_deck(corner, device):
    sign = 1 if device == "nmos" else -1
    lines = [f"* mos_{device}_{corner}.spice", corner_libs(corner, ["mos"]),
             ".options method=trap",
             f"vd d 0 {sign * MOS_VDS}",
             "vg g 0 0"]
    saves = []
    for k, length in enumerate(MOS_LENGTHS):
        # ng=1 junctions as the kit computes them (z1 = 0.34 um)
        lines.append(f"XM{k} d g 0 0 sg13_lv_{device} w=1u l={length}u ng=1 "
                     "as=0.34p ad=0.34p ps=2.68u pd=2.68u")
        saves += [f"@n.xm{k}.nsg13_lv_{device}[{p}]" for p in MOS_PARAMS]
    lines += [".save " + " ".join(saves),
              ".control",
              "set num_threads=1",
              f"dc vg {sign * MOS_VGS[0]} {sign * MOS_VGS[-1]} {sign * 0.05}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata mos_{device}_{corner}.txt " + " ".join(saves),
              ".endc",
              ".end", ""]
    return "\n".join(lines), saves


def mos_rows(device, sweep, columns):
    """Table rows from the PSP operating point of each device.

    Cgg is the intrinsic cgg plus both overlap capacitances, which is what an AC
    gate current shows and what the model's own fug uses.
    """
    rows = []
    if len(sweep) != len(MOS_VGS) or np.max(np.abs(np.abs(sweep) - MOS_VGS)) > 1e-6:
        raise MeasureError(f"{device}: sweep points differ from the VGS grid")
    for k, length in enumerate(MOS_LENGTHS):
        p = {name: columns[f"@n.xm{k}.nsg13_lv_{device}[{name}]"] for name in MOS_PARAMS}
        ids = np.abs(p["ids"])
        gm = np.abs(p["gm"])
        cgg = p["cgg"] + p["cgsol"] + p["cgdol"]
        ft = gm / (2 * math.pi * cgg)
        if np.any(cgg <= 0) or np.any(ids <= 0) or np.any(p["gds"] <= 0):
            raise MeasureError(f"{device} L={length}: non-positive ids, gds or Cgg")
        if np.max(np.abs(ft / p["fug"] - 1)) > 0.02:
            raise MeasureError(f"{device} L={length}: fT differs from the model's fug")
        for i, vgs in enumerate(MOS_VGS):
            rows.append((f"sg13_lv_{device}", f"{length:.2f}", f"{vgs:.2f}",
                         f"{ids[i] * 1e6:.4g}", f"{gm[i] / ids[i]:.2f}",
                         f"{gm[i] / p['gds'][i]:.1f}", f"{ft[i] / 1e9:.2f}"))
    return rows


def mos_job(corner, device):
    text, saves = mos_deck(corner, device)
    name = f"mos_{device}_{corner}"
    _, data, seconds = run_deck(name, text, data=True)
    sweep, columns = read_wrdata(data, saves, name)
    return mos_rows(device, sweep, columns), seconds


# ------------------------------------------------------------------------------
# CML gate delay table
# ------------------------------------------------------------------------------

CML_TAILS_UA = list(range(200, 2001, 100))
CML_SWING = 0.3
CML_DEGENERATION = 0.2
CML_WIRE_FF = 10
CML_SINK_DROP = 0.6
CML_EDGE_PS = 30

# stimulus events: (name, time, input, input direction, output direction)
CML_EVENTS = (
    ("upper_rise", 100e-12, "a", +1, +1),
    ("upper_fall", 400e-12, "a", -1, -1),
    ("lower_rise", 700e-12, "s", -1, +1),
    ("lower_fall", 1000e-12, "s", +1, -1),
)
CML_STOP = 1300e-12
CML_WINDOW = 280e-12
CML_SIGNALS = ("a_p", "a_n", "s_p", "s_n", "out_p", "out_n")
RES_CAL_LENGTHS = (1.0, 11.0)
RES_WIDTHS = [0.5 * i for i in range(1, 9)]
RES_MIN_LENGTH = 0.5


def res_deck(corner, widths):
    lines = [f"* res_{corner}.spice", corner_libs(corner, ["res"]), "vr a 0 0.2"]
    names = []
    for i, width in enumerate(widths):
        for j, length in enumerate(RES_CAL_LENGTHS):
            lines.append(f"vm{i}_{j} a r{i}_{j} 0")
            lines.append(f"XR{i}_{j} r{i}_{j} 0 0 rppd w={width}u l={length}u b=0")
            names.append(f"r{i}_{j}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {n} = 0.2 / i(vm{n[1:]})" for n in names]
    lines += [f"print {n}" for n in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def res_job(corner, widths):
    """Resistance of rppd against drawn length, R = a + b l, for each width."""
    text, names = res_deck(corner, widths)
    out, _, seconds = run_deck(f"res_{corner}", text)
    values = read_prints(out, names)
    fits = {}
    for i, width in enumerate(widths):
        r0, r1 = values[f"r{i}_0"], values[f"r{i}_1"]
        slope = (r1 - r0) / (RES_CAL_LENGTHS[1] - RES_CAL_LENGTHS[0])
        if slope <= 0 or r0 <= 0:
            raise MeasureError(f"res_{corner}: rppd w={width}u gives no usable fit")
        fits[width] = (r0 - slope * RES_CAL_LENGTHS[0], slope)
    return fits, seconds


def rppd_size(fits, current, ohm):
    """Width 1 um per mA in 0.5 um steps, widened until the length is 0.5 um or more."""
    width = max(0.5, math.ceil(round(current / 0.5e-3, 6)) * 0.5)
    while width in fits:
        offset, slope = fits[width]
        length = round((ohm - offset) / slope, 3)
        if length >= RES_MIN_LENGTH:
            return width, length, offset + slope * length
        width += 0.5
    raise MeasureError(f"no rppd width up to {max(fits)} um gives {ohm:.0f} ohm")


def cml_gate(load, tail, follower, drop):
    return f"""\
.subckt cmlgate a_p a_n b_p b_n s_p s_n out_p out_n vcc bias vss
* loads
XRL1 vcc   out_n vss rppd w={load[0]}u l={load[1]}u b=0
XRL2 vcc   out_p vss rppd w={load[0]}u l={load[1]}u b=0
* upper level, pair a selected by s high
XQ1  out_n a_p   ca   vss npn13G2 Nx=1
XQ2  out_p a_n   ca   vss npn13G2 Nx=1
XQ3  out_n b_p   cb   vss npn13G2 Nx=1
XQ4  out_p b_n   cb   vss npn13G2 Nx=1
* lower level
XQ5  ca    sl_p  tail vss npn13G2 Nx=1
XQ6  cb    sl_n  tail vss npn13G2 Nx=1
* degenerated tail
XQ7  tail  bias  et   vss npn13G2 Nx=1
XRE  et    vss   vss  rppd w={tail[0]}u l={tail[1]}u b=0
* emitter followers for the lower level
XQ8  vcc   s_p   sl_p vss npn13G2 Nx=1
XQ9  vcc   s_n   sl_n vss npn13G2 Nx=1
* The follower outputs sit near 2.3 V, so the sinks are npn13G2v and a
* collector resistor drops 0.6 V to keep them under their 2.2 V flag.
XRC1 sl_p  fc1   vss  rppd w={drop[0]}u l={drop[1]}u b=0
XRC2 sl_n  fc2   vss  rppd w={drop[0]}u l={drop[1]}u b=0
XQ10 fc1   bias  ef1  vss npn13G2v Nx=1 le=1u
XQ11 fc2   bias  ef2  vss npn13G2v Nx=1 le=1u
XRF1 ef1   vss   vss  rppd w={follower[0]}u l={follower[1]}u b=0
XRF2 ef2   vss   vss  rppd w={follower[0]}u l={follower[1]}u b=0
.ends cmlgate
"""


def gate_nodeset(instance, vcc, vbe):
    """Rough levels inside one gate with pair a selected."""
    high, low = vcc, vcc - CML_SWING
    levels = {"sl_p": high - vbe, "sl_n": low - vbe, "tail": high - 2 * vbe,
              "fc1": high - vbe - CML_SINK_DROP, "fc2": low - vbe - CML_SINK_DROP,
              "ca": high - vbe, "cb": high - vbe + CML_SWING,
              "et": CML_DEGENERATION, "ef1": CML_DEGENERATION, "ef2": CML_DEGENERATION}
    return ".nodeset " + " ".join(f"v({instance}.{node})={v:.3f}" for node, v in levels.items())


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.1f}p {v:.4f}" for t, v in points) + ")"


def edge_source(high, low, edges, start_high):
    """Differential PWL pair toggling at each edge time with linear edges."""
    level = start_high
    points_p = [(0, high if level else low)]
    for t in edges:
        points_p.append((t, high if level else low))
        level = not level
        points_p.append((t + CML_EDGE_PS * 1e-12, high if level else low))
    points_n = [(t, high + low - v) for t, v in points_p]
    return pwl(points_p), pwl(points_n)


def cml_deck(corner, tail_ua, fits, load_ohm):
    c = CORNERS[corner]
    vcc = c["vcc"]
    high, low = vcc, vcc - CML_SWING
    current = tail_ua * 1e-6
    load = rppd_size(fits, current, load_ohm)
    tail = rppd_size(fits, current, CML_DEGENERATION / current)
    follower = rppd_size(fits, 0.55 * current, 2 * CML_DEGENERATION / current)
    drop = rppd_size(fits, 0.55 * current, CML_SINK_DROP / (0.55 * current))
    data_p, data_n = edge_source(high, low, [e[1] for e in CML_EVENTS[:2]], False)
    select_p, select_n = edge_source(high, low, [e[1] for e in CML_EVENTS[2:]], True)
    name = f"cml_{corner}_{tail_ua}"
    vbe = 0.95 - 1.2e-3 * (c["temp"] - 27)
    nodesets = "\n".join(gate_nodeset(x, vcc, vbe) for x in ("x0a", "x0s", "x1", "x2"))
    wire = f"{CML_WIRE_FF}f"
    saves = " ".join(f"v({s})" for s in CML_SIGNALS)

    return f"""\
* {name}.spice
{corner_libs(corner, ["hbt", "res", "cap"])}
.options method=trap warn=1

{cml_gate(load, tail, follower, drop)}
* supply, static levels and bias
vcc   vcc 0 {vcc}
vhi   hi  0 {high}
vlo   lo  0 {low}
iref  vcc bias {current}
XQB   bias bias eb 0 npn13G2 Nx=1
XRB   eb   0    0  rppd w={tail[0]}u l={tail[1]}u b=0

* real-edge sources through a source resistance
vdp   sdp 0 {data_p}
vdn   sdn 0 {data_n}
vsp   ssp 0 {select_p}
vsn   ssn 0 {select_n}
rdp   sdp dp 100
rdn   sdn dn 100
rsp   ssp sp 100
rsn   ssn sn 100

* drivers, same gate
X0A dp  dn  lo hi hi lo a_p   a_n   vcc bias 0 cmlgate
X0S sp  sn  lo hi hi lo s_p   s_n   vcc bias 0 cmlgate
* gate under test, b held high
X1  a_p a_n hi lo s_p s_n out_p out_n vcc bias 0 cmlgate
* fanout of one
X2  out_p out_n lo hi hi lo l_p l_n vcc bias 0 cmlgate

* wire loads
XW1 a_p   0 cparasitic c={wire}
XW2 a_n   0 cparasitic c={wire}
XW3 s_p   0 cparasitic c={wire}
XW4 s_n   0 cparasitic c={wire}
XW5 out_p 0 cparasitic c={wire}
XW6 out_n 0 cparasitic c={wire}
XW7 l_p   0 cparasitic c={wire}
XW8 l_n   0 cparasitic c={wire}

* Starting levels. Without them the operating point of the self-heating
* transistors fails from scratch at some currents, gmin and source stepping too.
{nodesets}
.nodeset v(bias)={vbe + CML_DEGENERATION:.3f} v(eb)={CML_DEGENERATION}
.nodeset v(a_p)={low} v(a_n)={high} v(s_p)={high} v(s_n)={low}
.nodeset v(out_p)={low} v(out_n)={high} v(l_p)={low} v(l_n)={high}

.save {saves}
.control
set num_threads=1
* The mirror output sits at a higher VCE and runs warmer than its diode, so
* the reference is trimmed until the tail under test carries the target.
let iref_new = {current}
repeat 4
  op
  let iref_new = iref_new * {current} / @q.x1.xq7.qnpn13g2[ic]
  alter iref dc = $&iref_new
end
op
let itail = @q.x1.xq7.qnpn13g2[ic]
print itail
tran 0.5p {CML_STOP * 1e12:.0f}p 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {saves}
.endc
.end
""", name


def crossing(time_s, signal, start, stop, direction):
    """First time in [start, stop) at which signal crosses zero in direction."""
    inside = np.nonzero((time_s >= start) & (time_s < stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    for i in inside[:-1]:
        y0, y1 = direction * signal[i], direction * signal[i + 1]
        if y0 < 0 <= y1:
            return time_s[i] + (time_s[i + 1] - time_s[i]) * (-y0) / (y1 - y0)
    raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing between "
                       f"{start * 1e12:.0f} and {stop * 1e12:.0f} ps")


def cml_measure(time_s, v):
    """Delays (50% points of the differential signals) and settled swing."""
    delays = {}
    for name, start, pin, in_direction, out_direction in CML_EVENTS:
        stop = start + CML_WINDOW
        t_in = crossing(time_s, v[f"{pin}_p"] - v[f"{pin}_n"], start, stop, in_direction)
        t_out = crossing(time_s, v["out_p"] - v["out_n"], t_in, stop, out_direction)
        delays[name] = t_out - t_in

    def level(node, t):
        return float(np.interp(t - 10e-12, time_s, v[node]))

    settle = [e[1] for e in CML_EVENTS] + [CML_STOP]
    out_high = [1, 3]
    swings = []
    for node, sign in (("out_p", 1), ("out_n", -1)):
        highs = [level(node, settle[k]) for k in out_high]
        lows = [level(node, settle[k]) for k in range(5) if k not in out_high]
        if np.ptp(highs) > 3e-3 or np.ptp(lows) > 3e-3:
            raise MeasureError(f"{node} has not settled before the next edge")
        swings.append(sign * (np.mean(highs) - np.mean(lows)))
    if min(swings) <= 0:
        raise MeasureError("output does not follow the input")
    return {"swing": float(np.mean(swings)),
            "upper": (delays["upper_rise"] + delays["upper_fall"]) / 2,
            "lower": (delays["lower_rise"] + delays["lower_fall"]) / 2}


def cml_job(corner, tail_ua, fits):
    """Gate at one tail current, load trimmed until the swing is 300 mV."""
    current = tail_ua * 1e-6
    # the off side and the next gate's base take about 0.7% of the tail
    load_ohm = CML_SWING / (0.993 * current)
    seconds = 0.0
    for _ in range(4):
        text, name = cml_deck(corner, tail_ua, fits, load_ohm)
        out, data, spent = run_deck(name, text, data=True)
        seconds += spent
        if "has exceeded" in out:
            raise MeasureError(f"{name}: a device exceeds its model's rating, see the log")
        itail = read_prints(out, ["itail"])["itail"]
        if abs(itail / current - 1) > 0.005:
            raise MeasureError(f"{name}: tail carries {itail * 1e6:.1f} uA")
        time_s, v = read_wrdata(data, [f"v({s})" for s in CML_SIGNALS], name)
        result = cml_measure(time_s, {s: v[f"v({s})"] for s in CML_SIGNALS})
        if abs(result["swing"] / CML_SWING - 1) < 0.005:
            break
        load_ohm *= CML_SWING / result["swing"]
    else:
        raise MeasureError(f"{name}: swing stays at {result['swing'] * 1e3:.0f} mV")
    load_actual = rppd_size(fits, current, load_ohm)[2]
    row = (f"{tail_ua}", f"{load_actual:.0f}", f"{result['swing'] * 1e3:.0f}",
           f"{result['upper'] * 1e12:.1f}", f"{result['lower'] * 1e12:.1f}")
    return row, seconds


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def write_table(path, notes, columns, rows):
    widths = [max(len(columns[i]), *(len(r[i]) for r in rows)) for i in range(len(columns))]
    lines = [f"# Generated by {COMMAND}. Do not edit by hand.", *(f"# {n}" for n in notes),
             "  ".join(c.ljust(w) for c, w in zip(columns, widths)).rstrip()]
    lines += ["  ".join(x.ljust(w) for x, w in zip(r, widths)).rstrip() for r in rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)} ({len(rows)} rows)")


def write_mos(corner, rows):
    notes = [f"lv MOS sizing table at the {corner} corner ({corner_text(corner, ['mos'])}).",
             f"W = 1 um, ng = 1, as = ad = 0.34 pm2, ps = pd = 2.68 um, |VDS| = {MOS_VDS} V, "
             "source on bulk.",
             "pmos rows give |VGS| and |ID|. gm, gds and Cgg are the PSP operating-point "
             "values (DC sweep).",
             "fT = gm / (2 pi Cgg), with Cgg = cgg + cgsol + cgdol (overlaps included, "
             "junctions not)."]
    columns = ("device", "L_um", "VGS_V", "ID_per_W_uA_per_um", "gm_over_ID_per_V",
               "gm_over_gds", "fT_GHz")
    write_table(TABLES / f"mos_lv_{corner}.txt", notes, columns, rows)


def write_cml(corner, rows):
    vcc = CORNERS[corner]["vcc"]
    notes = [f"Two-level npn13G2 CML gate at the {corner} corner "
             f"({corner_text(corner, ['hbt', 'res', 'cap'])}, vcc {vcc} V).",
             "The gate is a 2:1 select in latch topology with npn13G2 Nx=1 pairs and rppd "
             "loads.",
             "Emitter followers with npn13G2v sinks (0.6 V collector resistor) at about "
             "0.55 x tail feed the lower level.",
             f"The npn13G2 tail is degenerated by {CML_DEGENERATION * 1e3:.0f} mV. Each rppd "
             "is 1 um wide per mA (0.5 um steps),",
             "widened where it would be shorter than 0.5 um.",
             f"A same gate drives it from {CML_EDGE_PS} ps edges. It drives a same gate's "
             f"upper input and {CML_WIRE_FF} fF per side.",
             "load_ohm is the rppd value at this corner that gives 300 mV single-ended swing.",
             "Delays run between differential zero crossings (50% points), mean of rise and "
             "fall.",
             "The lower-level delay includes the emitter followers."]
    columns = ("tail_uA", "load_ohm", "swing_mV", "delay_upper_ps", "delay_lower_ps")
    write_table(TABLES / f"cml_{corner}.txt", notes, columns, rows)


# ------------------------------------------------------------------------------
# Self-check of the measurements
# ------------------------------------------------------------------------------

def self_check():
    """Known-answer checks of the CML measurement and the output readers."""
    time_s = np.arange(0, CML_STOP, 0.5e-12)
    tau = 8e-12

    def square(edges, start_high, amplitude=0.3):
        y = np.full_like(time_s, amplitude if start_high else -amplitude)
        for t in edges:
            y = y + (-1 if (y[np.searchsorted(time_s, t)] > 0) else 1) * amplitude * (
                1 + np.tanh((time_s - t) / tau))
        return y

    def pair(y):
        return 3.15 + y / 2, 3.15 - y / 2

    a = square([120e-12, 420e-12], False)
    s = square([720e-12, 1020e-12], True)
    # output crosses 20, 30, 40 and 50 ps after the input crossings
    out = square([140e-12, 450e-12, 760e-12, 1070e-12], False)
    v = {}
    for name, y in (("a", a), ("s", s), ("out", out)):
        v[f"{name}_p"], v[f"{name}_n"] = pair(y)
    result = cml_measure(time_s, v)
    assert abs(result["upper"] - 25e-12) < 0.2e-12, result
    assert abs(result["lower"] - 45e-12) < 0.2e-12, result
    assert abs(result["swing"] - 0.3) < 0.005, result

    # inverted output must fail
    v_inverted = dict(v, out_p=v["out_n"], out_n=v["out_p"])
    try:
        cml_measure(time_s, v_inverted)
    except MeasureError:
        pass
    else:
        raise AssertionError("inverted output was measured")

    # missing edge must fail
    v_stuck = dict(v, out_p=np.full_like(time_s, 3.0), out_n=np.full_like(time_s, 3.3))
    try:
        cml_measure(time_s, v_stuck)
    except MeasureError:
        pass
    else:
        raise AssertionError("stuck output was measured")

    # readers
    assert read_prints("itail = 6.0e-04\nx = 1", ["itail"]) == {"itail": 6e-4}
    for text in ("", "itail = 6.0e-0x4"):
        try:
            read_prints(text, ["itail"])
        except MeasureError:
            pass
        else:
            raise AssertionError(f"reader accepted {text!r}")
    for text, good in ((" v-sweep  a  b\n 0 1 2\n 1 3 4\n", True),
                       (" v-sweep  a  c\n 0 1 2\n 1 3 4\n", False),
                       (" v-sweep  a  b\n 0 1 2\n 1 3 nan\n", False),
                       (" v-sweep  a  b\n 0 1 2\n 1 3\n", False),
                       (" v-sweep  a  b\n", False),
                       ("", False)):
        try:
            _, columns = read_wrdata(text, ["a", "b"], "check")
            assert good and list(columns["b"]) == [2.0, 4.0], text
        except MeasureError:
            assert not good, text


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def collect(pool, corners, parts):
    """Submit every deck, nmos and the CML decks first, and write the tables."""
    busy = 0.0
    mos_jobs, res_jobs, cml_jobs = {}, {}, {}
    for corner in corners:
        if "mos" in parts:
            mos_jobs[corner, "nmos"] = pool.submit(mos_job, corner, "nmos")
        if "cml" in parts:
            res_jobs[corner] = pool.submit(res_job, corner, RES_WIDTHS)
    for corner in res_jobs:
        fits, spent = res_jobs[corner].result()
        busy += spent
        for tail in CML_TAILS_UA:
            cml_jobs[corner, tail] = pool.submit(cml_job, corner, tail, fits)
    for corner in corners:
        if "mos" in parts:
            mos_jobs[corner, "pmos"] = pool.submit(mos_job, corner, "pmos")

    for corner in corners:
        if "cml" in parts:
            rows = []
            for tail in CML_TAILS_UA:
                row, spent = cml_jobs[corner, tail].result()
                rows.append(row)
                busy += spent
            write_cml(corner, rows)
    for corner in corners:
        if "mos" in parts:
            rows = []
            for device in ("nmos", "pmos"):
                device_rows, spent = mos_jobs[corner, device].result()
                rows += device_rows
                busy += spent
            write_mos(corner, rows)
    return busy


def main():
    parser = argparse.ArgumentParser(description="Sizing tables from the kit models.")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append",
                        help="corner to generate (default: all)")
    parser.add_argument("--part", choices=("cml", "mos"), action="append",
                        help="tables to generate (default: all)")
    parser.add_argument("--check", action="store_true", help="run the self-check only")
    args = parser.parse_args()
    corners = args.corner or ["typical", "slow"]
    parts = args.part or ["cml", "mos"]

    self_check()
    if args.check:
        print("self-check passed")
        return
    prepare_run_folder(refresh=True)
    start = time.time()

    with ThreadPoolExecutor(max_workers=MAX_NGSPICE) as pool:
        try:
            busy = collect(pool, corners, parts)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    print(f"ngspice {busy:.0f} s, wall {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"generate.py: {error}")
