import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import supply  # noqa: E402


def sine(hertz, stop=8e-9, step=2e-12, amplitude=0.3, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * hertz * time + phase)


class WholePeriods(unittest.TestCase):
    def test_known_frequency(self):
        time, swing = sine(4.0e9)
        self.assertAlmostEqual(supply.whole_periods(time, swing, 2.5e-9) / 4.0e9, 1.0, delta=1e-6)

    def test_counts_from_the_start(self):
        # 3 GHz before 2 ns, 4 GHz after: only the later part counts
        time = np.arange(0.0, 8e-9, 1e-12)
        phase = np.where(time < 2e-9, 2 * np.pi * 3e9 * time,
                         2 * np.pi * 3e9 * 2e-9 + 2 * np.pi * 4e9 * (time - 2e-9))
        self.assertAlmostEqual(supply.whole_periods(time, 0.3 * np.sin(phase), 2.5e-9) / 4e9, 1.0, delta=1e-5)

    def test_drifting_frequency_fails(self):
        # a 0.1% chirp across the window
        time = np.arange(0.0, 8e-9, 1e-12)
        phase = 2 * np.pi * 4e9 * (time + 0.5 * 0.001 / 5e-9 * time ** 2)
        with self.assertRaisesRegex(ValueError, "still moving"):
            supply.whole_periods(time, 0.3 * np.sin(phase), 2.5e-9)

    def test_too_few_periods_fail(self):
        time, swing = sine(1.0e9)
        with self.assertRaisesRegex(ValueError, "whole periods"):
            supply.whole_periods(time, swing, 2.5e-9)

    def test_no_oscillation_fails(self):
        time, swing = sine(4.0e9, amplitude=0.01)
        with self.assertRaisesRegex(ValueError, "no oscillation"):
            supply.whole_periods(time, swing, 2.5e-9)

    def test_garbled_record_fails(self):
        time, swing = sine(4.0e9)
        with self.assertRaises(ValueError):
            supply.whole_periods(time[:-3], swing, 2.5e-9)
        broken = swing.copy()
        broken[50] = np.inf
        with self.assertRaises(ValueError):
            supply.whole_periods(time, broken, 2.5e-9)
        with self.assertRaises(ValueError):
            supply.whole_periods(time[::-1], swing, 2.5e-9)


class Pushing(unittest.TestCase):
    def test_known_pushing(self):
        # 0.2% per mV below, 0.3% per mV above the middle
        low, high, larger = supply.pushing(4e9 * (1 - 0.010), 4e9, 4e9 * (1 + 0.015))
        self.assertAlmostEqual(low, 0.2, places=9)
        self.assertAlmostEqual(high, 0.3, places=9)
        self.assertAlmostEqual(larger, 0.3, places=9)

    def test_larger_side_in_both_orders(self):
        self.assertAlmostEqual(supply.pushing(4e9 * 0.985, 4e9, 4e9 * 1.010)[2], 0.3, places=9)
        self.assertAlmostEqual(supply.pushing(4e9 * 0.990, 4e9, 4e9 * 1.015)[2], 0.3, places=9)

    def test_sign_is_kept(self):
        # frequency falling with the supply
        low, high, larger = supply.pushing(4e9 * 1.004, 4e9, 4e9 * 0.994)
        self.assertAlmostEqual(low, -0.08, places=9)
        self.assertAlmostEqual(high, -0.12, places=9)
        self.assertAlmostEqual(larger, -0.12, places=9)

    def test_step_scales_the_figure(self):
        self.assertAlmostEqual(supply.pushing(0.99e9, 1e9, 1.01e9, step_mv=10.0)[2], 0.1, places=9)

    def test_missing_or_garbled_fails(self):
        for bad in (None, float("nan"), 0.0, -4e9, "x", True):
            with self.assertRaises((ValueError, TypeError)):
                supply.pushing(bad, 4e9, 4.01e9)
        with self.assertRaises(ValueError):
            supply.pushing(3.99e9, 4e9, 4.01e9, step_mv=0.0)


class Bands(unittest.TestCase):
    def test_two_bands_interpolate_in_inverse_frequency(self):
        # 1/f linear: band 10 at 1/4.4 GHz, band 20 at 1/3.4 GHz; 4 GHz lies at band 13.4
        band = supply.next_band({10: 4.4e9, 20: 3.4e9})
        expected = 10 + (1 / 4.0 - 1 / 4.4) / ((1 / 3.4 - 1 / 4.4) / 10)
        self.assertEqual(band, round(expected))

    def test_one_band_moves_towards_the_target(self):
        self.assertGreater(supply.next_band({10: 4.6e9}), 10)
        self.assertLess(supply.next_band({20: 3.4e9}), 20)

    def test_nearest_band_in_both_orders(self):
        self.assertEqual(supply.nearest_band({14: 4.14e9, 15: 4.01e9}), 15)
        self.assertEqual(supply.nearest_band({15: 4.14e9, 14: 4.01e9}), 14)
        with self.assertRaises(ValueError):
            supply.nearest_band({})

    def test_bands_that_do_not_fall_fail(self):
        with self.assertRaises(ValueError):
            supply.next_band({10: 3.4e9, 20: 4.4e9})


if __name__ == "__main__":
    unittest.main()
