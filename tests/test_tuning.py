import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tuning  # noqa: E402
from spice import BenchError  # noqa: E402


# Four bands, band code up moves f down. Neighbours in frequency are (3, 2), (2, 1), (1, 0).
# Spans: band 0 1.0, band 1 0.8, band 2 0.6, band 3 0.5 GHz.
# Overlaps: 3-2 (3.0 - 2.8) / 0.5 = 40%, 2-1 (3.4 - 3.2) / 0.6 = 33.33%, 1-0 (4.0 - 3.6) / 0.8 = 50%.
TABLE = {
    0: (3.6, 4.6),
    1: (3.2, 4.0),
    2: (2.8, 3.4),
    3: (2.5, 3.0),
}


class BandFigures(unittest.TestCase):
    def test_known_table(self):
        figures = tuning.band_figures(TABLE)
        self.assertAlmostEqual(figures["low_ghz"], 2.5, places=9)
        self.assertAlmostEqual(figures["high_ghz"], 4.6, places=9)
        self.assertAlmostEqual(figures["overlap_pct"], 100 * 0.2 / 0.6, places=6)
        # band 3: 0.5 GHz over a centre of 2.75 GHz
        self.assertAlmostEqual(figures["spans"][3], 100 * 0.5 / 2.75, places=6)
        self.assertAlmostEqual(figures["span_min_pct"], 100 * 0.5 / 2.75, places=6)

    def test_span_is_a_share_of_the_centre(self):
        # 3.0 to 3.3 GHz: 0.3 over 3.15, not over 3.0 or 3.3
        self.assertAlmostEqual(tuning.span_pct(3.0, 3.3), 100 * 0.3 / 3.15, places=9)

    def test_least_span_in_both_orders(self):
        narrow_first = {0: (3.0, 3.1), 1: (2.9, 3.5)}
        narrow_last = {0: (3.0, 3.6), 1: (2.9, 3.0)}
        self.assertAlmostEqual(tuning.band_figures(narrow_first)["span_min_pct"], 100 * 0.1 / 3.05, places=6)
        self.assertAlmostEqual(tuning.band_figures(narrow_last)["span_min_pct"], 100 * 0.1 / 2.95, places=6)

    def test_band_order_does_not_matter(self):
        reversed_table = {3 - band: pair for band, pair in TABLE.items()}
        self.assertAlmostEqual(tuning.least_overlap(reversed_table), 100 * 0.2 / 0.6, places=6)

    def test_least_overlap_picks_the_worst_in_both_orders(self):
        small_first = {0: (3.0, 4.0), 1: (3.9, 5.0), 2: (4.5, 5.5)}
        small_last = {0: (3.0, 4.0), 1: (3.5, 4.6), 2: (4.5, 5.5)}
        # small_first: 10% then 50%; small_last: 50% then 10%.
        self.assertAlmostEqual(tuning.least_overlap(small_first), 10.0, places=6)
        self.assertAlmostEqual(tuning.least_overlap(small_last), 10.0, places=6)

    def test_narrower_span_is_the_reference(self):
        wide_below = {0: (3.0, 4.0), 1: (3.8, 4.2)}
        wide_above = {0: (3.0, 3.4), 1: (3.2, 4.2)}
        self.assertAlmostEqual(tuning.least_overlap(wide_below), 50.0, places=6)
        self.assertAlmostEqual(tuning.least_overlap(wide_above), 50.0, places=6)

    def test_gap_is_negative(self):
        self.assertAlmostEqual(tuning.least_overlap({0: (3.0, 3.5), 1: (3.6, 4.1)}), -20.0, places=6)

    def test_pairs_outside_the_window_are_ignored(self):
        # The pair below 3.0 GHz overlaps 10% and must not count; the others give 20% and 23%.
        table = {0: (3.35, 4.0), 1: (2.85, 3.5), 2: (2.45, 2.95), 3: (2.0, 2.5)}
        self.assertAlmostEqual(tuning.least_overlap(table), 20.0, places=6)

    def test_range_picks_extremes_in_both_orders(self):
        self.assertEqual(tuning.tuning_range({0: (2.0, 3.0), 1: (1.5, 4.0)}), (1.5, 4.0))
        self.assertEqual(tuning.tuning_range({0: (1.5, 4.0), 1: (2.0, 3.0)}), (1.5, 4.0))

    def test_swapped_fine_limits_raise(self):
        with self.assertRaises(ValueError):
            tuning.band_figures({0: (4.0, 3.6), 1: (3.2, 4.0)})

    def test_missing_or_garbled_entries_raise(self):
        for table in ({}, {0: (3.6, 4.6)}, {0: (3.6, None), 1: (3.2, 4.0)},
                      {0: (3.6, "4.6x"), 1: (3.2, 4.0)}, {0: (3.6, math.nan), 1: (3.2, 4.0)},
                      {0: (3.6,), 1: (3.2, 4.0)}, {0: (-1.0, 4.6), 1: (3.2, 4.0)},
                      {"0": (3.6, 4.6), 1: (3.2, 4.0)}, {64: (3.6, 4.6), 1: (3.2, 4.0)},
                      {0: (True, 4.6), 1: (3.2, 4.0)}):
            with self.subTest(table=table), self.assertRaises(ValueError):
                tuning.band_figures(table)

    def test_no_pair_in_the_window_raises_unless_allowed(self):
        table = {0: (1.0, 1.5), 1: (1.4, 2.0)}
        with self.assertRaises(ValueError):
            tuning.least_overlap(table)
        with self.assertRaises(ValueError):
            tuning.band_figures(table)
        self.assertIsNone(tuning.band_figures(table, need_overlap=False)["overlap_pct"])


class RailFigures(unittest.TestCase):
    def test_known_rails(self):
        figures = tuning.rail_figures([0.52, 0.61, 0.55, 0.58], 0.665)
        self.assertAlmostEqual(figures["rail_min_v"], 0.52, places=9)
        self.assertAlmostEqual(figures["rail_max_v"], 0.61, places=9)
        self.assertAlmostEqual(figures["headroom_mv"], 55.0, places=6)

    def test_extremes_in_both_orders(self):
        for rails in ([0.40, 0.60], [0.60, 0.40]):
            with self.subTest(rails=rails):
                figures = tuning.rail_figures(rails, 0.70)
                self.assertAlmostEqual(figures["rail_min_v"], 0.40, places=9)
                self.assertAlmostEqual(figures["headroom_mv"], 100.0, places=6)

    def test_missing_or_garbled_rails_raise(self):
        for rails, vdd in (([], 0.7), (None, 0.7), ([0.5, math.nan], 0.7), ([0.5, "x"], 0.7),
                           ([0.5, -0.1], 0.7), ([0.5], None), ([0.72], 0.7)):
            with self.subTest(rails=rails, vdd=vdd), self.assertRaises((ValueError, TypeError)):
                tuning.rail_figures(rails, vdd)


def record(ghz, stop_ns=10.0, points_per_cycle=200, amplitude=0.25, rail=0.55):
    time = np.linspace(0.0, stop_ns * 1e-9, int(stop_ns * ghz * points_per_cycle) + 1)
    phase = 2 * np.pi * ghz * 1e9 * time
    return time, amplitude * np.sin(phase), rail + 0.02 * np.sin(2 * phase)


class PhaseFigures(unittest.TestCase):
    def test_known_sine(self):
        time, swing, rail = record(4.0)
        figures = tuning.phase_figures(time, swing, [rail, rail - 0.05], 2e-9, 9e-9)
        # 4 GHz, not 2 or 8; the second-harmonic ripple averages out over whole cycles
        self.assertAlmostEqual(figures["ghz"], 4.0, places=4)
        self.assertAlmostEqual(figures["peak_v"], 0.25, places=3)
        self.assertAlmostEqual(figures["rails_v"][0], 0.55, places=4)
        self.assertAlmostEqual(figures["rails_v"][1], 0.50, places=4)
        self.assertEqual(figures["commons_v"], [])

    def test_commons_average_over_the_window(self):
        time, swing, rail = record(4.0)
        figures = tuning.phase_figures(time, swing, [rail], 2e-9, 9e-9, commons=[rail * 0.4, rail - 0.3])
        self.assertAlmostEqual(figures["commons_v"][0], 0.22, places=4)
        self.assertAlmostEqual(figures["commons_v"][1], 0.25, places=4)
        with self.assertRaises(ValueError):
            tuning.phase_figures(time, swing, [rail], 2e-9, 9e-9, commons=[rail[:-1]])

    def test_window_takes_the_last_cycles(self):
        # 3 GHz up to 5 ns, then 4 GHz: the window ends at stop, in the 4 GHz part
        time = np.linspace(0.0, 10e-9, 20001)
        phase = 2 * np.pi * np.where(time < 5e-9, 3e9 * time, 3e9 * 5e-9 + 4e9 * (time - 5e-9))
        figures = tuning.phase_figures(time, 0.2 * np.sin(phase), [np.full(time.size, 0.6)], 1e-9, 9.9e-9)
        self.assertAlmostEqual(figures["ghz"], 4.0, places=3)

    def test_moving_frequency_is_unsettled(self):
        time = np.linspace(0.0, 10e-9, 40001)
        # 4 GHz falling by 1% a ns
        phase = 2 * np.pi * (4e9 * time - 0.5 * 0.04e18 * time ** 2)
        with self.assertRaises(tuning.Unsettled) as caught:
            tuning.phase_figures(time, 0.2 * np.sin(phase), [np.full(time.size, 0.6)], 5e-9, 9e-9)
        self.assertGreater(caught.exception.ghz, 3.5)
        self.assertTrue(caught.exception.moving)

    def test_slow_tail_is_unsettled(self):
        # 4 GHz with a tail of +2% decaying with 0.3 ns: still about 0.06% high at 1.1 ns
        time = np.linspace(0.0, 3e-9, 24001)
        frequency = 4e9 * (1 + 0.02 * np.exp(-time / 0.3e-9))
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
        swing = 0.2 * np.sin(phase)
        with self.assertRaises(tuning.Unsettled) as caught:
            tuning.phase_figures(time, swing, [np.full(time.size, 0.6)], 0.3e-9, 1.2e-9)
        self.assertTrue(caught.exception.moving)
        # within 0.001% after 2.5 ns
        figures = tuning.phase_figures(time, swing, [np.full(time.size, 0.6)], 2.2e-9, 3.0e-9)
        self.assertAlmostEqual(figures["ghz"], 4.0, places=3)

    def test_growing_swing_is_unsettled(self):
        time, swing, rail = record(4.0)
        with self.assertRaises(tuning.Unsettled):
            tuning.phase_figures(time, swing * np.exp(0.2e9 * time), [rail], 6e-9, 9e-9)

    def test_too_few_cycles_is_unsettled_with_the_frequency_seen(self):
        time, swing, rail = record(4.0)
        for cycles, stop in ((2, 8.4e-9), (4, 8.9e-9)):
            with self.subTest(cycles=cycles), self.assertRaises(tuning.Unsettled) as caught:
                tuning.phase_figures(time, swing, [rail], 8e-9, stop, cycles)
            self.assertAlmostEqual(caught.exception.ghz, 4.0, places=2)
            self.assertFalse(caught.exception.moving)

    def test_no_oscillation_raises(self):
        time, swing, rail = record(4.0)
        for quiet in (0.01 * swing, np.full(time.size, 0.2)):
            with self.subTest(), self.assertRaises(ValueError) as caught:
                tuning.phase_figures(time, quiet, [rail], 2e-9, 9e-9)
            self.assertNotIsInstance(caught.exception, tuning.Unsettled)

    def test_garbled_records_raise(self):
        time, swing, rail = record(4.0)
        broken = swing.copy()
        broken[100] = math.nan
        for args in ((time, broken, [rail]), (time, swing, [rail[:-1]]), (time, swing, [rail * math.nan]),
                     (time[::-1], swing, [rail])):
            with self.subTest(), self.assertRaises(ValueError):
                tuning.phase_figures(*args, 2e-9, 9e-9)

    def test_window_outside_the_record_raises(self):
        time, swing, rail = record(4.0)
        with self.assertRaises(ValueError):
            tuning.phase_figures(time, swing, [rail], 2e-9, 11e-9)

    def test_window_mean(self):
        time = np.linspace(0.0, 1.0, 11)
        # a ramp from 0 to 1 averages 0.5 over the whole record and 0.25 over its first half
        self.assertAlmostEqual(tuning.window_mean(time, time, 0.0, 1.0), 0.5, places=12)
        self.assertAlmostEqual(tuning.window_mean(time, time, 0.0, 0.5), 0.25, places=12)


class Schedule(unittest.TestCase):
    def test_known_times(self):
        times = tuning.schedule(2.0, 4.0, 1.0)
        # 0.6 ns + 1 cycle at 2 GHz, then window and guard 3 cycles at 2 GHz
        self.assertAlmostEqual(times["low_from"], 1.1e-9, delta=1e-15)
        self.assertAlmostEqual(times["low_stop"], 2.6e-9 + 0.37e-12, delta=1e-15)
        # 0.6 ns + 1 cycle at 4 GHz, then 3 cycles at 4 GHz
        self.assertAlmostEqual(times["high_from"], 0.85e-9, delta=1e-15)
        self.assertAlmostEqual(times["high_stop"], 1.6e-9 + 0.37e-12, delta=1e-15)
        # a fiftieth of 4 GHz is 5 ps, above the cap
        self.assertAlmostEqual(times["max_step"], 4e-12, delta=1e-18)
        self.assertAlmostEqual(tuning.schedule(4.0, 6.0, 1.0)["max_step"], 1 / 6e9 / 50, delta=1e-18)

    def test_first_band_waits_longer(self):
        plain = tuning.schedule(2.0, 4.0, 1.0)
        first = tuning.schedule(2.0, 4.0, 1.0, start_times=(tuning.FIRST_START_TIME, tuning.START_TIME))
        self.assertAlmostEqual(first["low_from"] - plain["low_from"], tuning.FIRST_START_TIME - tuning.START_TIME,
                               delta=1e-15)
        self.assertAlmostEqual(first["high_from"], plain["high_from"], delta=1e-15)

    def test_patience_lengthens_only_its_own_run(self):
        plain = tuning.schedule(2.0, 4.0, 1.0)
        slow_low = tuning.schedule(2.0, 4.0, 1.0, patience=(2, 1))
        slow_high = tuning.schedule(2.0, 4.0, 1.0, patience=(1, 2))
        # 0.6 ns + 1 cycle is 1.1 ns at 2 GHz and 0.85 ns at 4 GHz
        self.assertAlmostEqual(slow_low["low_from"] - plain["low_from"], 1.1e-9, delta=1e-15)
        self.assertAlmostEqual(slow_low["low_stop"] - plain["low_stop"], 1.1e-9, delta=2e-12)
        self.assertAlmostEqual(slow_low["high_stop"], plain["high_stop"], delta=1e-15)
        self.assertAlmostEqual(slow_high["low_stop"], plain["low_stop"], delta=1e-15)
        self.assertAlmostEqual(slow_high["high_stop"] - plain["high_stop"], 0.85e-9, delta=2e-12)

    def test_stop_times_sit_off_the_picosecond_grid(self):
        times = tuning.schedule(3.1, 3.6, 0.97)
        for name in ("low_stop", "high_stop"):
            fraction = times[name] * 1e12 % 1
            self.assertAlmostEqual(fraction, 0.37, places=4, msg=name)

    def test_margin_lengthens_windows_and_shortens_steps(self):
        tight, loose = tuning.schedule(5.0, 5.5, 1.0), tuning.schedule(5.0, 5.5, 0.8)
        self.assertGreater(loose["low_stop"], tight["low_stop"])
        self.assertGreater(loose["high_stop"], tight["high_stop"])
        self.assertLess(loose["max_step"], tight["max_step"])

    def test_low_frequencies_keep_the_step_cap(self):
        self.assertEqual(tuning.schedule(0.5, 0.6, 1.0)["max_step"], tuning.MAX_STEP)

    def test_bad_estimates_raise(self):
        for args in ((3.0, 3.0, 1.0), (3.5, 3.0, 1.0), (0.0, 3.0, 1.0), (3.0, 3.5, 0.0), (3.0, 3.5, 1.2),
                     (3.0, 3.5, 1.0, (0, 1)), (3.0, 3.5, 1.0, (1, 1), (-1e-9, 0.0))):
            with self.subTest(args=args), self.assertRaises(ValueError):
                tuning.schedule(*args)


# 1/f at fine 0 is 0.150 + 0.008 band ns and at fine 1023 0.130 + 0.007 band ns
ENDS = {0: (1 / 0.150, 1 / 0.130), 63: (1 / 0.654, 1 / 0.571)}


class Estimates(unittest.TestCase):
    def test_one_over_f_is_linear_in_the_band(self):
        low, high = tuning.estimate(ENDS, 10)
        self.assertAlmostEqual(low, 1 / 0.230, places=9)
        self.assertAlmostEqual(high, 1 / 0.200, places=9)

    def test_nearest_bands_in_both_orders(self):
        # band 20 lies between 19 and 21 whatever the order of the table
        table = {19: (3.0, 3.5), 21: (2.8, 3.3), 63: (1.0, 1.2)}
        for ordered in (table, dict(reversed(list(table.items())))):
            low, _ = tuning.estimate(ordered, 20)
            self.assertAlmostEqual(low, 1 / (0.5 / 3.0 + 0.5 / 2.8), places=9)

    def test_extrapolates_from_the_last_two(self):
        table = {10: (4.0, 4.5), 11: (1 / 0.26, 1 / 0.23)}
        low, high = tuning.estimate(table, 12)
        self.assertAlmostEqual(low, 1 / 0.27, places=9)
        self.assertAlmostEqual(high, 1 / (2 * 0.23 - 1 / 4.5), places=9)

    def test_a_plan_that_is_not_monotonic_falls_back_to_the_nearest_band(self):
        # band 32 runs far faster than band 31, so 1/f extrapolates below zero at band 35
        table = {0: (8.0, 9.0), 31: (1 / 0.300, 1 / 0.270), 32: (1 / 0.120, 1 / 0.110), 63: (1.6, 1.8)}
        self.assertIsNone(tuning.estimate(table, 35))
        low, high, margin = tuning.guess(table, 35, 1.0, 1.0)
        planned = tuning.planned(35, 1.0, 1.0) / tuning.planned(32, 1.0, 1.0)
        self.assertAlmostEqual(low, planned / 0.120, places=9)
        self.assertAlmostEqual(high, low * 0.120 / 0.110, places=9)
        self.assertEqual(margin, tuning.GUESS_MARGIN)
        # on the other side the folded pair is not used either: band 28 takes band 31
        self.assertAlmostEqual(tuning.guess(table, 28, 1.0, 1.0)[0],
                               tuning.planned(28, 1.0, 1.0) / tuning.planned(31, 1.0, 1.0) / 0.300, places=9)

    def test_a_folded_pair_does_not_extrapolate(self):
        # bands 31 and 32 step 1/f down where the end bands step it up: band 33 takes band 32
        table = {0: (1 / 0.150, 1 / 0.130), 31: (1 / 0.400, 1 / 0.350), 32: (1 / 0.300, 1 / 0.260),
                 63: (1 / 0.654, 1 / 0.571)}
        self.assertIsNone(tuning.estimate(table, 33))
        self.assertEqual(tuning.guess(table, 33, 1.0, 1.0)[2], tuning.GUESS_MARGIN)
        # between them it still interpolates, and a pair with the end bands' slope extrapolates
        self.assertIsNotNone(tuning.estimate({**table, 34: (1 / 0.316, 1 / 0.275)}, 33))
        self.assertAlmostEqual(tuning.estimate(ENDS, 10)[0], 1 / 0.230, places=9)
        steep = {0: ENDS[0], 10: (1 / 0.230, 1 / 0.200), 11: (1 / 0.270, 1 / 0.240), 63: ENDS[63]}
        self.assertIsNone(tuning.estimate(steep, 12))

    def test_guess_without_bands_uses_the_plan_moved_by_rc(self):
        low, high, margin = tuning.guess({}, 63, 1.2, 1.2)
        self.assertAlmostEqual(low, 1.8 / 1.44, places=9)
        self.assertAlmostEqual(high, tuning.GUESS_SPAN * low, places=9)
        self.assertEqual(margin, tuning.GUESS_MARGIN)

    def test_guess_margins(self):
        self.assertEqual(tuning.guess(ENDS, 10, 1.0, 1.0)[2], tuning.FAR_MARGIN)
        self.assertEqual(tuning.guess({**ENDS, 9: tuning.estimate(ENDS, 9)}, 10, 1.0, 1.0)[2], tuning.NEAR_MARGIN)


class BandSelection(unittest.TestCase):
    def run_of(self, first, last, spacing=0.1, top=7.0):
        # band code up moves f down by `spacing` GHz; each band spans 0.3 GHz
        return {band: (top - spacing * band - 0.3, top - spacing * band)
                for band in [0, tuning.BANDS - 1, *range(first, last + 1)]}

    def test_first_bands_reach_the_range_with_one_more_each_side(self):
        # f at fine 0 is under 4.5 GHz from band 10; f at fine 1023 is over 3.0 GHz up to band 29
        self.assertEqual(tuning.first_bands(ENDS), list(range(9, 31)))

    def test_bracketed_run_needs_nothing_more(self):
        # band 20 starts at 4.7 GHz, above the range; band 45 ends at 2.5 GHz, below it
        self.assertEqual(tuning.more_bands(self.run_of(20, 45)), [])

    def test_run_too_high_widens_downwards_only(self):
        # band 25 starts at 4.2 GHz, inside the range, so band 24 comes next
        self.assertEqual(tuning.more_bands(self.run_of(25, 45)), [24])

    def test_run_too_low_widens_upwards_only(self):
        # band 35 ends at 3.5 GHz, inside the range, so band 36 comes next
        self.assertEqual(tuning.more_bands(self.run_of(20, 35)), [36])

    def test_gap_in_the_run_raises(self):
        table = self.run_of(20, 45)
        del table[30]
        with self.assertRaises(ValueError):
            tuning.more_bands(table)


GM_CELL = """.subckt gm_cell inp inn outp outn rail vdd vss
N1 outp inp vss vss nmos_lvt l=21n nfin=4
.ends
"""
OSCILLATOR = """.subckt dorilo_osc a_p a_n b_p b_n vdd vss
xgm1 a_p a_n b_p b_n supply_a vdd vss gm_cell
xgm2 b_p b_n a_n a_p
+ supply_b vdd vss gm_cell
xneg a_p a_n supply_b vss neg_res
.ends
"""


class RailNets(unittest.TestCase):
    def test_rails_follow_the_gm_cell_port(self):
        self.assertEqual(tuning.rail_nets(OSCILLATOR, GM_CELL), ["supply_a", "supply_b"])

    def test_missing_rails_fail_clearly(self):
        cases = (
            (OSCILLATOR, GM_CELL.replace("gm_cell", "gm_block")),
            (OSCILLATOR, GM_CELL.replace(" rail ", " supply ")),
            (OSCILLATOR.replace("gm_cell", "other"), GM_CELL),
        )
        for oscillator, netlist in cases:
            with self.subTest(), self.assertRaises(BenchError):
                tuning.rail_nets(oscillator, netlist)


SETTINGS = {"header": "header.sp", "netlist": "cells.sp", "oscillator": "osc.spice",
            "vdd_defined": True, "vdd": 0.7, "present": set(), "rails": ["rail1", "rail2"]}


class Deck(unittest.TestCase):
    def test_codes_rails_and_stop(self):
        settings = dict(SETTINGS)
        times = tuning.schedule(3.1, 3.6, 0.97)
        text = tuning.deck(5, 0, times, settings)
        # band 5 is bits 0 and 2
        self.assertIn("vband0 band0 vss {vdd}", text)
        self.assertIn("vband1 band1 vss 0", text)
        self.assertIn("vband2 band2 vss {vdd}", text)
        self.assertIn("vfine9 fine9 vss 0", text)
        self.assertIn("wrdata tuning_band_05_fine0.dat swing common_a common_b v(xosc.rail1) v(xosc.rail2)", text)
        self.assertIn(f" {times['low_stop']:.6e} 0 ", text)
        self.assertNotIn(" 1k", text)
        self.assertNotIn("uic", text)
        self.assertIn("ven osc_en vss {vdd}", text)
        high = tuning.deck(5, tuning.FINE_TOP, times, settings)
        self.assertIn("vfine9 fine9 vss {vdd}", high)
        self.assertIn(f" {times['high_stop']:.6e} 0 ", high)

    def test_tank_held_at_the_measured_levels(self):
        settings = dict(SETTINGS)
        times = tuning.schedule(3.1, 3.6, 0.97)
        first = tuning.COMMON_V
        self.assertIn(f".ic v(a_p)={first + tuning.KICK_V / 2:.4g} v(a_n)={first - tuning.KICK_V / 2:.4g} "
                      f"v(b_p)={first:.4g} v(b_n)={first:.4g}", tuning.deck(5, 0, times, settings))
        settings["held"] = {0: (0.2314, 0.22, 0.225), tuning.FINE_TOP: (0.24, 0.23, 0.235)}
        self.assertIn(".ic v(a_p)=0.3357 v(a_n)=0.1043 v(b_p)=0.225 v(b_n)=0.225", tuning.deck(5, 0, times, settings))
        self.assertIn(".ic v(a_p)=0.35 v(a_n)=0.11 v(b_p)=0.235 v(b_n)=0.235",
                      tuning.deck(5, tuning.FINE_TOP, times, settings))
        # the last try moves both common modes
        self.assertIn(".ic v(a_p)=0.3367 v(a_n)=0.1053 v(b_p)=0.226 v(b_n)=0.226",
                      tuning.deck(5, 0, times, settings, "itl1=500", 1e-3))

    def test_trim_plates_are_held_with_the_samplers_only(self):
        times = tuning.schedule(3.1, 3.6, 0.97)
        self.assertNotIn("trim0", tuning.deck(5, 0, times, SETTINGS))
        text = tuning.deck(5, 0, times, {**SETTINGS, "present": {"sampler"}})
        self.assertIn("v(xsampler_a.trim0)=0", text)
        self.assertIn("v(xsampler_b.trim3)=0", text)


class OperatingPointTable(unittest.TestCase):
    # the layout of ngspice's table, as it prints it before a transient
    LOG = ("Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n--------------------------\n\n"
           "Node                                   Voltage\n----                                   -------\n"
           "vss                                          0\nxosc.xbias.nd1                        0.3125\n"
           "xosc.xreg.vfb                         0.34\nvdd#branch                         -0.0014\n\n"
           "xosc.late                             0.1\n")

    def test_the_subcircuit_nodes_are_read(self):
        self.assertEqual(tuning.operating_point(self.LOG), {"xosc.xbias.nd1": 0.3125, "xosc.xreg.vfb": 0.34})

    def test_a_log_without_the_table_gives_nothing(self):
        self.assertEqual(tuning.operating_point("Initial Transient Solution\nend_time = 1e-9\n"), {})


class OperatingPointTries(unittest.TestCase):
    def setUp(self):
        import tempfile
        self.folder = Path(tempfile.mkdtemp())
        self.original = tuning.spice.run
        self.options = []

    def tearDown(self):
        tuning.spice.run = self.original

    def fake(self, logs):
        def run(path, stop):
            log = logs[len(self.options)]
            self.options.append(Path(path).read_text())
            Path(path).with_suffix(".log").write_text(log)
            reason = tuning.spice.abort_reason(log)
            if reason:
                raise BenchError(f"{Path(path).name}: {reason}")
            return log, 1.0
        tuning.spice.run = run

    def test_a_warning_in_the_operating_point_runs_again(self):
        warned = "Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\n"
        clean = "Initial Transient Solution\nend_time = 1e-9\n"
        self.fake([warned, warned, clean])
        text, _ = tuning.run_from_operating_point(self.folder / "d.sp", lambda options, shift, guided: f"{options} {shift:g}", 1e-9)
        self.assertEqual(self.options, [f"{options} {shift:g}" for options, shift, _ in tuning.OPERATING_POINT_TRIES])
        self.assertEqual(text, clean)

    def test_a_failure_after_the_operating_point_does_not(self):
        late = "Initial Transient Solution\ndoAnalyses: TRAN: Timestep too small; time = 1e-11\n"
        self.fake([late])
        with self.assertRaises(BenchError):
            tuning.run_from_operating_point(self.folder / "d.sp", lambda options, shift, guided: options, 1e-9)
        self.assertEqual(len(self.options), 1)

    def test_the_last_try_fails_the_run(self):
        warned = "Warning: singular matrix:  check node x\n"
        self.fake([warned] * len(tuning.OPERATING_POINT_TRIES))
        with self.assertRaises(BenchError):
            tuning.run_from_operating_point(self.folder / "d.sp", lambda options, shift, guided: options, 1e-9)
        self.assertEqual(len(self.options), len(tuning.OPERATING_POINT_TRIES))


class RunFailures(unittest.TestCase):
    def setUp(self):
        import tempfile
        self.folder = Path(tempfile.mkdtemp())
        self.settings = {**SETTINGS, "rails": ["rail1"], "folder": self.folder, "log": lambda text: None}
        self.runs = 0
        self.original = tuning.spice.run

    def tearDown(self):
        tuning.spice.run = self.original

    def fake_run(self, reason=None):
        def run(path, stop):
            self.runs += 1
            if reason:
                Path(path).with_suffix(".log").write_text(f"Initial Transient Solution\n{reason}\n")
                raise BenchError(f"{Path(path).name}: ngspice exited with 1: {reason}")
            code = tuning.FINE_TOP if "fine1023" in Path(path).name else 0
            time, swing, rail = record(3.3, stop_ns=stop * 1e9 + 0.01)
            with open(self.folder / tuning.data_name(7, code), "w") as handle:
                for row in zip(time, swing, rail * 0.4, rail * 0.41, rail):
                    handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
            return "", 1.0
        tuning.spice.run = run

    def test_clean_run_gives_both_codes(self):
        self.fake_run()
        low, high, cpu = tuning.run_band(7, 3.2, 3.4, 0.97, self.settings)
        self.assertAlmostEqual(low["ghz"], 3.3, places=3)
        self.assertAlmostEqual(high["ghz"], 3.3, places=3)
        self.assertAlmostEqual(low["commons_v"][0], 0.22, places=3)
        self.assertEqual(self.runs, 2)
        self.assertEqual(cpu, 2.0)

    def test_later_bands_start_at_the_measured_levels(self):
        self.fake_run()
        self.settings.update({"res_scale": 1.0, "cap_scale": 1.0})
        tuning.measure_band(7, {6: (3.35, 3.9), 8: (3.25, 3.8)}, self.settings, lambda text: None)
        for code in (0, tuning.FINE_TOP):
            peak, common_a, common_b = self.settings["held"][code]
            self.assertAlmostEqual(peak, 0.25, places=3)
            self.assertAlmostEqual(common_a, 0.22, places=3)
            self.assertAlmostEqual(common_b, 0.2255, places=3)

    def test_an_abort_fails_the_band_without_a_second_run(self):
        for reason in ("doAnalyses: TRAN: Timestep too small; time = 2e-09", "Error: singular matrix"):
            with self.subTest(reason=reason):
                self.runs = 0
                self.fake_run(reason)
                with self.assertRaises(BenchError) as caught:
                    tuning.run_band(7, 3.2, 3.4, 0.97, self.settings)
                self.assertEqual(self.runs, 1)
                self.assertIn("band 7", str(caught.exception))
                self.assertIn(reason.split(";")[0].split(": ")[-1], str(caught.exception))


class SwingRunCode(unittest.TestCase):
    def test_band_centred_on_the_target(self):
        # 3.5 GHz: band 1 holds it at 0.375 of its span, band 0 misses it, band 2 misses it
        self.assertEqual(tuning.am_pm_code(TABLE, 3.5), (1, round(1023 * 0.375)))
        # 3.7 GHz: band 0 at 0.1, band 1 at 0.625; band 1 is nearer its middle
        self.assertEqual(tuning.am_pm_code(TABLE, 3.7)[0], 1)

    def test_target_outside_every_band(self):
        self.assertIsNone(tuning.am_pm_code(TABLE, 5.0))

    def test_deck_holds_then_kicks(self):
        settings = {"header": "h.sp", "netlist": "n.sp", "oscillator": "o.sp", "vdd_defined": True,
                    "present": {"inj_switch"}}
        text, kick_at, stop = tuning.am_pm_deck(4, 600, 4.5, settings)
        self.assertIn("vpulse inj_pulse vss pwl(0 {vdd}", text)
        self.assertNotIn("uic", text)
        self.assertIn("ikick a_n a_p pulse(", text)
        self.assertGreater(kick_at, tuning.AM_PM_HOLD_S)
        self.assertAlmostEqual((stop - kick_at) * 4.5e9, tuning.AM_PM_CYCLES, delta=0.05)
        # fine 600 is 1001011000 in binary
        for bit in range(10):
            self.assertIn(f"vfine{bit} fine{bit} vss {'{vdd}' if 600 >> bit & 1 else 0}", text)


if __name__ == "__main__":
    unittest.main()
