#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# generate.py  frequency plan constants for RTL, model and benches
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
COMMAND = "tools/plan/generate.py"


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

REFERENCE_HZ = 320e6
DIVIDE_RATIO = 25
TARGET_HZ = 8e9

# ladder taps: code c presets 0.3 + 0.1 c volts
TAP_BASE_V = 0.3
TAP_STEP_V = 0.1
TAP_COUNT = 7
TAP_DAC = 7

# band search by binary steps on short counts
SEARCH_WINDOW = 256
SEARCH_FIRST_BAND = 8
BAND_COUNT = 16

# keep rule: long counts at 0.4 and 0.8 V, checked at 0.6 V
KEEP_WINDOW = 4096
KEEP_TAP_LOW = 1
KEEP_TAP_MIDDLE = 3
KEEP_TAP_HIGH = 5
DRIFT_MARGIN_HZ = 20e6

# The gated count can be one off at each end of its window, so two counts
# are allowed on top of the drift margin.
EDGE_ALLOWANCE_COUNTS = 2

# K_VCO counted one tap either side of the lock tap, both inside 0.4 to 0.8 V
KVCO_WINDOW = 4096
KVCO_TAP_OFFSET = 1
KVCO_LOCK_TAP_LOW = KEEP_TAP_LOW + KVCO_TAP_OFFSET
KVCO_LOCK_TAP_HIGH = KEEP_TAP_HIGH - KVCO_TAP_OFFSET

# pump table: code = round(7.5 - 12 log2(K_VCO / centre))
PUMP_CENTRE_HZ_PER_V = 606e6
PUMP_CODE_COUNT = 16
PUMP_STEPS_PER_OCTAVE = 12
PUMP_CENTRE_CODE = 7.5

# lock count, repeated while locked
LOCK_WINDOW = 256
LOCK_TOLERANCE = 1
LOCK_REPEAT = 4096


# ------------------------------------------------------------------------------
# Derived values
# ------------------------------------------------------------------------------

def derived():
    count_hz = REFERENCE_HZ * DIVIDE_RATIO / KEEP_WINDOW
    margin_counts = math.ceil(DRIFT_MARGIN_HZ / count_hz) + EDGE_ALLOWANCE_COUNTS
    kvco_spacing_v = 2 * KVCO_TAP_OFFSET * TAP_STEP_V
    kvco_count_hz = REFERENCE_HZ * DIVIDE_RATIO / KVCO_WINDOW / kvco_spacing_v

    # Code c holds for limit(c + 1) < D <= limit(c) on the K_VCO count D.
    limits = []
    for code in range(PUMP_CODE_COUNT + 1):
        exponent = (PUMP_CENTRE_CODE + 0.5 - code) / PUMP_STEPS_PER_OCTAVE
        limits.append(math.floor(PUMP_CENTRE_HZ_PER_V * 2 ** exponent / kvco_count_hz))

    return {
        "count_hz": count_hz,
        "keep_margin_counts": margin_counts,
        "keep_margin_hz": margin_counts * count_hz,
        "edge_allowance_hz": EDGE_ALLOWANCE_COUNTS * count_hz,
        "kvco_spacing_v": kvco_spacing_v,
        "kvco_count_hz_per_v": kvco_count_hz,
        "pump_limits": limits,
    }


def constants():
    d = derived()
    integers = [
        ("divide_ratio", DIVIDE_RATIO, "VCO over reference"),
        ("band_count", BAND_COUNT, ""),
        ("tap_count", TAP_COUNT, "ladder taps 0.3 to 0.9 V"),
        ("tap_dac", TAP_DAC, "tap code of the standby DAC"),
        ("search_window", SEARCH_WINDOW, "cycles"),
        ("search_first_band", SEARCH_FIRST_BAND, ""),
        ("keep_window", KEEP_WINDOW, "cycles"),
        ("keep_tap_low", KEEP_TAP_LOW, "0.4 V"),
        ("keep_tap_middle", KEEP_TAP_MIDDLE, "0.6 V"),
        ("keep_tap_high", KEEP_TAP_HIGH, "0.8 V"),
        ("edge_allowance_counts", EDGE_ALLOWANCE_COUNTS, "one count off at each window edge"),
        ("keep_margin_counts", d["keep_margin_counts"], "drift margin plus edge allowance"),
        ("kvco_window", KVCO_WINDOW, "cycles"),
        ("kvco_tap_offset", KVCO_TAP_OFFSET, "taps either side of the lock tap"),
        ("kvco_lock_tap_low", KVCO_LOCK_TAP_LOW, "lowest lock tap for the K_VCO count"),
        ("kvco_lock_tap_high", KVCO_LOCK_TAP_HIGH, "highest lock tap for the K_VCO count"),
        ("pump_code_count", PUMP_CODE_COUNT, ""),
        ("pump_steps_per_octave", PUMP_STEPS_PER_OCTAVE, ""),
        ("lock_window", LOCK_WINDOW, "cycles"),
        ("lock_tolerance", LOCK_TOLERANCE, "counts either side of lock_window"),
        ("lock_repeat", LOCK_REPEAT, "cycles between lock counts"),
    ]
    reals = [
        ("reference_hz", REFERENCE_HZ, ""),
        ("target_hz", TARGET_HZ, ""),
        ("tap_base_v", TAP_BASE_V, ""),
        ("tap_step_v", TAP_STEP_V, ""),
        ("drift_margin_hz", DRIFT_MARGIN_HZ, ""),
        ("count_hz", d["count_hz"], "one count of keep_window at the VCO"),
        ("edge_allowance_hz", d["edge_allowance_hz"], ""),
        ("keep_margin_hz", d["keep_margin_hz"], ""),
        ("kvco_spacing_v", d["kvco_spacing_v"], "between the two K_VCO taps"),
        ("kvco_count_hz_per_v", d["kvco_count_hz_per_v"], "one count of the K_VCO difference"),
        ("pump_centre_hz_per_v", PUMP_CENTRE_HZ_PER_V, ""),
        ("pump_centre_code", PUMP_CENTRE_CODE, ""),
    ]
    return integers, reals, d["pump_limits"]


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

def number(value):
    text = repr(float(value))
    return text[:-2] if text.endswith(".0") and "e" not in text else text


def with_notes(rows, comment):
    width = max(len(text) for text, _ in rows)
    return [f"{text:<{width}}  {comment} {note}" if note else text for text, note in rows]


def first_line(comment):
    return f"{comment} generated by {COMMAND}, do not edit"


def banner(comment, name, title):
    rule = comment + " " + "-" * (78 - len(comment))
    return [first_line(comment), rule, f"{comment} {name}  {title}", rule]


def systemverilog(integers, limits):
    lines = banner("//", "letdiv_plan_pkg.sv", "frequency plan constants")
    lines += ["", "package letdiv_plan_pkg;", "",
              "    // Not every constant is read by the logic itself.",
              "    // verilator lint_off UNUSEDPARAM", ""]
    width = max(len(n) for n, _, _ in integers)
    lines += with_notes([(f"    localparam int {name.upper():<{width}} = {value};", note)
                         for name, value, note in integers], "//")

    # A function, not an array parameter, so every reader of the RTL takes it.
    lines += ["", "    // K_VCO count limits, code c for pump_limit(c + 1) < D <= pump_limit(c)",
              "    function automatic int pump_limit(input int code);", "        case (code)"]
    for code, value in enumerate(limits[:-1]):
        lines.append(f"            {str(code) + ':':<9}return {value};")
    lines.append(f"            {'default:':<9}return {limits[-1]};")
    lines += ["        endcase", "    endfunction", "", "    // verilator lint_on UNUSEDPARAM", "",
              "endpackage"]
    return lines


def cpp(integers, reals, limits):
    lines = banner("//", "plan.h", "frequency plan constants")
    lines += ["#pragma once", "", "#include <array>", "", "namespace letdiv::plan {", ""]
    width = max(len(n) for n, _, _ in integers + reals)
    lines += with_notes([(f"constexpr int    {name:<{width}} = {value};", note)
                         for name, value, note in integers], "//")
    lines.append("")
    lines += with_notes([(f"constexpr double {name:<{width}} = {number(value)};", note)
                         for name, value, note in reals], "//")
    lines += ["", "// K_VCO count limits, code c for pump_limits[c + 1] < D <= pump_limits[c]"]
    values = ", ".join(str(v) for v in limits)
    lines.append(f"constexpr std::array<int, {len(limits)}> pump_limits = {{{values}}};")
    lines += ["", "}  // namespace letdiv::plan"]
    return lines


def python(integers, reals, limits):
    lines = banner("#", "plan.py", "frequency plan constants")
    lines.append("")
    width = max(len(n) for n, _, _ in integers + reals)
    lines += with_notes([(f"{name.upper():<{width}} = {value}", note)
                         for name, value, note in integers], "#")
    lines.append("")
    lines += with_notes([(f"{name.upper():<{width}} = {number(value)}", note)
                         for name, value, note in reals], "#")
    lines += ["", "# K_VCO count limits, code c for PUMP_LIMITS[c + 1] < D <= PUMP_LIMITS[c]"]
    lines.append("PUMP_LIMITS = (" + ", ".join(str(v) for v in limits) + ")")
    return lines


def spice(integers, reals, limits):
    lines = banner("*", "plan.spice", "frequency plan constants")
    lines.append("")
    rows = integers + reals
    width = max(len(n) for n, _, _ in rows)
    for name, value, note in rows:
        text = f".param {name:<{width}} = {number(value) if isinstance(value, float) else value}"
        lines.append(text)
    lines += ["", "* the same values for the control section"]
    for name, _, _ in rows:
        lines.append(f".csparam {name:<{width}} = {{{name}}}")
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

TARGETS = {
    "rtl/letdiv_plan_pkg.sv": lambda i, r, l: systemverilog(i, l),
    "model/plan.h": cpp,
    "bench/analysis/plan.py": python,
    "bench/plan.spice": spice,
}


def render():
    integers, reals, limits = constants()
    return {path: "\n".join(make(integers, reals, limits)) + "\n" for path, make in TARGETS.items()}


def main():
    parser = argparse.ArgumentParser(description="Write the frequency plan constants.")
    parser.add_argument("--output", default=str(ROOT), help="root to write under (default the project)")
    parser.add_argument("--check", action="store_true",
                        help="compare with the files under the root instead of writing")
    arguments = parser.parse_args()
    root = Path(arguments.output)

    failed = 0
    for path, text in render().items():
        target = root / path
        if arguments.check:
            same = target.is_file() and target.read_text() == text
            print(f"{'PASS' if same else 'FAIL'} plan: {path} matches its generator")
            failed += not same
        else:
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(text)
            print(f"plan: wrote {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
