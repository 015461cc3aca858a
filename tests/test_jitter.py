import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import jitter  # noqa: E402


# IDEAL LC TANK
# v = A sin(psi) on a capacitor C; a charge q moves v by q / C and leaves the current alone,
# so the new phase is atan2(v, v') and the sensitivity is cos(x) / (C A) for small q.

CAPACITANCE = 40e-15
AMPLITUDE = 0.1
FREQUENCY = 4e9


def tank_record(kicks):
    """Zero crossings of an ideal LC tank kicked by [(time, charge)], with their directions."""
    omega = 2 * math.pi * FREQUENCY
    amplitude = AMPLITUDE
    offset = 0.0  # psi = omega t + offset
    times = []
    rising = []
    start = 0.0
    stops = [time for time, _ in kicks] + [kicks[-1][0] + 8 / FREQUENCY]
    for stop, kick in zip(stops, kicks + [None]):
        first = math.ceil((omega * start + offset) / math.pi)
        last = math.floor((omega * stop + offset) / math.pi)
        for m in range(first, last + 1):
            times.append((m * math.pi - offset) / omega)
            rising.append(m % 2 == 0)
        if kick is None:
            break
        time, charge = kick
        psi = omega * time + offset
        value = amplitude * math.sin(psi) + charge / CAPACITANCE
        slope = amplitude * math.cos(psi)
        amplitude = math.hypot(value, slope)
        offset += math.atan2(value, slope) - math.atan2(math.sin(psi), math.cos(psi))
        start = stop
    return np.array(times), np.array(rising)


def tank_kicks(count, charge):
    period = 1 / FREQUENCY
    kicks = []
    for j in range(count):
        time = (4 + 5 * j + (0.618034 * j) % 1.0) * period
        kicks.append((time, charge if j % 2 == 0 else -charge))
    return kicks


class ImpulseSensitivity(unittest.TestCase):
    def test_lc_tank_gives_cosine(self):
        kicks = tank_kicks(24, 1e-18)
        times, rising = tank_record(kicks)
        phases, shifts, half, residual = jitter.kick_response(times, rising, [k[0] for k in kicks], 0.0, 1e-13)
        self.assertAlmostEqual(half, 0.5 / FREQUENCY, delta=1e-16)
        expected_phase = np.mod(2 * math.pi * FREQUENCY * np.array([k[0] for k in kicks]), 2 * math.pi)
        error = np.angle(np.exp(1j * (phases - expected_phase)))
        self.assertLess(np.max(np.abs(error)), 1e-3)
        charges = np.array([k[1] for k in kicks])
        coefficients = jitter.fit_isf(phases, shifts / charges, 3)
        scale = 1 / (CAPACITANCE * AMPLITUDE)
        self.assertAlmostEqual(coefficients[1] / scale, 1.0, delta=0.01)   # cos term
        self.assertLess(abs(coefficients[0]) / scale, 0.01)
        self.assertLess(abs(coefficients[2]) / scale, 0.01)               # no sin term
        self.assertAlmostEqual(jitter.isf_rms(coefficients) / scale, math.sqrt(0.5), delta=0.01)

    def test_kick_at_rising_crossing_advances(self):
        # a positive charge at the rising crossing moves every later crossing earlier
        kick = 10.0 / FREQUENCY + 1e-16
        times, rising = tank_record([(kick, 4e-17)])
        phases, shifts, _, _ = jitter.kick_response(times, rising, [kick], 0.0, 1e-13)
        self.assertLess(abs(math.remainder(phases[0], 2 * math.pi)), 1e-4)
        self.assertAlmostEqual(shifts[0], math.atan(4e-17 / CAPACITANCE / AMPLITUDE), delta=1e-9)
        self.assertGreater(shifts[0], 0)

    def test_kick_at_falling_crossing_retards(self):
        kick = 10.5 / FREQUENCY + 1e-16
        times, rising = tank_record([(kick, 4e-17)])
        phases, shifts, _, _ = jitter.kick_response(times, rising, [kick], 0.0, 1e-13)
        self.assertAlmostEqual(phases[0], math.pi, delta=1e-4)
        self.assertLess(shifts[0], 0)

    def test_repeated_direction_fails(self):
        times, rising = tank_record(tank_kicks(4, 1e-18))
        rising[5] = rising[4]
        with self.assertRaises(jitter.JitterError):
            jitter.kick_response(times, rising, [k[0] for k in tank_kicks(4, 1e-18)], 0.0, 1e-13)

    def test_unsettled_segment_fails(self):
        kicks = tank_kicks(4, 1e-18)
        times, rising = tank_record(kicks)
        with self.assertRaises(jitter.JitterError):
            jitter.kick_response(times, rising, [k[0] for k in kicks], 6 / FREQUENCY, 1e-13)

    def test_too_few_samples_fail(self):
        with self.assertRaises(jitter.JitterError):
            jitter.fit_isf([0.1, 1.0, 2.0, 3.0], [1, 2, 3, 4], 3)

    def test_bunched_phases_fail(self):
        with self.assertRaises(jitter.JitterError):
            jitter.fit_isf(np.full(12, 0.5), np.arange(12.0), 2)


class Integration(unittest.TestCase):
    def test_flat_spectrum(self):
        # -100 dBc/Hz is S_phi = 2e-10 rad^2/Hz; over 10 kHz to 100 MHz at 4 GHz that is 5.627 ps
        offsets = jitter.offset_grid()
        spectrum = np.full(offsets.shape, 2e-10)
        self.assertAlmostEqual(jitter.dbc(spectrum)[0], -100.0, places=9)
        expected = math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * 4e9)
        self.assertAlmostEqual(jitter.rms_jitter(offsets, spectrum, 4e9) / expected, 1.0, places=9)
        self.assertAlmostEqual(expected * 1e12, 5.6270, places=3)

    def test_white_frequency_noise(self):
        # S_phi = K / f^2 integrates to K (1/f1 - 1/f2)
        offsets = jitter.offset_grid()
        spectrum = 1e2 / offsets ** 2
        expected = math.sqrt(1e2 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 4e9)
        self.assertAlmostEqual(jitter.rms_jitter(offsets, spectrum, 4e9) / expected, 1.0, places=9)

    def test_white_rate_to_phase_noise(self):
        # a phase rate of (2 pi 1 MHz)^2 x 2e-8 (rad/s)^2/Hz is -80 dBc/Hz at 1 MHz
        rate = (2 * math.pi * 1e6) ** 2 * 2e-8
        spectrum = jitter.phase_spectrum(np.array([1e6, 1e7]), rate, None, None)
        self.assertAlmostEqual(jitter.dbc(spectrum)[0], -80.0, places=9)
        self.assertAlmostEqual(jitter.dbc(spectrum)[1], -100.0, places=9)

    def test_spectrum_short_of_the_band_fails(self):
        offsets = jitter.offset_grid(1e5, 1e8)
        with self.assertRaises(jitter.JitterError):
            jitter.rms_jitter(offsets, np.full(offsets.shape, 1e-10), 4e9)

    def test_negative_spectrum_fails(self):
        offsets = jitter.offset_grid()
        spectrum = np.full(offsets.shape, 1e-10)
        spectrum[3] = -1e-12
        with self.assertRaises(jitter.JitterError):
            jitter.rms_jitter(offsets, spectrum, 4e9)


class Shaping(unittest.TestCase):
    def test_full_reset_every_period(self):
        # an error reset every period of 16 cycles keeps the mean square of a random walk
        # sampled once a cycle: (N - 1)(2N - 1) / (6 N^2) of (2 pi f T_ref)^2 at low offsets
        ratio = 16
        low = np.array([1e4, 1e5])
        oscillator, reference = jitter.injection_shaping(low, 1.0, 4e9, ratio, 0)
        expected = (ratio - 1) * (2 * ratio - 1) / (6 * ratio ** 2) * (2 * math.pi * low / 250e6) ** 2
        np.testing.assert_allclose(oscillator, expected, rtol=1e-6)
        np.testing.assert_allclose(reference, 1.0, rtol=1e-6)

    def test_full_reset_with_one_skipped(self):
        # pulses at periods 0, 1, 2 of 4; the error after the skip runs two periods
        ratio = 16
        squares = (2 * sum(m * m for m in range(1, ratio)) + sum(m * m for m in range(ratio + 1, 2 * ratio))
                   + sum(m * m for m in range(1, ratio + 1)))
        low = np.array([1e4])
        oscillator, reference = jitter.injection_shaping(low, 1.0, 4e9, ratio, 4)
        expected = squares / (4 * ratio ** 3) * (2 * math.pi * low / 250e6) ** 2
        np.testing.assert_allclose(oscillator, expected, rtol=1e-6)
        # the reference sample is held for one, one and two periods: (1 + 1 + 4) / 4
        np.testing.assert_allclose(reference, 1.5, rtol=1e-6)

    def test_weak_pulses_leave_more_noise(self):
        offsets = np.array([1e5, 1e6, 1e7])
        strong, _ = jitter.injection_shaping(offsets, 0.9, 4e9)
        weak, _ = jitter.injection_shaping(offsets, 0.2, 4e9)
        self.assertTrue(np.all(weak > strong))
        self.assertTrue(np.all(strong < 1))

    def test_far_offsets_pass_the_oscillator(self):
        # above the realignment corner the free-running noise is left alone on average
        offsets = np.array([4e9 / 16 * 0.5])
        oscillator, _ = jitter.injection_shaping(offsets, 0.1, 4e9)
        self.assertAlmostEqual(float(oscillator[0]), 1.0, delta=0.25)

    def test_beta_out_of_range_fails(self):
        for beta in (0.0, 2.0, -0.5):
            with self.assertRaises(jitter.JitterError):
                jitter.injection_shaping(np.array([1e6]), beta, 4e9)

    def test_realignment_factor(self):
        before = np.array([-20e-12, -9e-12, -8e-12, -2e-12])
        for beta in (0.6, 1.3):
            after = 5e-12 + (1 - beta) * (before - 5e-12)
            self.assertAlmostEqual(jitter.realignment_factor(before, after), beta, places=9)
            self.assertAlmostEqual(jitter.realignment_factor(before[::-1], after[::-1]), beta, places=9)

    def test_realignment_without_spread_fails(self):
        with self.assertRaises(jitter.JitterError):
            jitter.realignment_factor([1e-12, 1e-12, 1e-12], [0, 0, 0])
        with self.assertRaises(jitter.JitterError):
            jitter.realignment_factor([1e-12, 2e-12], [0, 0])

    def test_edge_timing(self):
        # 1e-23 A^2/Hz over 5 ps into 100 uA: 2.5e-28 s^2 an edge, spread over f_edge / 2
        offsets = np.array([1e6])
        timing = jitter.edge_timing(1e-23, None, None, 100e-6, 5e-12, 4e9, offsets)
        self.assertAlmostEqual(timing[0] / (2 * 1e-23 * 5e-12 / 2 / 1e-8 / 4e9), 1.0, places=9)


class Supply(unittest.TestCase):
    PUSHING = 9.2e9  # Hz/V: 0.23% per mV at 4 GHz

    def test_white_frequency_noise_without_realignment(self):
        # with almost no realignment S_phi = (K S_v) ** 2 / f ** 2 integrates to
        # K S_v sqrt(1 / f1 - 1 / f2), over 2 pi f0
        offsets = jitter.offset_grid()
        density = 1e-6
        found = jitter.supply_jitter(offsets, 4e9, 1e-6, self.PUSHING, density)
        expected = self.PUSHING * density * math.sqrt(1 / 1e4 - 1 / 1e8) / (2 * math.pi * 4e9)
        self.assertAlmostEqual(found / expected, 1.0, delta=0.01)

    def test_jitter_follows_the_density_and_pushing(self):
        offsets = jitter.offset_grid()
        base = jitter.supply_jitter(offsets, 4e9, 1.1, self.PUSHING, 10e-9)
        self.assertAlmostEqual(jitter.supply_jitter(offsets, 4e9, 1.1, self.PUSHING, 20e-9) / base, 2.0, places=9)
        self.assertAlmostEqual(jitter.supply_jitter(offsets, 4e9, 1.1, 2 * self.PUSHING, 10e-9) / base, 2.0,
                               places=9)
        self.assertAlmostEqual(jitter.supply_jitter(offsets, 4e9, 1.1, -self.PUSHING, 10e-9) / base, 1.0, places=9)

    def test_realignment_removes_most_of_it(self):
        offsets = jitter.offset_grid()
        free = jitter.supply_jitter(offsets, 4e9, 1e-6, self.PUSHING, 10e-9)
        locked = jitter.supply_jitter(offsets, 4e9, 1.0, self.PUSHING, 10e-9)
        self.assertLess(locked, 0.1 * free)

    def test_garbled_inputs_fail(self):
        offsets = jitter.offset_grid()
        for pushing, density in ((float("nan"), 1e-8), ("x", 1e-8), (self.PUSHING, 0.0), (self.PUSHING, -1e-8)):
            with self.assertRaises(jitter.JitterError):
                jitter.supply_jitter(offsets, 4e9, 1.0, pushing, density)

    def test_pushing_slope(self):
        # 40 MHz over 10 mV, and the sign follows the order
        self.assertAlmostEqual(jitter.pushing_slope(3.98e9, 4.02e9, 5e-3), 4e9, places=0)
        self.assertAlmostEqual(jitter.pushing_slope(4.02e9, 3.98e9, 5e-3), -4e9, places=0)
        for low, high, step in ((None, 4e9, 5e-3), (4e9, float("inf"), 5e-3), (4e9, 4.1e9, 0.0)):
            with self.assertRaises(jitter.JitterError):
                jitter.pushing_slope(low, high, step)


class FrozenNoise(unittest.TestCase):
    NODES = ["a", "b"]

    def tables(self, vectors):
        """Single and pair powers of one source with real transfer vectors, one per phase."""
        singles = [{n: np.array([[v[i] ** 2]]) for i, n in enumerate(self.NODES)} for v in vectors]
        pairs = [{("a", "b"): np.array([[(v[0] + v[1]) ** 2]])} for v in vectors]
        return [jitter.cross_spectra(s, p, self.NODES)[0, 0] for s, p in zip(singles, pairs)]

    def test_cross_spectrum_recovers_sign(self):
        matrix = self.tables([np.array([2.0, -3.0])])[0]
        np.testing.assert_allclose(matrix, [[4.0, -6.0], [-6.0, 9.0]])
        self.assertAlmostEqual(jitter.weighted_power(matrix, [1.0, 1.0]), 1.0)
        self.assertAlmostEqual(jitter.weighted_power(matrix, [1.0, -1.0]), 25.0)

    def test_coherent_rate_follows_modulation(self):
        phases = np.linspace(0, 2 * math.pi, 8, endpoint=False)
        modulation = 1 + 0.5 * np.cos(phases)
        weights = np.stack([np.cos(phases), np.cos(phases)], axis=1)
        vectors = [m * np.array([1.0, 1.0]) for m in modulation]
        # mean of 2 cos(x) (1 + 0.5 cos x) = 0.5
        self.assertAlmostEqual(jitter.coherent_rate(np.array(self.tables(vectors)), weights), 0.5, places=9)
        # a transfer into a and out of b cancels
        vectors = [m * np.array([1.0, -1.0]) for m in modulation]
        self.assertAlmostEqual(jitter.coherent_rate(np.array(self.tables(vectors)), weights), 0.0, places=9)

    def test_pairs_only_where_a_source_is_shared(self):
        zero = (np.zeros(2), np.zeros(2))
        singles = [{"a": {"m1": (np.array([1.0, 1.0]), np.zeros(2)), "m2": zero},
                    "b": {"m1": zero, "m2": (np.array([4.0, 4.0]), np.zeros(2))},
                    "c": {"m1": (np.array([0.5, 0.5]), np.zeros(2)), "m2": (np.array([1e-9, 1e-9]), np.zeros(2))}}]
        pairs = [("a", "b"), ("a", "c"), ("b", "c")]
        self.assertEqual(jitter.shared_pairs(singles, pairs), [("a", "c")])
        table = jitter.uncorrelated(singles[0]["a"], singles[0]["b"])
        np.testing.assert_allclose(table["m2"][0], [4.0, 4.0])
        np.testing.assert_allclose(table["m1"][0], [1.0, 1.0])

    def test_missing_pair_fails(self):
        singles = {"a": np.ones((1, 1)), "b": np.ones((1, 1))}
        with self.assertRaises(jitter.JitterError):
            jitter.cross_spectra(singles, {}, self.NODES)


RAW = """Title: t
Date: d
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.x1.n1\tvoltage-density
\t2\tonoise_n.x1.n1_1overf\tvoltage-density
\t3\tonoise_n.x1.n1_id\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e6
\t3.0e-12
\t1.0e-12
\t2.0e-12
\t3.0e-12
 1\t1.0e7
\t2.0e-12
\t1.0e-13
\t1.9e-12
\t2.0e-12
"""


class RawFiles(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_sources_and_flicker(self):
        vectors = jitter.read_raw(self.write(RAW))
        sources = jitter.source_noise(vectors)
        self.assertEqual(list(sources), ["n.x1.n1"])
        total, flicker = sources["n.x1.n1"]
        np.testing.assert_allclose(total, [9e-24, 4e-24])
        np.testing.assert_allclose(flicker, [1e-24, 1e-26])

    def test_truncated_file_fails(self):
        with self.assertRaises(jitter.JitterError):
            jitter.read_raw(self.write(RAW[:-12]))

    def test_garbled_value_fails(self):
        with self.assertRaises(jitter.JitterError):
            jitter.read_raw(self.write(RAW.replace("2.0e-12\n\t1.0e-13", "2.0e-12\n\tnoise")))

    def test_missing_file_fails(self):
        with self.assertRaises(jitter.JitterError):
            jitter.read_raw("/nonexistent/noise.raw")

    def test_run_without_sources_fails(self):
        with self.assertRaises(jitter.JitterError):
            jitter.source_noise({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


class Netlists(unittest.TestCase):
    TEXT = """.subckt cell p n vdd vss
N1 p n mid vss nmos_lvt l=21n nfin=2 $ a reason
C1 mid vss {1f *cap_scale}
x2 mid p vdd vss other
.ends
.subckt other a b vdd vss
R1 a b 1k
.ends
.subckt top p n vdd vss
xc1 p n vdd vss cell
xc2 n p vdd vss cell
xo p q vdd vss other
.ends
"""

    def test_inner_nets_become_ports(self):
        text, ports, inner = jitter.probed(self.TEXT, "cell")
        self.assertEqual(ports, ["p", "n", "vdd", "vss"])
        self.assertEqual(inner, ["mid"])
        self.assertIn(".subckt cell_probed p n vdd vss mid", text)

    def test_port_nets(self):
        self.assertEqual(jitter.port_nets(self.TEXT, "top", "cell", "p"), ["p", "n"])
        with self.assertRaises(jitter.JitterError):
            jitter.port_nets(self.TEXT, "top", "cell", "rail")

    def test_instance_names(self):
        self.assertEqual(jitter.instance_names(self.TEXT, "top", "cell"), ["xc1", "xc2"])
        self.assertEqual(jitter.instance_names(self.TEXT, "top", "other"), ["xo"])
        with self.assertRaises(jitter.JitterError):
            jitter.instance_names(self.TEXT, "cell", "cell")

    def test_unknown_subcircuit_fails(self):
        with self.assertRaises(jitter.JitterError):
            jitter.probed(self.TEXT, "nocell")


class Stepping(unittest.TestCase):
    RECOVERED = ("Note: Starting dynamic gmin stepping\n"
                 "Warning: singular matrix:  check nodes osc_vreg and vdd#branch\n"
                 "Note: Dynamic gmin stepping completed\n"
                 " Reference value :  0.00000e+00Note: Starting dynamic gmin stepping\n"
                 "Warning: Dynamic gmin stepping failed\n"
                 "Note: Starting true gmin stepping\n"
                 "Warning: True gmin stepping failed\n"
                 "Note: Starting source stepping\n"
                 "Note: Source stepping completed\n")

    def test_recovered_stepping_is_kept(self):
        self.assertTrue(jitter.stepping_recovered(self.RECOVERED))
        log = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n" \
              "Note: Transient op finished successfully\n"
        self.assertTrue(jitter.stepping_recovered(log))

    def test_failed_operating_point_is_not(self):
        failed = self.RECOVERED + ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                                   "Note: Starting source stepping\nWarning: source stepping failed\n"
                                   "Note: Transient op started\nError: Transient op failed, timestep too small\n")
        self.assertFalse(jitter.stepping_recovered(failed))
        unfinished = self.RECOVERED + "Note: Starting dynamic gmin stepping\nWarning: singular matrix: check nodes a\n"
        self.assertFalse(jitter.stepping_recovered(unfinished))
        stalled = self.RECOVERED + "doAnalyses: TRAN: Timestep too small; time = 1e-11\n"
        self.assertFalse(jitter.stepping_recovered(stalled))
        self.assertFalse(jitter.stepping_recovered(""))
        self.assertFalse(jitter.stepping_recovered("Note: Dynamic gmin stepping completed\n"))


class Decks(unittest.TestCase):
    def bench(self, folder):
        bench = object.__new__(jitter.Bench)
        bench.settings = {"vdd": 0.7}
        bench.folder = Path(folder)
        bench.cpu = 0.0
        return bench

    def test_codes_hold_enable_high(self):
        bench = self.bench(".")
        lines = bench.codes([(0.0, 1, 2), (1e-9, 3, 4)])
        self.assertIn("ven enable_source vss dc {vdd}", lines)
        self.assertFalse(any("pulse(" in line for line in lines))
        self.assertIn("vband1 band1_source vss pwl(0 0 1.000000e-09 0 1.025000e-09 0.7)", lines)
        self.assertIn("vfine1 fine1_source vss pwl(0 0.7 1.000000e-09 0.7 1.025000e-09 0)", lines)
        lines = bench.codes([(0.0, 1, 2)], transient=False)
        self.assertIn("ven enable_source vss dc {vdd}", lines)
        self.assertIn("vband0 band0_source vss dc 0.7", lines)

    def test_transient_starts_from_operating_point(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = self.bench(folder)
            decks = []

            def fake_run(deck, stop=None):
                decks.append(Path(deck).read_text())
                (Path(folder) / "probe.data").write_text("0 0.3\n1e-9 0.2\n")
                return "", 2.5

            real_run = jitter.spice.run
            jitter.spice.run = fake_run
            try:
                time, waves = bench.transient("probe", ["probe deck"], 1e-9, 4e-12, ["v(a_p)"])
            finally:
                jitter.spice.run = real_run
        text = decks[0]
        self.assertNotIn("uic", text)
        self.assertIn(".ic v(a_p)=0.3 v(a_n)=0.2 v(buf_z)=0", text)
        self.assertIn("gminsteps=0", text)
        self.assertIn(".tran 4.0000e-12 1.000000e-09 0 4.0000e-12\n", text)
        breakpoints = next(line for line in text.splitlines() if line.startswith("vbreak "))
        points = breakpoints[breakpoints.index("(") + 1:-1].split()
        self.assertEqual(len(points), 2 * (jitter.BREAKPOINTS + 1))
        self.assertEqual(set(points[1::2]), {"0"})
        self.assertEqual(bench.cpu, 2.5)
        self.assertEqual(list(waves["v(a_p)"]), [0.3, 0.2])


if __name__ == "__main__":
    unittest.main()
