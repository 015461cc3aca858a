import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import measure  # noqa: E402


def sine(frequency, phase_deg, cycles, points_per_cycle=200, offset=0.0, amplitude=1.0):
    time = np.arange(cycles * points_per_cycle + 1) / (frequency * points_per_cycle)
    value = offset + amplitude * np.sin(2 * math.pi * frequency * time + math.radians(phase_deg))
    return time, value


class WrdataTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        path = os.path.join(self.folder.name, "wave.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_paired_columns(self):
        path = self.write(
            " 0.0e+00  1.0e+00  0.0e+00  5.0e+00\n"
            " 1.0e-12  2.0e+00  1.0e-12  6.0e+00\n"
            " 2.0e-12  3.0e+00  2.0e-12  7.0e+00\n"
        )
        time, (first, second) = measure.read_wrdata(path, 2)
        np.testing.assert_array_equal(time, [0.0, 1e-12, 2e-12])
        np.testing.assert_array_equal(first, [1.0, 2.0, 3.0])
        np.testing.assert_array_equal(second, [5.0, 6.0, 7.0])

    def test_shared_time_with_names(self):
        path = self.write(
            " time  v(a)  v(b)  i(vdd)\n"
            " 0.0e+00  1.0e+00  4.0e+00 -1.0e-03\n"
            " 1.0e-12  2.0e+00  5.0e+00 -2.0e-03\n"
        )
        time, vectors = measure.read_wrdata(path, 3)
        np.testing.assert_array_equal(time, [0.0, 1e-12])
        np.testing.assert_array_equal(vectors[1], [4.0, 5.0])
        np.testing.assert_array_equal(vectors[2], [-1e-3, -2e-3])

    def test_paired_with_names(self):
        path = self.write(" time v(a) time v(b)\n 0 1 0 3\n 1 2 1 4\n")
        time, (first, second) = measure.read_wrdata(path, 2)
        np.testing.assert_array_equal(second, [3.0, 4.0])

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            measure.read_wrdata(os.path.join(self.folder.name, "absent.txt"), 1)

    def test_empty_file(self):
        with self.assertRaises(ValueError):
            measure.read_wrdata(self.write(""), 1)

    def test_header_only(self):
        with self.assertRaises(ValueError):
            measure.read_wrdata(self.write(" time v(a)\n"), 1)

    def test_truncated_last_line(self):
        path = self.write(" 0 1 0 5\n 1 2 1 6\n 2 3 2\n")
        with self.assertRaises(ValueError):
            measure.read_wrdata(path, 2)

    def test_garbled_line(self):
        path = self.write(" 0 1\n 1 2\n 2 3.0e+0x\n 3 4\n")
        with self.assertRaises(ValueError):
            measure.read_wrdata(path, 1)

    def test_nan(self):
        path = self.write(" 0 1\n 1 nan\n 2 3\n")
        with self.assertRaises(ValueError):
            measure.read_wrdata(path, 1)

    def test_time_not_monotonic(self):
        path = self.write(" 0 1\n 2 2\n 1 3\n")
        with self.assertRaises(ValueError):
            measure.read_wrdata(path, 1)

    def test_paired_time_columns_differ(self):
        path = self.write(" 0 1 0 5\n 1 2 1.5 6\n")
        with self.assertRaises(ValueError):
            measure.read_wrdata(path, 2)

    def test_column_count_fits_no_layout(self):
        path = self.write(" 0 1 2\n 1 2 3\n")
        with self.assertRaises(ValueError):
            measure.read_wrdata(path, 3)


class CrossingsTest(unittest.TestCase):
    def test_rising_and_falling_of_known_sine(self):
        frequency = 4e9
        time, value = sine(frequency, 30.0, 10, offset=0.35, amplitude=0.15)
        period = 1 / frequency
        rising = measure.crossings(time, value, 0.35, 1)
        falling = measure.crossings(time, value, 0.35, -1)
        # sin(2 pi f t + 30 deg) rises through zero at 330 deg, falls at 150 deg
        np.testing.assert_allclose(rising, (np.arange(10) + 330 / 360) * period, atol=1e-4 * period)
        np.testing.assert_allclose(falling, (np.arange(10) + 150 / 360) * period, atol=1e-4 * period)

    def test_level_away_from_zero(self):
        time, value = sine(1e9, 0.0, 3)
        rising = measure.crossings(time, value, 0.5, 1)
        np.testing.assert_allclose(rising, (np.arange(3) + 30 / 360) * 1e-9, atol=1e-13)

    def test_exact_sample_on_level(self):
        rising = measure.crossings([0, 1, 2, 3], [-1, 0, 1, -1], 0.0, 1)
        np.testing.assert_allclose(rising, [1.0])
        falling = measure.crossings([0, 1, 2, 3], [-1, 0, 1, -1], 0.0, -1)
        np.testing.assert_allclose(falling, [2.5])

    def test_bad_direction(self):
        with self.assertRaises(ValueError):
            measure.crossings([0, 1], [0, 1], 0.5, 0)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.crossings([], [], 0.0, 1)
        with self.assertRaises(ValueError):
            measure.crossings(None, [0, 1], 0.0, 1)
        with self.assertRaises(ValueError):
            measure.crossings([0, 1, 2], [0, math.nan, 1], 0.0, 1)
        with self.assertRaises(ValueError):
            measure.crossings([0, 2, 1], [0, 1, 0], 0.5, 1)
        with self.assertRaises(ValueError):
            measure.crossings([0, 1, 2], [0, 1], 0.5, 1)
        with self.assertRaises(ValueError):
            measure.crossings([0, 1], [0, 1], math.inf, 1)
        with self.assertRaises(ValueError):
            measure.crossings(["0", "x"], [0, 1], 0.5, 1)


class FrequencyTest(unittest.TestCase):
    def test_known_frequency(self):
        time, value = sine(4.0e9, 45.0, 40, points_per_cycle=50, offset=0.35, amplitude=0.15)
        found = measure.frequency(time, value, 0.35, 1e-9, 9e-9)
        self.assertAlmostEqual(found / 4.0e9, 1.0, delta=1e-6)

    def test_low_and_high_ends(self):
        for expected in (3.0e9, 4.5e9):
            time, value = sine(expected, 10.0, 30, points_per_cycle=50)
            found = measure.frequency(time, value, 0.0, 0.0, time[-1])
            self.assertAlmostEqual(found / expected, 1.0, delta=1e-6)

    def test_too_few_crossings(self):
        time, value = sine(1e9, 0.0, 10)
        with self.assertRaises(ValueError):
            measure.frequency(time, value, 0.0, 0.1e-9, 2.05e-9)
        with self.assertRaises(ValueError):
            measure.frequency(time, np.zeros_like(time), 0.0, 0.0, time[-1])

    def test_window_outside_record(self):
        time, value = sine(1e9, 0.0, 10)
        with self.assertRaises(ValueError):
            measure.frequency(time, value, 0.0, 1e-9, 20e-9)
        with self.assertRaises(ValueError):
            measure.frequency(time, value, 0.0, 5e-9, 2e-9)


class CyclePhaseTest(unittest.TestCase):
    def setUp(self):
        self.reference = np.arange(6) * 4e-9 + 1e-9

    def output(self, delay, count=100):
        return self.reference[0] + delay + np.arange(count) * 250e-12

    def test_known_phase(self):
        phase = measure.cycle_phase(self.reference, self.output(62.5e-12), 16)
        np.testing.assert_allclose(phase, np.full(6, 90.0), atol=1e-6)

    def test_later_output_has_larger_phase(self):
        phase = measure.cycle_phase(self.reference, self.output(250e-12 * 300 / 360), 16)
        np.testing.assert_allclose(phase, np.full(6, 300.0), atol=1e-6)

    def test_output_edge_on_reference_edge_is_folded(self):
        edges = self.output(0.0)
        phase = measure.cycle_phase(self.reference, edges, 16)
        self.assertTrue(np.all((phase >= 0) & (phase < 360)))
        np.testing.assert_allclose(measure.wrap(phase), np.zeros(6), atol=1e-6)

    def test_multiple_scales_phase(self):
        edges = self.reference[0] + 50e-12 + np.arange(50) * 500e-12
        phase = measure.cycle_phase(self.reference, edges, 8)
        np.testing.assert_allclose(phase, np.full(6, 36.0), atol=1e-6)

    def test_phase_step(self):
        edges = np.concatenate([
            self.reference[0] + 62.5e-12 + np.arange(48) * 250e-12,
            self.reference[3] + 125e-12 + np.arange(40) * 250e-12,
        ])
        phase = measure.cycle_phase(self.reference, edges, 16)
        np.testing.assert_allclose(phase, [90, 90, 90, 180, 180, 180], atol=1e-6)

    def test_trailing_reference_edges_dropped(self):
        phase = measure.cycle_phase(self.reference, self.output(62.5e-12, count=50), 16)
        self.assertEqual(phase.size, 4)

    def test_missing_output_edge_raises(self):
        edges = self.output(62.5e-12)
        edges = edges[(edges < 8.9e-9) | (edges > 13.1e-9)]
        with self.assertRaises(ValueError):
            measure.cycle_phase(self.reference, edges, 16)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.cycle_phase(self.reference[:1], self.output(0.0), 16)
        with self.assertRaises(ValueError):
            measure.cycle_phase(self.reference, [], 16)
        with self.assertRaises(ValueError):
            measure.cycle_phase(self.reference[::-1], self.output(0.0), 16)
        with self.assertRaises(ValueError):
            measure.cycle_phase(self.reference, self.output(0.0), 0)
        with self.assertRaises(ValueError):
            measure.cycle_phase(self.reference, [0.0], 16)


class WrapAndSettledTest(unittest.TestCase):
    def test_wrap(self):
        self.assertAlmostEqual(measure.wrap(190.0), -170.0)
        self.assertAlmostEqual(measure.wrap(-190.0), 170.0)
        self.assertAlmostEqual(measure.wrap(360.0), 0.0)
        self.assertAlmostEqual(measure.wrap(-90.0), -90.0)
        np.testing.assert_allclose(measure.wrap(np.array([270.0, 45.0, -450.0])), [-90.0, 45.0, -90.0])

    def test_wrap_bad_input(self):
        with self.assertRaises(ValueError):
            measure.wrap(math.nan)
        with self.assertRaises(ValueError):
            measure.wrap([])

    def test_settled_across_zero(self):
        self.assertAlmostEqual(measure.wrap(measure.settled([200.0, 350.0, 10.0], 2)), 0.0, places=9)

    def test_settled_uses_the_last_phases(self):
        self.assertAlmostEqual(measure.settled([10.0, 100.0, 110.0, 120.0], 2), 115.0, places=9)
        self.assertAlmostEqual(measure.settled([100.0, 110.0, 120.0, 10.0], 2), 65.0, places=9)

    def test_settled_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.settled([10.0, 20.0], 3)
        with self.assertRaises(ValueError):
            measure.settled([10.0, 20.0], 0)
        with self.assertRaises(ValueError):
            measure.settled([], 1)
        with self.assertRaises(ValueError):
            measure.settled([0.0, 90.0, 180.0, 270.0], 4)
        with self.assertRaises(ValueError):
            measure.settled([0.0, math.nan], 2)


class LockCyclesTest(unittest.TestCase):
    def setUp(self):
        # free running at 290 degrees, then 15 degrees a cycle down to 200 from cycle 5
        self.phases = np.array([290.0] * 5 + [290.0 - 15 * k for k in range(7)] + [200.0] * 20)
        self.phases[12:] += 3.0 * np.sin(np.arange(20))

    def test_phase_settles_at_known_cycle(self):
        self.assertEqual(measure.lock_cycles(self.phases, 200.0, 5.0, 5, 5), 6)

    def test_flag_later_than_phase(self):
        self.assertEqual(measure.lock_cycles(self.phases, 200.0, 5.0, 5, 15), 10)

    def test_flag_earlier_than_phase(self):
        self.assertEqual(measure.lock_cycles(self.phases, 200.0, 5.0, 5, 8), 6)

    def test_excursion_after_settling(self):
        phases = self.phases.copy()
        phases[20] = 210.0
        self.assertEqual(measure.lock_cycles(phases, 200.0, 5.0, 5, 8), 16)

    def test_settled_across_zero(self):
        phases = np.array([90.0, 40.0, 358.0, 2.0, 359.0, 1.0])
        self.assertEqual(measure.lock_cycles(phases, 0.0, 5.0, 0, 1), 2)

    def test_never_settles(self):
        phases = self.phases.copy()
        phases[-1] = 260.0
        with self.assertRaises(ValueError):
            measure.lock_cycles(phases, 200.0, 5.0, 5, 8)

    def test_flag_never_rises(self):
        with self.assertRaises(ValueError):
            measure.lock_cycles(self.phases, 200.0, 5.0, 5, None)

    def test_flag_before_enable(self):
        with self.assertRaises(ValueError):
            measure.lock_cycles(self.phases, 200.0, 5.0, 5, 3)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.lock_cycles([], 200.0, 5.0, 0, 0)
        with self.assertRaises(ValueError):
            measure.lock_cycles(self.phases, math.nan, 5.0, 5, 8)
        with self.assertRaises(ValueError):
            measure.lock_cycles(self.phases, 200.0, 0.0, 5, 8)
        with self.assertRaises(ValueError):
            measure.lock_cycles(self.phases, 200.0, 5.0, 40, 40)
        with self.assertRaises(ValueError):
            measure.lock_cycles(self.phases, 200.0, 5.0, 5, 40)
        with self.assertRaises(ValueError):
            measure.lock_cycles(self.phases, 200.0, 5.0, 2.5, 8)


class FlagCycleTest(unittest.TestCase):
    def setUp(self):
        self.reference = np.arange(20) * 4e-9
        self.time = np.linspace(0, 80e-9, 8001)

    def flag(self, *edges):
        value = np.zeros_like(self.time)
        for start, stop in edges:
            value[(self.time >= start) & (self.time < stop)] = 0.7
        return value

    def test_rise_after_an_edge(self):
        flag = self.flag((28.3e-9, 81e-9))
        self.assertEqual(measure.flag_cycle(self.reference, self.time, flag, 0.35), 7)

    def test_last_rise_counts(self):
        flag = self.flag((10.3e-9, 15e-9), (40.3e-9, 81e-9))
        self.assertEqual(measure.flag_cycle(self.reference, self.time, flag, 0.35), 10)

    def test_never_rises(self):
        with self.assertRaises(ValueError):
            measure.flag_cycle(self.reference, self.time, self.flag(), 0.35)

    def test_drops_again(self):
        with self.assertRaises(ValueError):
            measure.flag_cycle(self.reference, self.time, self.flag((20.3e-9, 60e-9)), 0.35)

    def test_high_from_start(self):
        with self.assertRaises(ValueError):
            measure.flag_cycle(self.reference, self.time, self.flag((0.0, 81e-9)), 0.35)


class PowerTest(unittest.TestCase):
    def test_constant_current(self):
        time = np.linspace(0, 10e-9, 101)
        current = np.full_like(time, -2e-3)
        self.assertAlmostEqual(measure.power(time, current, 0.7, 1e-9, 9e-9), 1.4, places=9)

    def test_ramp_is_trapezoidal(self):
        time = np.linspace(0, 10e-9, 11)
        current = -1e-3 * time / 10e-9
        self.assertAlmostEqual(measure.power(time, current, 0.7, 0.0, 10e-9), 0.35, places=9)
        self.assertAlmostEqual(measure.power(time, current, 0.7, 5e-9, 10e-9), 0.525, places=9)
        self.assertAlmostEqual(measure.power(time, current, 0.7, 0.0, 5e-9), 0.175, places=9)

    def test_window_between_samples(self):
        time = np.array([0.0, 1e-9, 3e-9, 4e-9])
        current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
        # current ramps from 1 to 3 mA between 1 and 3 ns: the mean over 1.5 to 2.5 ns is 2 mA
        self.assertAlmostEqual(measure.power(time, current, 1.0, 1.5e-9, 2.5e-9), 2.0, places=9)

    def test_ripple_averages_out(self):
        time, ripple = sine(4e9, 0.0, 32, points_per_cycle=100)
        current = -1e-3 + 0.5e-3 * ripple
        self.assertAlmostEqual(measure.power(time, current, 0.7, 0.0, 8e-9), 0.7, places=6)

    def test_absorbing_supply_raises(self):
        time = np.linspace(0, 10e-9, 11)
        with self.assertRaises(ValueError):
            measure.power(time, np.full_like(time, 1e-3), 0.7, 0.0, 10e-9)

    def test_bad_inputs(self):
        time = np.linspace(0, 10e-9, 11)
        current = np.full_like(time, -1e-3)
        with self.assertRaises(ValueError):
            measure.power(time, current, 0.7, 0.0, 11e-9)
        with self.assertRaises(ValueError):
            measure.power(time, current, 0.7, 5e-9, 5e-9)
        with self.assertRaises(ValueError):
            measure.power(time, current, -0.7, 0.0, 10e-9)
        with self.assertRaises(ValueError):
            measure.power(time, current[:-1], 0.7, 0.0, 9e-9)
        current[4] = math.nan
        with self.assertRaises(ValueError):
            measure.power(time, current, 0.7, 0.0, 10e-9)


class TrackingTest(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 10e-9, 1001)

    def test_sample_code(self):
        bits = [np.full_like(self.time, level) for level in (0.7, 0.0, 0.7)]
        bits[1][self.time > 5e-9] = 0.7
        codes = measure.sample_code(self.time, bits, 0.35, [2e-9, 8e-9])
        np.testing.assert_array_equal(codes, [5, 7])
        codes = measure.sample_code(self.time, bits[::-1], 0.35, [2e-9, 8e-9])
        np.testing.assert_array_equal(codes, [5, 7])
        bits[0][:] = 0.0
        codes = measure.sample_code(self.time, bits, 0.35, [2e-9, 8e-9])
        np.testing.assert_array_equal(codes, [4, 6])

    def test_sample_code_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.sample_code(self.time, [], 0.35, [1e-9])
        with self.assertRaises(ValueError):
            measure.sample_code(self.time, [np.zeros_like(self.time)], 0.35, [11e-9])

    def test_decisions(self):
        crossings = np.arange(100) * 250e-12
        releases = [1010e-12, 5240e-12, 9000e-12, 13000e-12]
        change_times = [2e-9, 6e-9, 9.5e-9, 20e-9]
        steps = [+1, -1, -1, +1]
        # release 1: crossing 10 ps before, early, so down is right and the +1 is wrong
        # release 2: crossing 10 ps after, late, so up is right and the -1 is wrong
        # release 3: crossing on the release, late, so the -1 is wrong
        # release 4: no change within the window, no decision
        self.assertEqual(measure.tracking_decisions(crossings, releases, change_times, steps, 4e-9, 125e-12, 0.0), (3, 3))
        steps = [-1, +1, +1, +1]
        self.assertEqual(measure.tracking_decisions(crossings, releases, change_times, steps, 4e-9, 125e-12, 0.0), (3, 0))

    def test_margin(self):
        crossings = np.arange(100) * 250e-12
        releases = [1010e-12, 5000.5e-12]
        # release 1: 10 ps early, clear, so the +1 is wrong; release 2: 0.5 ps early, too close to call
        result = measure.tracking_decisions(crossings, releases, [2e-9, 6e-9], [+1, +1], 4e-9, 125e-12, 1e-12)
        self.assertEqual(result, (2, 1))
        result = measure.tracking_decisions(crossings, releases, [2e-9, 6e-9], [+1, +1], 4e-9, 125e-12, 0.0)
        self.assertEqual(result, (2, 2))
        result = measure.tracking_decisions(crossings, releases, [2e-9, 6e-9], [+1, +1], 4e-9, 125e-12, 20e-12)
        self.assertEqual(result, (2, 0))
        with self.assertRaises(ValueError):
            measure.tracking_decisions(crossings, releases, [2e-9], [1], 4e-9, 125e-12, -1e-12)

    def test_decisions_take_the_first_change(self):
        crossings = np.arange(100) * 250e-12
        result = measure.tracking_decisions(crossings, [1010e-12], [2e-9, 3e-9], [-2, +5], 4e-9, 125e-12, 0.0)
        self.assertEqual(result, (1, 0))
        result = measure.tracking_decisions(crossings, [1010e-12], [2e-9, 3e-9], [+5, -2], 4e-9, 125e-12, 0.0)
        self.assertEqual(result, (1, 1))

    def test_decisions_bad_inputs(self):
        crossings = np.arange(10) * 250e-12
        with self.assertRaises(ValueError):
            measure.tracking_decisions(crossings, [20e-9], [21e-9], [1], 4e-9, 125e-12, 0.0)
        with self.assertRaises(ValueError):
            measure.tracking_decisions(crossings, [1e-9], None, None, 4e-9, 125e-12, 0.0)
        with self.assertRaises(ValueError):
            measure.tracking_decisions(crossings, [1e-9], [2e-9], [0], 4e-9, 125e-12, 0.0)
        with self.assertRaises(ValueError):
            measure.tracking_decisions([], [1e-9], [2e-9], [1], 4e-9, 125e-12, 0.0)


class ReleaseTest(unittest.TestCase):
    def test_own_and_carried_releases(self):
        period = 4e-9
        # pulses released 50 ps after edges 0, 1 and 3; edge 2 is skipped, edge 4 too
        releases = [0.05e-9, 4.05e-9, 12.06e-9]
        starts = np.arange(5) * period
        result = measure.carried_releases(releases, starts, period)
        np.testing.assert_allclose(result, [0.05e-9, 4.05e-9, 8.05e-9, 12.06e-9, 16.06e-9], rtol=0, atol=1e-18)

    def test_carried_over_two_skips(self):
        result = measure.carried_releases([0.05e-9], [8e-9], 4e-9)
        np.testing.assert_allclose(result, [8.05e-9], rtol=0, atol=1e-18)

    def test_no_release_before(self):
        with self.assertRaises(ValueError):
            measure.carried_releases([10.05e-9], [4e-9], 4e-9)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.carried_releases([], [1e-9], 4e-9)
        with self.assertRaises(ValueError):
            measure.carried_releases([1e-9], [2e-9], 0.0)
        with self.assertRaises(ValueError):
            measure.carried_releases([2e-9, 1e-9], [3e-9], 4e-9)


class FoldTest(unittest.TestCase):
    def test_fold(self):
        self.assertAlmostEqual(measure.fold_half_turn(10.0), 10.0)
        self.assertAlmostEqual(measure.fold_half_turn(100.0), -80.0)
        self.assertAlmostEqual(measure.fold_half_turn(-100.0), 80.0)
        self.assertAlmostEqual(measure.fold_half_turn(190.0), 10.0)
        self.assertAlmostEqual(measure.fold_half_turn(88.0), 88.0)
        self.assertAlmostEqual(measure.fold_half_turn(-88.0), -88.0)
        np.testing.assert_allclose(measure.fold_half_turn([92.0, -92.0]), [-88.0, 88.0])

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            measure.fold_half_turn(float("nan"))
        with self.assertRaises(ValueError):
            measure.fold_half_turn(None)


class CrossingPhaseTest(unittest.TestCase):
    def test_known_phase(self):
        crossings = np.arange(20) * 250e-12
        # a crossing 25 ps after 1000 ps is 36 degrees late at 4 GHz, one 50 ps before is 72 early
        np.testing.assert_allclose(measure.crossing_phase(crossings, [975e-12, 1300e-12], 4e9), [36.0, -72.0])

    def test_far_from_record(self):
        with self.assertRaises(ValueError):
            measure.crossing_phase(np.arange(4) * 250e-12, [3e-9], 4e9)


class MeanFrequencyTest(unittest.TestCase):
    def test_window_of_a_fraction_of_cycles(self):
        time, value = sine(4e9, 0.0, 40)
        self.assertAlmostEqual(measure.mean_frequency(time, value, 0.0, 1.03e-9, 5.11e-9) / 4e9, 1.0, places=4)

    def test_two_halves_weighted_by_time(self):
        # 4 GHz for 2 ns, then 5 GHz for 2 ns, then 4 GHz: 18 cycles in 0.3 to 4.3 ns
        time = np.linspace(0, 6e-9, 60001)
        phase = np.where(time < 2e-9, 4e9 * time, 8 + 5e9 * (time - 2e-9))
        phase = np.where(time < 4e-9, phase, 18 + 4e9 * (time - 4e-9))
        value = np.sin(2 * math.pi * phase)
        self.assertAlmostEqual(measure.mean_frequency(time, value, 0.0, 0.3e-9, 4.3e-9) / 4.5e9, 1.0, places=3)
        self.assertAlmostEqual(measure.mean_frequency(time, value, 0.0, 2.1e-9, 3.9e-9) / 5e9, 1.0, places=3)

    def test_no_crossing_before_window(self):
        time, value = sine(1e9, 0.0, 4)
        with self.assertRaises(ValueError):
            measure.mean_frequency(time, value, 0.0, 0.0, 3e-9)

    def test_window_outside_record(self):
        time, value = sine(1e9, 0.0, 4)
        with self.assertRaises(ValueError):
            measure.mean_frequency(time, value, 0.0, 1e-9, 5e-9)


class PhaseSlopeTest(unittest.TestCase):
    def test_known_slope_across_zero(self):
        phases = np.mod(350.0 + 0.5 * np.arange(12), 360.0)
        self.assertAlmostEqual(measure.phase_slope(phases, 8), 0.5)
        self.assertAlmostEqual(measure.phase_slope(phases[::-1], 8), -0.5)

    def test_uses_the_last_phases(self):
        phases = np.concatenate([np.arange(10) * 5.0, np.full(8, 50.0)])
        self.assertAlmostEqual(measure.phase_slope(phases, 8), 0.0)

    def test_pattern_of_whole_periods_has_no_slope(self):
        phases = np.tile([10.0, 10.0, 10.0, 14.0], 3)
        self.assertAlmostEqual(measure.phase_slope(phases, 8), 0.0)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.phase_slope([1.0, 2.0], 8)
        with self.assertRaises(ValueError):
            measure.phase_slope(np.zeros(10), 3)
        with self.assertRaises(ValueError):
            measure.phase_slope([1.0, float("nan"), 2.0], 3)


class SpurTest(unittest.TestCase):
    def modulated(self, carrier, rate, depth_rad, periods, sideband=1):
        time = np.linspace(0, periods / rate, int(periods / rate * carrier * 100) + 1)
        value = np.sin(2 * math.pi * carrier * time + depth_rad * np.sin(2 * math.pi * sideband * rate * time))
        return time, value

    def test_known_phase_modulation(self):
        # a small phase modulation of beta radians gives sidebands of beta / 2
        time, value = self.modulated(4e9, 62.5e6, 0.02, 4)
        level, offset = measure.spur_dbc(time, value, 0.0, time[-1], 4e9, 62.5e6)
        self.assertAlmostEqual(level, 20 * math.log10(0.01), delta=0.1)
        self.assertAlmostEqual(abs(offset), 62.5e6)

    def test_larger_sideband_at_a_higher_multiple(self):
        time, value = self.modulated(4e9, 62.5e6, 0.02, 4, sideband=4)
        level, offset = measure.spur_dbc(time, value, 0.0, time[-1], 4e9, 62.5e6)
        self.assertAlmostEqual(abs(offset), 250e6)
        self.assertAlmostEqual(level, -40.0, delta=0.1)

    def test_doubling_the_depth_adds_six_db(self):
        time, value = self.modulated(4e9, 62.5e6, 0.01, 4)
        small, _ = measure.spur_dbc(time, value, 0.0, time[-1], 4e9, 62.5e6)
        time, value = self.modulated(4e9, 62.5e6, 0.02, 4)
        large, _ = measure.spur_dbc(time, value, 0.0, time[-1], 4e9, 62.5e6)
        self.assertAlmostEqual(large - small, 6.02, delta=0.05)

    def test_clean_carrier(self):
        time, value = sine(4e9, 0.0, 256, points_per_cycle=100)
        level, _ = measure.spur_dbc(time, value, 0.0, time[-1], 4e9, 62.5e6)
        self.assertLess(level, -80.0)

    def test_window_not_whole_periods(self):
        time, value = self.modulated(4e9, 62.5e6, 0.02, 4)
        with self.assertRaises(ValueError):
            measure.spur_dbc(time, value, 0.0, time[-1] * 0.9, 4e9, 62.5e6)

    def test_carrier_not_a_multiple(self):
        time, value = self.modulated(4e9, 62.5e6, 0.02, 4)
        with self.assertRaises(ValueError):
            measure.spur_dbc(time, value, 0.0, time[-1], 4.01e9, 62.5e6)

    def test_bad_inputs(self):
        time, value = self.modulated(4e9, 62.5e6, 0.02, 4)
        with self.assertRaises(ValueError):
            measure.spur_dbc(time, value, 0.0, time[-1] * 2, 4e9, 62.5e6)
        with self.assertRaises(ValueError):
            measure.spur_dbc(time, value, 0.0, time[-1], 4e9, 0.0)
        with self.assertRaises(ValueError):
            measure.spur_dbc(time, np.zeros(3), 0.0, time[-1], 4e9, 62.5e6)


class PatternSettledTest(unittest.TestCase):
    def test_each_position_has_its_own_value(self):
        phases = np.concatenate([np.full(6, 200.0), np.tile([10.0, 10.0, 10.0, 18.0], 3)])
        settled = measure.pattern_settled(phases, 4, 8)
        np.testing.assert_allclose(settled[-4:], [10.0, 10.0, 10.0, 18.0])
        np.testing.assert_allclose(settled[6:10], [10.0, 10.0, 10.0, 18.0])
        np.testing.assert_allclose(settled[2:6], [10.0, 10.0, 10.0, 18.0])

    def test_lock_cycles_against_the_pattern(self):
        # the skipped cycle sits 8 degrees from the others: settled at once against its own
        # position, never against one value
        phases = np.concatenate([[100.0, 150.0, 60.0], np.tile([10.0, 10.0, 10.0, 18.0], 5)])
        settled = measure.pattern_settled(phases, 4, 8)
        self.assertEqual(measure.lock_cycles(phases, settled, 5.0, 1, 3), 2)
        with self.assertRaises(ValueError):
            measure.lock_cycles(phases, measure.settled(phases, 8), 5.0, 1, 3)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            measure.pattern_settled(np.zeros(10), 4, 6)
        with self.assertRaises(ValueError):
            measure.pattern_settled(np.zeros(6), 4, 8)
        with self.assertRaises(ValueError):
            measure.lock_cycles(np.zeros(10), np.zeros(9), 5.0, 1, 3)


def growing(settled_hz=4e9, settled_v=0.12, start_v=0.004, shift=0.10, rise_cycles=6, cycles=90, points=400):
    """Differential swing that grows from start_v to settled_v (single-ended) with f(A) = f_s (1 + shift (1 - A / A_s))."""
    time = np.arange(cycles * points + 1) / (settled_hz * points)
    rate = settled_hz / rise_cycles
    ratio = settled_v / start_v - 1.0
    amplitude = settled_v / (1.0 + ratio * np.exp(-rate * time))
    hertz = settled_hz * (1.0 + shift * (1.0 - amplitude / settled_v))
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (hertz[1:] + hertz[:-1]) * np.diff(time))))
    return time, 2.0 * amplitude * np.sin(phase)


class SwingFrequencyTest(unittest.TestCase):
    def test_known_shift(self):
        # f falls linearly from 10% above f_s at no swing, so 30% of the swing is 7% up and 60% is 4%
        time, swing = growing()
        hertz, volts, shifts = measure.swing_frequency(time, swing, 0.0, (0.3, 0.6))
        self.assertAlmostEqual(hertz / 4e9, 1.0, places=4)
        self.assertAlmostEqual(volts, 0.12, places=4)
        self.assertAlmostEqual(shifts[0.3], 7.0, delta=0.05)
        self.assertAlmostEqual(shifts[0.6], 4.0, delta=0.05)

    def test_sign_follows_the_tank(self):
        time, swing = growing(shift=-0.05)
        _, _, shifts = measure.swing_frequency(time, swing, 0.0, (0.3,))
        self.assertAlmostEqual(shifts[0.3], -3.5, delta=0.1)

    def test_half_cycles_of_a_sine(self):
        time, value = sine(2e9, 30.0, 10, amplitude=0.3)
        middles, hertz, peaks = measure.half_cycles(time, value)
        np.testing.assert_allclose(hertz, 2e9, rtol=1e-4)
        np.testing.assert_allclose(peaks, 0.15, rtol=1e-3)
        self.assertEqual(middles.size, 19)

    def test_start_above_the_fraction_raises(self):
        time, swing = growing(start_v=0.05)
        with self.assertRaises(ValueError):
            measure.swing_frequency(time, swing, 0.0, (0.3,))

    def test_unsettled_end_raises(self):
        time, swing = growing(cycles=20, rise_cycles=6)
        with self.assertRaises(ValueError):
            measure.swing_frequency(time, swing, 0.0, (0.3,))

    def test_garbled_records_raise(self):
        time, swing = growing()
        broken = swing.copy()
        broken[500] = np.nan
        for args in ((time, broken), (time[:-1], swing), (time[::-1], swing), (time, np.zeros(time.size))):
            with self.subTest(), self.assertRaises(ValueError):
                measure.swing_frequency(*args, 0.0, (0.3,))
        for fractions in ((), (0.0,), (1.2,), ("x",)):
            with self.subTest(fractions=fractions), self.assertRaises(ValueError):
                measure.swing_frequency(time, swing, 0.0, fractions)
        with self.assertRaises(ValueError):
            measure.swing_frequency(time, swing, time[-1] + 1e-9, (0.3,))


if __name__ == "__main__":
    unittest.main()
