#------------------------------------------------------------------------------
# test_model_bench.py  known answers of the model bench's measurements
#------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from analysis import model_bench

here = os.path.dirname(os.path.abspath(__file__))
cases = os.path.normpath(os.path.join(here, "..", "cases", "model_bench", "make_cases.py"))


class ModelBenchTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.mkdtemp()
        subprocess.run([sys.executable, cases, cls.work], check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work)

    def path(self, name):
        return os.path.join(self.work, name)

    # measure KIND ARGS: the figures as a dict; names ending in a file
    # extension are taken from the cases folder
    def measure(self, *args):
        argv = [self.path(a) if os.path.splitext(a)[1] in (".txt", ".raw", ".figures") else a for a in args]
        found = {}
        for line in model_bench.run(argv):
            cells = line.split()
            if len(cells) == 3 and cells[1] == "=":
                found[cells[0]] = float(cells[2])
        return found

    def expect(self, figures, name, value, tolerance):
        self.assertIn(name, figures)
        self.assertLessEqual(abs(figures[name] - value), tolerance,
                             "%s = %g, expected %g +- %g" % (name, figures[name], value, tolerance))

    def refuse(self, *args):
        with self.assertRaises(Exception):
            self.measure(*args)

    #--------------------------------------------------------------------------
    # VCO
    #--------------------------------------------------------------------------

    def test_step_parameters_leave_out_the_pfd_and_fll_pump(self):
        folder = tempfile.mkdtemp()
        files = {"calibrate.figures": "calibrate_gm_code = 4\n", "vco.figures": "vco_band_lock = 8\n",
                 "sampler.figures": "sampler_delay_s = 2e-11\n", "clocked.figures": "pump_offset_a = -4e-9\n",
                 "derived.figures": "sampler_amplitude_v = 0.25\npump_gm_s_c4 = 1e-6\n",
                 "dynamics.figures": "pump_delay_cycles = 1\npump_pole_fraction = 0.5\nhold_carry_fraction = 0.1\n",
                 "pumps.figures": "fll_pump_up_a = 9e-5\nfll_pump_dn_a = 8e-5\n",
                 "filter.figures": "filter_r_ohm = 12000\nfilter_c1_f = 1.2e-11\nfilter_c2_f = 1.5e-12\n"}
        for name, text in files.items():
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(text)
        lines = model_bench.run(["params", folder, "typical", "27", "1"])
        keys = [line.split()[0] for line in lines if not line.startswith("#")]
        self.assertIn("filter_c2_f", keys)
        self.assertIn("vco_band_lock", keys)
        self.assertFalse([key for key in keys if key.startswith(("pfd_", "fll_pump_"))])
        with self.assertRaises(Exception):
            model_bench.run(["params", folder, "typical", "27", "0"])
        shutil.rmtree(folder)

    def test_frequency_windows(self):
        got = self.measure("frequency", "two_tones.txt", "0.5e-9:0.95e-9", "1.3e-9:1.9e-9")
        self.expect(got, "f0_hz", 7.9e9, 0.2e6)
        self.expect(got, "f1_hz", 8.2e9, 0.2e6)
        self.refuse("frequency", "flat.txt", "0.5e-9:0.95e-9")

    # band 5 of the bank runs 7.90 to 8.14 GHz; its measured taps replace its
    # ends and give its shape, and a falling curve fails
    def test_vco_table(self):
        bank = self.path("vco_bank.figures")
        with open(bank, "w") as out:
            for band in range(16):
                out.write("vco_f_lo_hz_b%d = %.6e\nvco_f_hi_hz_b%d = %.6e\n" % (band, 7.5e9 + 80e6 * band,
                                                                             band, 7.7e9 + 80e6 * band))
        got = self.measure("vco-table", bank, "straight", "5")
        self.expect(got, "vco_shape_t5", 1 / 3, 1e-6)
        self.expect(got, "vco_f_hi_hz_b5", 8.1e9, 1)
        shape = self.path("vco_shape.figures")
        with open(shape, "w") as out:
            out.write("".join("f%d_hz = %.6e\n" % (k, f) for k, f in
                              enumerate((7.90e9, 7.95e9, 8.02e9, 8.08e9, 8.12e9, 8.135e9, 8.14e9))))
        got = self.measure("vco-table", bank, shape, "5")
        self.expect(got, "vco_f_lo_hz_b5", 7.90e9, 1)
        self.expect(got, "vco_f_hi_hz_b5", 8.14e9, 1)
        self.expect(got, "vco_f_lo_hz_b4", 7.82e9, 1)
        self.expect(got, "vco_shape_t6", 0.75, 1e-6)
        self.expect(got, "vco_band_lock", 5, 0)
        with open(shape, "w") as out:
            out.write("".join("f%d_hz = %.6e\n" % (k, 8.2e9 - 1e7 * k) for k in range(7)))
        self.refuse("vco-table", bank, shape, "5")
        self.refuse("vco-table", bank, "no_such_file.txt", "5")

    def test_bank_law(self):
        got = self.measure("band-law", "bands.txt")
        self.expect(got, "vco_f_lo_hz_b5", 6.394003e9, 1e3)
        self.expect(got, "vco_f_hi_hz_b12", 5.681457e9, 1e3)
        self.expect(got, "vco_band_fit_miss_hz", 0, 1e3)
        self.refuse("band-law", "bands_few.txt")

    def test_impulse_sensitivity(self):
        got = self.measure("isf", "kicked.txt", "quiet.txt", "1e-9", "125e-12", "24", "10e-15", "0.7e-9")
        self.expect(got, "gamma_dc", 0.2, 0.02)
        self.expect(got, "gamma_rms", 0.6, 0.03)
        self.expect(got, "tank_amplitude_v", 0.5, 0.002)
        self.refuse("isf", "quiet.txt", "short_tone.txt", "1e-9", "125e-12", "24", "10e-15", "0.7e-9")

    def test_tank_level(self):
        got = self.measure("tank", "quiet.txt", "1e-9", "125e-12")
        self.expect(got, "tank_amplitude_v", 0.5, 0.002)
        self.expect(got, "tank_cm_v", 3.3, 0.001)
        self.refuse("tank", "quiet.txt", "1e-6", "125e-12")
        self.refuse("tank", "flat.txt", "1e-9", "125e-12")
        self.refuse("tank", "no_such_file.txt", "1e-9", "125e-12")

    # 0.5 + cos sensitivity, 1e-22 A^2/Hz with a 1 MHz corner; the coil of
    # 0.7 nH and 3.5186 ohm at 8 GHz is 351.9 ohm in parallel
    def test_vco_noise(self):
        files = ["vco_noise%d.txt" % p for p in range(8)]
        got = self.measure("vco-noise", "isf.figures", "8e9", "0.7e-9", "3.5186", "27", *files)
        self.expect(got, "noise_vco_dbc_hz_1mhz", -109.77, 0.05)
        self.expect(got, "noise_vco_flicker_corner_hz", 5e5, 0.05e5)
        self.expect(got, "noise_vco_coil_parallel_ohm", 351.9, 0.5)
        self.expect(got, "noise_vco_coil_only_dbc_hz_1mhz", -113.03, 0.05)
        self.expect(got, "noise_vco_excess_db", 3.27, 0.05)
        self.refuse("vco-noise", "isf.figures", "8e9", "0.7e-9", "3.5186", "27", "vco_noise0.txt", "no_such_file.txt")
        self.refuse("vco-noise", "isf.figures", "8e9", *files)

    #--------------------------------------------------------------------------
    # filter, sampler and pumps
    #--------------------------------------------------------------------------

    def test_filter_fit(self):
        got = self.measure("filter", "filter_nominal.txt")
        self.expect(got, "filter_r_ohm", 10e3, 100)
        self.expect(got, "filter_c1_f", 24e-12, 0.3e-12)
        self.expect(got, "filter_c2_f", 1.5e-12, 0.03e-12)
        self.expect(self.measure("filter", "filter_half.txt"), "filter_r_ohm", 5e3, 50)
        got = self.measure("filter", "filter_swapped.txt")
        self.expect(got, "filter_c1_f", 6e-12, 0.1e-12)
        self.expect(got, "filter_c2_f", 12e-12, 0.2e-12)
        self.refuse("filter", "filter_garbled.txt")
        self.refuse("filter", "no_such_file.txt")

    def test_sampler(self):
        got = self.measure("sampler", "sampler.txt", "320e6", "1", "1.2")
        self.expect(got, "sampler_amplitude_raw_v", 0.28, 0.003)
        self.expect(got, "sampler_delay_s", 20e-12, 0.5e-12)
        self.expect(got, "pump_gm_transient_s", 1.6e-6, 0.02e-6)
        self.expect(got, "pump_offset_a", -30e-9, 2e-9)
        self.expect(got, "sampler_tank_node_v", 0.45, 0.005)
        self.refuse("sampler", "sampler_short.txt", "320e6", "1", "1.2")

    def test_pumps(self):
        got = self.measure("pumps", "pumps.txt", "7", "100e-9", "pump_noise.txt")
        self.expect(got, "pump_gm_s_c0", 1e-6, 1e-9)
        self.expect(got, "pump_gm_s_c15", 2.378414e-6, 2e-9)
        self.expect(got, "pump_offset_dc_a", 5e-9, 0.1e-9)
        self.expect(got, "fll_pump_up_a", 41e-6, 0.1e-6)
        self.expect(got, "fll_pump_dn_a", 39e-6, 0.1e-6)
        self.expect(got, "noise_pump_a2_hz", 1e-24, 1e-27)
        self.expect(got, "noise_pump_flicker_corner_hz", 0, 1)
        got = self.measure("pumps", "pumps_ringing.txt", "7", "100e-9", "pump_noise.txt")
        self.expect(got, "pump_gm_s_c0", 1e-6, 5e-9)
        self.expect(got, "pump_gm_s_c8", 1.587401e-6, 8e-9)
        self.expect(got, "fll_pump_up_a", 41e-6, 0.2e-6)
        self.refuse("pumps", "pumps_short.txt", "7", "100e-9", "pump_noise.txt")

    def test_pump_flicker(self):
        got = self.measure("pumps", "pumps.txt", "7", "100e-9", "pump_noise_flicker.txt")
        self.expect(got, "noise_pump_a2_hz", 1.005e-24, 0.002e-24)
        self.expect(got, "noise_pump_flicker_corner_hz", 50e3, 1e3)

    def test_clocked(self):
        record = "clocked_record.txt"
        got = self.measure("clocked", "clocked.txt", "320e6", "1.2", "0", "25e-9", record)
        self.expect(got, "pump_gm_clocked_s", 1.8e-6, 0.02e-6)
        self.expect(got, "pump_offset_a", -10e-9, 0.5e-9)
        self.expect(got, "clocked_held_a_v", 0.05, 0.0005)
        self.expect(got, "clocked_held_b_v", -0.04, 0.0005)
        rows = [line.split() for line in open(self.path(record)) if line.strip()]
        self.assertNotIn("0", [r[0] for r in rows])
        second = [float(r[1]) for r in rows if r[0] == "2"]
        self.assertLess(abs(second[0] + 0.04), 5e-4)
        got = self.measure("clocked", "clocked_reversed.txt", "320e6", "1.2", "0", "25e-9", record)
        self.expect(got, "pump_gm_clocked_s", 1.8e-6, 0.02e-6)
        self.expect(got, "clocked_held_a_v", -0.04, 0.0005)
        got = self.measure("clocked", "clocked_swapped.txt", "320e6", "1.2", "0", "25e-9", record)
        self.expect(got, "pump_gm_clocked_s", -1.8e-6, 0.02e-6)
        got = self.measure("clocked", "clocked_lagging.txt", "320e6", "1.2", "0", "18.75e-9", record)
        self.expect(got, "pump_gm_clocked_s", 1.8e-6, 0.02e-6)
        for broken in ("clocked_slow.txt", "clocked_short.txt", "clocked_garbled.txt", "no_such_file.txt"):
            self.refuse("clocked", broken, "320e6", "1.2", "0", "25e-9", record)
        self.refuse("clocked", "clocked.txt", "320e6", "1.2", "0", "25e-9")

    # one cycle's delay, 0.7 of the gap a cycle, 14% carry; then twice the
    # delay and carry with half the pole, the steps in the other order, an
    # ideal pump
    def test_dynamics(self):
        got = self.measure("dynamics", "dynamics.txt")
        self.expect(got, "pump_delay_cycles", 1, 0)
        self.expect(got, "pump_pole_fraction", 0.7, 0.002)
        self.expect(got, "hold_carry_fraction", 0.14, 0.002)
        self.expect(got, "pump_dynamics_gm_s", 1.7e-6, 0.01e-6)
        got = self.measure("dynamics", "dynamics_halved.txt")
        self.expect(got, "pump_delay_cycles", 2, 0)
        self.expect(got, "pump_pole_fraction", 0.35, 0.002)
        self.expect(got, "hold_carry_fraction", 0.28, 0.002)
        got = self.measure("dynamics", "dynamics_reversed.txt")
        self.expect(got, "pump_delay_cycles", 1, 0)
        self.expect(got, "pump_pole_fraction", 0.7, 0.002)
        self.expect(got, "hold_carry_fraction", 0.14, 0.002)
        got = self.measure("dynamics", "dynamics_ideal.txt")
        self.expect(got, "pump_delay_cycles", 0, 0)
        self.expect(got, "pump_pole_fraction", 1, 0.002)
        self.expect(got, "hold_carry_fraction", 0, 0.002)
        for broken in ("dynamics_garbled.txt", "dynamics_short.txt", "dynamics_flat.txt", "no_such_file.txt"):
            self.refuse("dynamics", broken)

    #--------------------------------------------------------------------------
    # noise of the sampler and the receivers
    #--------------------------------------------------------------------------

    def test_receiver(self):
        got = self.measure("receiver", "receiver_ac.txt", "receiver_noise.txt", "1.6e9", "0.3")
        self.expect(got, "noise_receiver_s_rms", 1.0485e-13, 0.002e-13)
        self.refuse("receiver", "receiver_ac.txt", "receiver_noise_short.txt", "1.6e9", "0.3")

    # 608 ohm and 11.6 ps: tau 16.74 ps, 2 x 2kTR/tau at 27 C is 6.022e-7 V^2,
    # 776 uV against 0.3 V / 16.74 ps, 43.29 fs; two such stages add in power
    def test_cml_jitter(self):
        table = os.path.normpath(os.path.join(here, "..", "..", "tables", "cml_slow.txt"))
        got = self.measure("cml-jitter", table, "27", "500:upper")
        self.expect(got, "noise_cml_divider_s_rms", 4.329e-14, 0.01e-14)
        got = self.measure("cml-jitter", table, "27", "500:upper", "500:upper")
        self.expect(got, "noise_cml_divider_s_rms", 6.122e-14, 0.01e-14)
        self.refuse("cml-jitter", table, "27", "550:upper")
        self.refuse("cml-jitter", table, "27", "500:middle")
        self.refuse("cml-jitter", "no_such_file.txt", "27", "500:upper")

    # 1 uV/rtHz to 10 GHz folds to 6.25e-11 V^2/Hz; a 20 kHz corner on the
    # 1e-12 V^2/Hz tracked floor is 320 Hz on the held floor
    def test_sampler_noise(self):
        got = self.measure("sampler-noise", "sampler_noise.txt", "320e6")
        self.expect(got, "noise_sampler_v2_hz", 6.25e-11, 0.01e-11)
        self.expect(got, "noise_sampler_flicker_corner_hz", 0, 0.01)
        got = self.measure("sampler-noise", "sampler_noise_flicker.txt", "320e6")
        self.expect(got, "noise_sampler_v2_hz", 6.25e-11, 0.01e-11)
        self.expect(got, "noise_sampler_flicker_corner_hz", 320, 5)
        self.refuse("sampler-noise", "no_such_file.txt", "320e6")

    #--------------------------------------------------------------------------
    # PFD windows, lag and lead unequal in both orders
    #--------------------------------------------------------------------------

    # the bench's arguments for the cases' 40 offsets from -64 ps in 4 ps steps
    pfd_args = ("3.125e-9", "40", "4e-12", "-64e-12", "1.2", "320e6", "20e-12", "86e-12", "125e-12")

    # the windows of pfd.txt: inner 34 ps lag and 26 ps lead, outer 70 and 58 ps
    def expect_case_windows(self, got):
        self.expect(got, "pfd_inner_lag_s", 34e-12, 0.1e-12)
        self.expect(got, "pfd_inner_lead_s", 26e-12, 0.1e-12)
        self.expect(got, "pfd_inner_s", 30e-12, 0.1e-12)
        self.expect(got, "pfd_outer_lag_s", 70e-12, 0.1e-12)
        self.expect(got, "pfd_outer_lead_s", 58e-12, 0.1e-12)

    def test_pfd_windows(self):
        args = self.pfd_args
        got = self.measure("pfd", "pfd.txt", *args)
        self.expect_case_windows(got)
        self.expect(got, "pfd_unsteady_offsets", 0, 0)
        got = self.measure("pfd", "pfd_centred.txt", *args)
        self.expect(got, "pfd_inner_s", 30e-12, 0.1e-12)
        self.expect(got, "pfd_inner_lag_s", 58e-12, 0.1e-12)
        self.expect(got, "pfd_inner_lead_s", 2e-12, 0.1e-12)
        self.expect(got, "pfd_outer_s", 60e-12, 0.1e-12)
        self.expect(got, "pfd_centre_s", 27e-12, 0.1e-12)
        self.refuse("pfd", "pfd_never.txt", *args)
        self.refuse("pfd", "pfd_open.txt", *args)
        self.refuse("pfd", "pfd_centred.txt", *args[:-1])
        self.refuse("pfd", "no_such_file.txt", *args)

    # Each offset's second cycle is read: where the first keeps the previous
    # offset's flags the windows are unchanged, and the four offsets where
    # a flag changes count as unsteady. Read on the first cycles, every edge
    # would move up by one 4 ps step.
    def test_pfd_reads_the_steady_cycle(self):
        args = self.pfd_args
        got = self.measure("pfd", "pfd_lagging.txt", *args)
        self.expect_case_windows(got)
        self.expect(got, "pfd_unsteady_offsets", 4, 0)
        self.refuse("pfd", "pfd_short.txt", *args)

    # Every row of signoff/letdiv.toml that reads a PFD figure of the model
    # bench finds it among the figures that the bench prints.
    def test_printed_holds_the_pfd_rows(self):
        import re
        import tomllib
        root = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
        with open(os.path.join(root, "signoff", "letdiv.toml"), "rb") as handle:
            rows = tomllib.load(handle)["spec"]
        wanted = [row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith("model.pfd_")]
        self.assertGreaterEqual(len(wanted), 2)
        patterns = []
        real_pick = model_bench.pick
        model_bench.pick = lambda folder, name, pattern, rename=None: patterns.append((name, pattern)) or []
        try:
            model_bench.run(["printed", "no_such_folder"])
        finally:
            model_bench.pick = real_pick
        printed = [pattern for name, pattern in patterns if name == "pfd.figures"]
        for figure in wanted:
            self.assertTrue(any(re.fullmatch(pattern, figure) for pattern in printed), figure)
        self.assertFalse(any(re.fullmatch(pattern, "pfd_unknown_figure") for pattern in printed))

    # each offset rises FIRST + j STEP after its two reference edges, and a
    # reset pulse comes between the read of one offset and the next offset
    def test_pfd_source_holds_each_offset(self):
        lines = model_bench.run(["pfd-source", "1.6e-9", "3", "9e-12", "90e-12", "1.2"])
        self.assertEqual(lines[0], ".param t_ref=1.600000e-09 cycles=6")
        start = lines.index("vdiv div_src 0 pwl(0 0")
        end = lines.index("+ )", start)
        rises = [float(line.split()[1]) for line in lines[start + 1:end]]
        self.assertEqual(len(rises), 6)
        for k, rise in enumerate(rises):
            self.assertAlmostEqual(rise, (k + 1.25) * 1.6e-9 + 90e-12 + (k // 2) * 9e-12, delta=1e-15)
        pulses = [[float(x) for x in line.split()[1:]] for line in lines[end + 2:-1]]
        self.assertEqual(len(pulses), 2)
        for j, pulse in enumerate(pulses, 1):
            high, low = pulse[2], pulse[4]
            read = (2 * j - 1 + 1.25 + 0.65) * 1.6e-9
            self.assertGreater(high, read)
            self.assertLess(low + 30e-12, (2 * j + 1.25) * 1.6e-9)
        self.refuse("pfd-source", "1.6e-9", "3", "9e-12", "first", "1.2")

    # With the centre at 27 ps, the tank 20 ps after the falling edge at
    # 1562.5 ps and 86 ps of chain, the divided edge comes at 1668.5 ps, 16.5
    # ps after a centre 13 VCO periods on; 30 ps of chain gives 1612.5 ps,
    # 39.5 ps before one. Dropping the half period, or taking it in whole
    # reference periods, moves both by 62.5 ps.
    def test_pfd_lock_offset_through_the_chain(self):
        base = ["3.125e-9", "40", "4e-12", "-64e-12", "1.2", "320e6", "20e-12"]
        got = self.measure("pfd", "pfd_centred.txt", *(base + ["86e-12", "125e-12"]))
        self.expect(got, "pfd_offset_s", 16.5e-12, 0.1e-12)
        self.expect(got, "pfd_lock_offset_ps", 16.5, 0.1)
        self.expect(got, "pfd_chain_delay_s", 86e-12, 0.01e-12)
        got = self.measure("pfd", "pfd_centred.txt", *(base + ["30e-12", "125e-12"]))
        self.expect(got, "pfd_offset_s", -39.5e-12, 0.1e-12)
        self.refuse("pfd", "pfd_centred.txt", *(base + ["none", "125e-12"]))

    #--------------------------------------------------------------------------
    # vtune_dac: a double step, comparator offset, drift, broken ladders
    #--------------------------------------------------------------------------

    def dac(self, ladder, above, below, drift="dac_drift.txt", steps=("2.35e-3", "-2.35e-3")):
        return self.measure("dac", ladder, drift, above, below, steps[0], steps[1], "1.2", "2.8e-9")

    def test_dac(self):
        got = self.dac("dac_ladder.raw", "dac_above.txt", "dac_below.txt")
        self.expect(got, "dac_step_v", 4.706e-3, 0.01e-3)
        self.expect(got, "dac_min_step_v", 2.353e-3, 0.01e-3)
        self.expect(got, "dac_offset_signed_v", -0.5875e-3, 0.01e-3)
        self.expect(got, "dac_offset_v", 0.5875e-3, 0.01e-3)
        self.expect(got, "dac_drift_v", 0.3e-3, 0.001e-3)
        self.expect(got, "dac_decisions_right", 2, 0)
        got = self.dac("dac_ladder.raw", "dac_above_wrong.txt", "dac_below.txt")
        self.expect(got, "dac_decisions_right", 1, 0)
        got = self.dac("dac_ladder.raw", "dac_above.txt", "dac_below.txt", drift="dac_drift_down.txt")
        self.expect(got, "dac_drift_v", 0.3e-3, 0.001e-3)
        with self.assertRaises(Exception):
            self.dac("dac_ladder.raw", "dac_below.txt", "dac_above.txt", steps=("-2.35e-3", "2.35e-3"))
        for ladder in ("dac_ladder_missing.raw", "dac_ladder_garbled.raw"):
            with self.assertRaises(Exception):
                self.dac(ladder, "dac_above.txt", "dac_below.txt")
        with self.assertRaises(Exception):
            self.dac("dac_ladder.raw", "dac_above.txt", "dac_below.txt", drift="dac_drift_unordered.txt")

    # derived times and coil values of the decks
    def test_deck_times(self):
        got = self.measure("deck-times", "3.2e8", "25", "8e9", "1.0", "105")
        self.expect(got, "period_s", 125e-12, 1e-18)
        self.expect(got, "kicks", 8, 0)
        self.expect(got, "t_kick_s", 1e-9, 1e-18)
        self.expect(got, "t_isf_s", 1e-9 + 26 * 125e-12, 1e-18)
        self.expect(got, "coil_l_h", 0.7e-9, 1e-15)
        self.expect(got, "coil_r_ohm", 3.5186 * 1.2964, 1e-3)
        self.expect(got, "tank_r_ohm", 175.929, 1e-3)
        self.expect(got, "f_sliding_hz", 8.0533333e9, 1e3)
        self.expect(got, "sliding_stop_s", 23.75e-9, 1e-15)
        self.expect(got, "clocked_start_s", 18.75e-9, 1e-15)
        for bad in (("3.2e8", "25", "8e9", "1.0"), ("3.2e8", "25", "8e9", "zero", "27"), ("0", "25", "8e9", "1", "27")):
            with self.assertRaises(model_bench.MeasureError):
                self.measure("deck-times", *bad)

    # 40 ps of aperture delay is 0.32 of a tank cycle back, and the half
    # period and half edge 12.62 cycles, so the held zero sits at 0.06
    def test_clocked_phases(self):
        got = self.measure("clocked-phases", "sampler_delay.figures", "25", "3.2e8", "0.03")
        cycles = 25 * 3.2e8
        zero = (-40e-12 * cycles - (cycles * (0.5 / 3.2e8 + 15e-12)) % 1) % 1
        self.expect(got, "phase_zero", zero, 1e-9)
        self.expect(got, "phase_a", zero + 0.03, 1e-9)
        self.expect(got, "phase_b", zero - 0.03, 1e-9)
        self.assertAlmostEqual(zero, 0.06, places=6)
        with self.assertRaises(model_bench.MeasureError):
            self.measure("clocked-phases", "sampler_nodelay.figures", "25", "3.2e8", "0.03")
        with self.assertRaises(model_bench.MeasureError):
            self.measure("clocked-phases", "sampler_missing.figures", "25", "3.2e8", "0.03")

    # cold minus hot, with its sign
    def test_vco_drift(self):
        got = self.measure("vco-drift", "tone_hot.txt", "tone_cold.txt", "0.1e-9:1.9e-9")
        self.expect(got, "vco_drift_hz_hot_to_cold", 20e6, 1e6)
        got = self.measure("vco-drift", "tone_cold.txt", "tone_hot.txt", "0.1e-9:1.9e-9")
        self.expect(got, "vco_drift_hz_hot_to_cold", -20e6, 1e6)
        with self.assertRaises(model_bench.MeasureError):
            self.measure("vco-drift", "tone_hot.txt", "tone_missing.txt", "0.1e-9:1.9e-9")

    # the tank still until 25 ns after the wake counts as 0 Hz; every window is
    # read against the last, the row is the 100 to 120 ns window and the peak
    # the largest from the release on, whichever window holds it
    def test_wake(self):
        got = self.measure("wake", "wake_early_peak.txt")
        self.expect(got, "vco_settled_hz", 8e9, 0.05e6)
        for k in (0, 1):
            self.expect(got, "vco_wake_error_hz_w%d" % k, -8e9, 0.1e6)
        for k, error in ((2, 60e6), (3, -40e6), (4, 1.5e6), (5, -10e6), (6, 3e6), (7, 0.0)):
            self.expect(got, "vco_wake_error_hz_w%d" % k, error, 0.05e6)
        self.expect(got, "vco_wake_time_s_w0", 6e-9, 1e-15)
        self.expect(got, "vco_wake_time_s_w4", 110e-9, 1e-15)
        self.expect(got, "vco_wake_time_s_w7", 1020e-9, 1e-15)
        self.expect(got, "vco_wake_peak_error_mhz", 40, 0.05)
        self.expect(got, "vco_wake_error_mhz", 1.5, 0.05)
        self.expect(got, "vco_wake_end_change_mhz", 0, 0.05)
        got = self.measure("wake", "wake_late_peak.txt")
        self.expect(got, "vco_settled_hz", 8.008e9, 0.05e6)
        for k, error in ((2, -18e6), (3, -3e6), (4, -1.5e6), (5, 4e6), (6, -40e6), (7, 0.0)):
            self.expect(got, "vco_wake_error_hz_w%d" % k, error, 0.05e6)
        self.expect(got, "vco_wake_peak_error_mhz", 40, 0.05)
        self.expect(got, "vco_wake_error_mhz", 1.5, 0.05)
        self.expect(got, "vco_wake_end_change_mhz", 2, 0.05)
        for bad in (("wake_stalled.txt",), ("wake_short.txt",), ("wake_missing.txt",), ("flat.txt",),
                    ("wake_early_peak.txt", "wake_late_peak.txt"), ()):
            self.refuse("wake", *bad)

    def test_vco_runs_wake(self):
        lines = model_bench.run(["vco-runs", "wake", "8", "0.586", "vco_wake.txt"])
        for line in ("alterparam band_bit3=1", "alterparam level6=0.586", "alterparam rf_rest=0",
                     "alterparam t_wake=5e-09", "alterparam t_kick_start=6e-09", "save coil_p coil_n",
                     "option trtol=100", "tran 4p 1.045002e-06 0 4p",
                     "wrdata vco_wake.txt v(coil_p,coil_n)"):
            self.assertIn(line, lines)
        with self.assertRaises(model_bench.MeasureError):
            model_bench.run(["vco-runs", "wake", "8", "0.586"])

    # a singular matrix passes only in an operating point that stepping completed
    def test_run_log(self):
        for good in ("log_clean.log", "log_gmin_done.log", "log_source_done.log"):
            self.assertEqual(model_bench.run(["run-log", self.path(good)]), ["run_log_clear = 1"])
        for bad in ("log_fallback.log", "log_in_transient.log", "log_unfinished.log", "log_step.log",
                    "log_error.log", "log_missing.log"):
            with self.assertRaises(model_bench.MeasureError):
                model_bench.run(["run-log", self.path(bad)])
        with self.assertRaises(model_bench.MeasureError):
            model_bench.run(["run-log"])


if __name__ == "__main__":
    unittest.main()
