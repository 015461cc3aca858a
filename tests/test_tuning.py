import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tuning  # noqa: E402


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
                      {"0": (3.6, 4.6), 1: (3.2, 4.0)}):
            with self.subTest(table=table), self.assertRaises(ValueError):
                tuning.band_figures(table)

    def test_no_pair_in_the_window_raises(self):
        with self.assertRaises(ValueError):
            tuning.least_overlap({0: (1.0, 1.5), 1: (1.4, 2.0)})


class Measures(unittest.TestCase):
    LOG = "\n".join([
        "low_start           =  4.000000e-09",
        "low_middle          =  5.000000e-09",
        "low_end             =  6.000000e-09",
        "low_peak            =  2.000000e-01 at=  5.5e-09",
        "high_start          =  1.000000e-08",
        "high_middle         =  1.050000e-08",
        "high_end            =  1.100000e-08",
        "high_peak           =  1.900000e-01 at=  1.05e-08",
        "end_time = 1.200000e-08",
    ])

    def test_parse(self):
        values = tuning.parse_measures(self.LOG)
        self.assertEqual(values["low_middle"], 5e-9)
        self.assertEqual(values["high_peak"], 0.19)
        self.assertEqual(values["end_time"], 1.2e-8)

    def test_missing_measure_raises(self):
        with self.assertRaises(ValueError):
            tuning.parse_measures(self.LOG.replace("high_end", "high_ending"))

    def test_garbled_measure_raises(self):
        with self.assertRaises(ValueError):
            tuning.parse_measures(self.LOG.replace("1.100000e-08", "nan"))

    def test_window_frequency(self):
        # Ten periods of 0.2 ns: 5 GHz, not 2.5 or 10.
        self.assertAlmostEqual(tuning.window_frequency(1e-9, 2e-9, 3e-9), 5.0, places=9)

    def test_unsettled_window_raises(self):
        with self.assertRaises(ValueError):
            tuning.window_frequency(1e-9, 2e-9, 3.05e-9)

    def test_crossings_out_of_order_raise(self):
        with self.assertRaises(ValueError):
            tuning.window_frequency(3e-9, 2e-9, 1e-9)



class BandSelection(unittest.TestCase):
    def run_of(self, first, last, spacing=0.1, top=7.0):
        # band code up moves f down by `spacing` GHz; each band spans 0.3 GHz
        return {band: (top - spacing * band - 0.3, top - spacing * band)
                for band in [0, tuning.BANDS - 1, *range(first, last + 1)]}

    def test_bracketed_run_needs_nothing_more(self):
        # band 20 starts at 4.7 GHz, above the range; band 45 ends at 2.5 GHz, below it
        table = self.run_of(20, 45)
        self.assertEqual(tuning.more_bands(table), [])

    def test_run_too_high_widens_downwards_only(self):
        # band 25 starts at 4.2 GHz, inside the range, so bands 21 to 24 come next
        table = self.run_of(25, 45)
        self.assertEqual(tuning.more_bands(table), [21, 22, 23, 24])

    def test_run_too_low_widens_upwards_only(self):
        # band 35 ends at 3.5 GHz, inside the range, so bands 36 to 39 come next
        table = self.run_of(20, 35)
        self.assertEqual(tuning.more_bands(table), [36, 37, 38, 39])

    def test_gap_in_the_run_raises(self):
        table = self.run_of(20, 45)
        del table[30]
        with self.assertRaises(ValueError):
            tuning.more_bands(table)

    def test_first_bands_hold_both_ends(self):
        bands = tuning.first_bands(1.0, 1.0)
        self.assertIn(0, bands)
        self.assertIn(tuning.BANDS - 1, bands)
        inner = [band for band in bands if 0 < band < tuning.BANDS - 1]
        self.assertEqual(inner, list(range(inner[0], inner[-1] + 1)))


if __name__ == "__main__":
    unittest.main()
