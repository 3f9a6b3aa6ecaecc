#------------------------------------------------------------------------------
# test_loop_bench.py  known answers of the loop bench's analysis
#------------------------------------------------------------------------------

import math
import os
import tempfile
import unittest

from analysis import loop_bench as bench


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# tuning curve of a made-up VCO: bands 90 MHz apart, 700 MHz/V
def curve(band, level, base=7.3e9):
    return base + 90e6 * band + 700e6 * (level / 10 - 0.3)


def fit_with(first_band, base=7.3e9, search=True, tuning=curve):
    measured = {}
    asked = []
    while True:
        try:
            return bench.fit_plan(first_band, measured, search=search), asked
        except bench.NeedRun as need:
            asked.append((need.band, need.level))
            measured[(need.band, need.level)] = tuning(need.band, need.level, base)


# bent tuning curve: 900 MHz/V at 0.3 V falling by 1000 MHz/V per volt
def bent(band, level, base=7.3e9):
    v = level / 10 - 0.3
    return base + 90e6 * band + 900e6 * v - 500e6 * v * v


class FilesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_figure_takes_last_line(self):
        path = write(self.folder, "a.log", "tc_a = 1.0e-9\nother = 2\ntc_a = 1.5e-9 at= 3\n")
        self.assertEqual(bench.figure(path, "tc_a"), 1.5e-9)

    def test_figure_missing_or_garbled_fails(self):
        path = write(self.folder, "b.log", "tc_a = nan\ntc_b failed\n")
        with self.assertRaises(bench.BenchError):
            bench.figure(path, "tc_a")
        with self.assertRaises(bench.BenchError):
            bench.figure(path, "tc_b")
        with self.assertRaises(bench.BenchError):
            bench.figure(os.path.join(self.folder, "none.log"), "tc_a")

    def test_columns_reject_short_line(self):
        path = write(self.folder, "c.txt", "time v(a)\n0 1\n1e-12\n")
        with self.assertRaises(bench.BenchError):
            bench.columns(path)
        good = write(self.folder, "d.txt", "time v(a)\n0 1\n1e-12 2\n")
        self.assertEqual(bench.columns(good)["v(a)"], [1.0, 2.0])

    def test_open_loop_frequency(self):
        path = write(self.folder, "e.log", "tc_a = 1.5e-9\ntc_b = 4.625e-9\n")
        self.assertAlmostEqual(bench.open_loop_frequency(path) / 8e9, 1, places=12)
        swapped = write(self.folder, "f.log", "tc_a = 4.625e-9\ntc_b = 1.5e-9\n")
        with self.assertRaises(bench.BenchError):
            bench.open_loop_frequency(swapped)

    def test_cpu_seconds(self):
        runs = ["model_params 0 100.5", "b8_t6 20 19.25", "sweep 30 29.0"]
        self.assertEqual(bench.cpu_seconds(runs, ["b8_t6", "sweep"]), 48.2)
        with self.assertRaises(bench.BenchError):
            bench.cpu_seconds(runs, ["settle"])
        with self.assertRaises(bench.BenchError):
            bench.cpu_seconds(["settle 3 x"], ["settle"])


class FitTest(unittest.TestCase):
    def test_lock_segment_known_answer(self):
        vlock, slope, tap, low, high = bench.lock_segment([(6, 8.1e9), (4, 7.9e9)])
        self.assertAlmostEqual(vlock, 0.5, places=12)
        self.assertAlmostEqual(slope / 1e9, 1, places=12)
        self.assertEqual((tap, low, high), (5, 4, 6))

    def test_lock_segment_fails_without_bracket(self):
        with self.assertRaises(bench.BenchError):
            bench.lock_segment([(4, 8.1e9), (6, 8.2e9)])
        with self.assertRaises(bench.BenchError):
            bench.lock_segment([(4, 7.8e9), (6, 7.9e9)])

    def test_pump_code(self):
        centre = bench.K_MID
        steps = bench.plan.PUMP_STEPS_PER_OCTAVE
        self.assertEqual(bench.pump_code(centre), (7.5, 8))
        exact, code = bench.pump_code(2 * centre)
        self.assertAlmostEqual(exact, 7.5 - steps)
        self.assertEqual(code, 0)
        exact, code = bench.pump_code(centre / 2)
        self.assertAlmostEqual(exact, 7.5 + steps)
        self.assertEqual(code, 15)
        self.assertEqual(bench.pump_code(centre * 2 ** (1.2 / steps))[1], 6)
        with self.assertRaises(bench.BenchError):
            bench.pump_code(0)

    def test_fit_finds_band_from_either_side(self):
        # bands 5 (lock at 0.657 V) and 6 (0.529 V) both keep 8 GHz, and
        # both searches step onto band 5 first
        for first, band in ((3, 5), (12, 5)):
            result, asked = fit_with(first)
            self.assertEqual(result["band"], band, first)
            self.assertAlmostEqual(result["vlock"], 0.3 + (8e9 - 7.3e9 - 90e6 * band) / 700e6, places=9)
            self.assertAlmostEqual(result["slope"] / 700e6, 1, places=9)
            self.assertAlmostEqual(result["kvco"] / 700e6, 1, places=9)
            self.assertEqual(asked[0], (first, 6))
            self.assertEqual(len(asked), len(set(asked)))

    def test_fit_keeps_band_with_margin(self):
        # band 6 holds 8 GHz at 0.529 V, well inside 0.4 to 0.8 V
        result, asked = fit_with(6)
        self.assertEqual(result["band"], 6)
        self.assertEqual(result["tap"], 5)
        self.assertIn((6, 4), asked)
        self.assertIn((6, 6), asked)

    def test_fit_counts_kvco_inside_the_keep_range(self):
        # band 7 locks at 0.443 V, so K_VCO is counted at 0.4 and 0.6 V, not 0.3
        result, asked = fit_with(7, base=7.3e9 - 30e6)
        self.assertEqual(result["band"], 7)
        self.assertEqual(result["tap"], 4)
        self.assertIn((7, 6), asked)
        self.assertNotIn((7, 3), asked)

    def test_fit_fails_when_no_band_keeps(self):
        with self.assertRaises(bench.BenchError):
            fit_with(8, base=9.5e9)

    def test_fit_without_search_asks_the_lock_levels_only(self):
        # band 5 locks at 0.657 V: 0.6 and 0.7 V bracket it, 0.8 V is the upper K_VCO tap
        result, asked = fit_with(5, search=False)
        self.assertEqual(asked, [(5, 6), (5, 7), (5, 8)])
        self.assertEqual(result["band"], 5)
        self.assertAlmostEqual(result["vlock"], 0.3 + (8e9 - 7.3e9 - 450e6) / 700e6, places=9)
        self.assertAlmostEqual(result["kvco_local"] / 700e6, 1, places=9)
        # band 7 locks at 0.443 V, below 0.6 V
        result, asked = fit_with(7, base=7.3e9 - 30e6, search=False)
        self.assertEqual(asked[:3], [(7, 6), (7, 5), (7, 4)])
        self.assertEqual(result["tap"], 4)

    def test_fit_without_search_fails_off_the_band(self):
        with self.assertRaises(bench.BenchError):
            fit_with(8, base=9.5e9, search=False)
        with self.assertRaises(bench.BenchError):
            fit_with(0, search=False)

    def test_local_slope_of_a_parabola(self):
        # 900 - 1000 (v - 0.3) MHz/V, so 600 MHz/V at 0.6 V and 500 MHz/V at 0.7 V
        points = [(level, bent(0, level)) for level in (5, 6, 7, 8)]
        self.assertAlmostEqual(bench.local_slope(points, 0.6) / 600e6, 1, places=9)
        self.assertAlmostEqual(bench.local_slope(points, 0.7) / 500e6, 1, places=9)
        self.assertAlmostEqual(bench.local_slope(list(reversed(points)), 0.62) / 580e6, 1, places=9)
        with self.assertRaises(bench.BenchError):
            bench.local_slope(points[:2], 0.6)

    def test_fit_takes_the_local_slope_on_a_bent_curve(self):
        # band 5 of the bent curve locks near 0.695 V, where the slope is about
        # 505 MHz/V against 550 MHz/V across the 0.6 to 0.7 V segment
        result, asked = fit_with(5, base=7.2725e9, search=False, tuning=bent)
        vlock = result["vlock"]
        self.assertAlmostEqual(vlock, 0.695, delta=1e-3)
        self.assertAlmostEqual(result["slope"] / 550e6, 1, places=9)
        self.assertAlmostEqual(result["kvco_local"] / (900e6 - 1000e6 * (vlock - 0.3)), 1, places=9)
        self.assertLess(result["kvco_local"] / result["slope"], 0.93)


class PlacementTest(unittest.TestCase):
    def test_settled_delay_phase_sign(self):
        early = bench.settled_delay(1.55e-9, 125e-12, 35e-12, 1.5625e-9)
        late = bench.settled_delay(1.55e-9, 125e-12, -35e-12, 1.5625e-9)
        self.assertAlmostEqual(((late - early) % 125e-12) * 1e12, 70, places=6)
        falling = early + bench.REF_FALL
        self.assertAlmostEqual(((1.55e-9 - falling) % 125e-12) * 1e12, 35, places=6)

    def test_settled_delay_known_answer(self):
        delay = bench.settled_delay(0.75 / 8e9, 1 / 8e9, 20e-12, 0)
        self.assertAlmostEqual(delay * 1e12, (93.75 - 20 - 1577.5) % 3125, places=6)
        with self.assertRaises(bench.BenchError):
            bench.settled_delay(0, 0, 0, 0)

    def test_rising_crossings_of_a_sine(self):
        times = [i * 2.5e-12 for i in range(400)]
        positive = [0.1 * math.sin(2 * math.pi * 8e9 * t - 0.3) for t in times]
        negative = [-value for value in positive]
        found = bench.rising_crossings(times, positive, negative)
        first = 0.3 / (2 * math.pi * 8e9)
        self.assertEqual(len(found), 8)
        for count, crossing in enumerate(found):
            self.assertAlmostEqual((crossing - first - count / 8e9) * 1e12, 0, delta=0.05)
        falling = bench.rising_crossings(times, negative, positive)
        self.assertAlmostEqual((falling[0] - first - 0.5 / 8e9) * 1e12, 0, delta=0.05)


class StartPhaseTest(unittest.TestCase):
    def test_start_phase_known_answer(self):
        folder = tempfile.mkdtemp()
        lines = ["time v(ref) v(xdut.coil_p) v(xdut.coil_n)"]
        for i in range(2000):
            t = i * 1e-12
            ref = 1.2 if (t % 3.125e-9) < 1.5625e-9 else 0.0
            vco = 0.2 * math.sin(2 * math.pi * 8e9 * (t - 40e-12))
            lines.append("%r %r %r %r" % (t, ref, 3.3 + vco, 3.3 - vco))
        path = write(folder, "phase.txt", "\n".join(lines) + "\n")
        # reference falls at 1562.5 ps, the VCO rises at 40 ps plus whole periods
        self.assertAlmostEqual(bench.start_phase(path, 1e-9, 0.6) * 1e12, 1665 - 1562.5, delta=0.6)
        with self.assertRaises(bench.BenchError):
            bench.start_phase(path, 1.9e-9, 0.6)


# tank crossings at 40 ps plus whole 125 ps periods; FLL clock rises at the
# given times, each high for 1.5 ns
def chain_file(folder, rises, names="time v(xdut.coil_p) v(xdut.coil_n) v(xdut.fll_clock)"):
    lines = [names]
    for i in range(0, 14000, 2):
        t = i * 1e-12
        vco = 0.2 * math.sin(2 * math.pi * 8e9 * (t - 40e-12))
        clock = 1.2 if any(r <= t < r + 1.5e-9 for r in rises) else 0.0
        lines.append("%r %r %r %r" % (t, 3.3 + vco, 3.3 - vco, clock))
    return write(folder, "chain.txt", "\n".join(lines) + "\n")


class ChainDelayTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_delay_folds_into_one_period(self):
        # 1000 ps is 7 periods and 85 ps after the crossing at 40 ps
        path = chain_file(self.folder, [1001e-12 + k * 3.125e-9 for k in range(4)])
        delay, spread, edges = bench.chain_delay(path, 0.5e-9, 0.6, 125e-12)
        self.assertAlmostEqual(delay * 1e12, 85, delta=1.5)
        self.assertLess(spread * 1e12, 1.0)
        self.assertEqual(edges, 4)
        # the first edge is left out when the window starts after it
        self.assertEqual(bench.chain_delay(path, 1.5e-9, 0.6, 125e-12)[2], 3)

    def test_circular_mean_across_the_period_boundary(self):
        # edges 1.5 ps before and 2.5 ps after a crossing: mean 0.5 ps, not 62.5 ps
        rises = [k * 3.125e-9 + 40e-12 + 1000e-12 + (-1.5e-12 if k % 2 else 2.5e-12) for k in range(4)]
        delay, spread, _ = bench.chain_delay(chain_file(self.folder, rises), 0.5e-9, 0.6, 125e-12)
        self.assertAlmostEqual(bench.folded_difference(delay, 0.5e-12, 125e-12) * 1e12, 0, delta=1.5)
        self.assertAlmostEqual(spread * 1e12, 2, delta=1.5)

    def test_unsettled_short_or_garbled_records_fail(self):
        spread = [1001e-12 + k * 3.125e-9 + k * 4e-12 for k in range(4)]
        with self.assertRaises(bench.BenchError):
            bench.chain_delay(chain_file(self.folder, spread), 0.5e-9, 0.6, 125e-12)
        with self.assertRaises(bench.BenchError):
            bench.chain_delay(chain_file(self.folder, [1001e-12, 4126e-12]), 0.5e-9, 0.6, 125e-12)
        nameless = chain_file(self.folder, [1001e-12 + k * 3.125e-9 for k in range(4)],
                              "time v(xdut.coil_p) v(xdut.coil_n) v(fll)")
        with self.assertRaises(bench.BenchError):
            bench.chain_delay(nameless, 0.5e-9, 0.6, 125e-12)
        with self.assertRaises(bench.BenchError):
            bench.chain_delay(os.path.join(self.folder, "none.txt"), 0.5e-9, 0.6, 125e-12)

    def test_folded_difference_in_both_orders(self):
        self.assertAlmostEqual(bench.folded_difference(120e-12, 5e-12, 125e-12) * 1e12, -10)
        self.assertAlmostEqual(bench.folded_difference(5e-12, 120e-12, 125e-12) * 1e12, 10)
        self.assertAlmostEqual(bench.folded_difference(30e-12, 20e-12, 125e-12) * 1e12, 10)

    def test_chain_table_by_corner(self):
        path = write(self.folder, "table.txt", "# typed in\ntypical_chain_delay_s = 2.4e-11\nslow_chain_delay_s = 9.7e-11\n")
        self.assertAlmostEqual(bench.chain_table(path, "slow"), 9.7e-11)
        self.assertAlmostEqual(bench.chain_table(path, "typical"), 2.4e-11)
        with self.assertRaises(bench.BenchError):
            bench.chain_table(path, "fast")


class SettleTest(unittest.TestCase):
    def test_drift_and_spread_must_settle(self):
        self.assertTrue(bench.settled({"drift_ps_per_us": -0.9, "lock_error_ps": 0.45}))
        self.assertFalse(bench.settled({"drift_ps_per_us": 0.5, "lock_error_ps": 0.9}))
        self.assertFalse(bench.settled({"drift_ps_per_us": -1.9, "lock_error_ps": 0.2}))
        self.assertFalse(bench.settled({"drift_ps_per_us": 1.9, "lock_error_ps": 0.2}))
        self.assertFalse(bench.settled({"drift_ps_per_us": 1.0}))
        self.assertFalse(bench.settled({"lock_error_ps": 0.1}))

    def test_turn_of_a_ringing_is_not_settled(self):
        # a 200-cycle ringing of 5 ps with its turn in the middle of the
        # window reads no drift but spreads 0.95 ps; at 1 ps it spreads 0.19 ps
        times = [k / 320e6 for k in range(40)]
        for amplitude, expected in ((5.0, False), (1.0, True)):
            phases = [amplitude * math.cos(2 * math.pi * (k - 19.5) / 200) for k in range(40)]
            final = sum(phases[-8:]) / 8
            spread = max(abs(p - final) for p in phases)
            mean_t = sum(times) / 40
            mean_p = sum(phases) / 40
            drift = sum((t - mean_t) * (p - mean_p) for t, p in zip(times, phases)) / \
                sum((t - mean_t) ** 2 for t in times) * 1e-6
            self.assertLess(abs(drift), 1e-9)
            self.assertEqual(bench.settled({"drift_ps_per_us": drift, "lock_error_ps": spread}), expected)


RUSAGE = """Total iterations = 5200
Transient iterations = 3850
Transient timepoints = 1000
Rejected timepoints = 3
Total analysis time (seconds) = 70.5
Transient analysis time = 10.25
"""


class StatisticsTest(unittest.TestCase):
    def test_known_report(self):
        found = bench.run_statistics("Total elapsed time (seconds) = 99\n" + RUSAGE, "run.log")
        self.assertEqual(found["steps"], 1000)
        self.assertEqual(found["iterations"] - found["transient_iterations"], 1350)
        self.assertAlmostEqual(found["analysis_s"] - found["transient_s"], 60.25)

    def test_missing_or_garbled_report_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.run_statistics(RUSAGE.replace("Transient timepoints", "Timepoints"), "run.log")
        with self.assertRaises(bench.BenchError):
            bench.run_statistics(RUSAGE.replace("= 10.25", "= fast"), "run.log")
        with self.assertRaises(bench.BenchError):
            bench.run_statistics(RUSAGE.replace("= 1000", "= 0"), "run.log")


class CheckTest(unittest.TestCase):
    def test_power(self):
        self.assertAlmostEqual(bench.power_mw(-0.02, -0.003, 3.3, 1.2), 69.6, places=9)

    def test_correction_sign(self):
        self.assertEqual(bench.correction_sign(12.0, -3.0), 1)
        self.assertEqual(bench.correction_sign(-12.0, 3.0), 1)
        self.assertEqual(bench.correction_sign(12.0, 3.0), 0)
        self.assertEqual(bench.correction_sign(-12.0, -3.0), 0)


RAW = """Title: ramp
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdut.samp_p)\tvoltage
\t2\tv(xdut.coil_p)\tvoltage
\t3\tv(xdut.pump)\tvoltage
\t4\ti(vcc)\tcurrent
Values:
 0\t4.8e-07
\t2.4
\t3.3
\t0.6
\t-0.02
 1\t5.0e-07
\t{samp}
\t3.2
\t0.61
\t-0.02
"""


class RawStateTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def state(self, text, limit=5e-3):
        path = write(self.folder, "start.raw", text)
        return bench.raw_state(path, keep=r"^v\(xdut\.", free=r"coil_", drop=r"pump\)",
                               start=4.9e-7, limit=limit, kicks={"v(xdut.samp_p)": 0.02})

    def test_last_point_with_kick(self):
        self.assertEqual(self.state(RAW.format(samp="2.401")), [".ic v(xdut.samp_p)=2.421"])

    def test_unsettled_node_fails(self):
        with self.assertRaises(bench.BenchError):
            self.state(RAW.format(samp="2.401").replace("4.8e-07", "4.95e-07"))

    def test_garbled_or_short_raw_fails(self):
        with self.assertRaises(bench.BenchError):
            self.state(RAW.format(samp="2.4x"))
        with self.assertRaises(bench.BenchError):
            self.state(RAW.format(samp="2.401").rsplit("\n", 2)[0] + "\n")
        with self.assertRaises(bench.BenchError):
            bench.raw_state(os.path.join(self.folder, "none.raw"), "x", "", "", 0, 1, {})


if __name__ == "__main__":
    unittest.main()
