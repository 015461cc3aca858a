import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import buffer  # noqa: E402
import measure  # noqa: E402


def edges(time, value, level=0.35):
    return measure.crossings(time, value, level, 1), measure.crossings(time, value, level, -1)


def square_wave(duty, period=1e-9, cycles=14, edge=20e-12, vdd=0.7, start=0.1e-9):
    time = [0.0]
    value = [0.0]
    for k in range(cycles):
        rise = start + k * period
        fall = rise + duty * period
        time += [rise, rise + edge, fall, fall + edge]
        value += [0.0, vdd, vdd, 0.0]
    time.append(start + cycles * period)
    value.append(0.0)
    return np.array(time), np.array(value)


class Duty(unittest.TestCase):
    def test_known_duty(self):
        time, value = square_wave(0.375)
        rising, falling = edges(time, value)
        self.assertAlmostEqual(buffer.duty_pct(rising, falling, 12), 37.5, places=6)

    def test_low_duty_is_not_its_complement(self):
        time, value = square_wave(0.30)
        rising, falling = edges(time, value)
        duty = buffer.duty_pct(rising, falling, 10)
        self.assertAlmostEqual(duty, 30.0, places=6)

    def test_extra_falling_crossing_raises(self):
        time, value = square_wave(0.4)
        rising, falling = edges(time, value)
        with self.assertRaises(ValueError):
            buffer.duty_pct(rising, np.sort(np.concatenate([falling, rising[3:4] + 1e-12])), 12)

    def test_too_few_cycles_raise(self):
        time, value = square_wave(0.5, cycles=5)
        rising, falling = edges(time, value)
        with self.assertRaises(ValueError):
            buffer.duty_pct(rising, falling, 10)
        with self.assertRaises(ValueError):
            buffer.duty_pct([], [], 10)

    def test_clock_check(self):
        time, value = square_wave(0.5)
        rising, _ = edges(time, value)
        buffer.check_clock(time, value, 0.7, rising, 1e9, 12)
        with self.assertRaises(ValueError):
            buffer.check_clock(time, value, 0.7, rising, 2e9, 12)
        with self.assertRaises(ValueError):
            buffer.check_clock(time, 0.25 + 0.3 * value, 0.7, rising, 1e9, 12)


class Spread(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for duties in ([48.0, 50.5, 51.5], [51.5, 50.5, 48.0]):
            low, high, sigma = buffer.spread(duties)
            self.assertEqual(low, 48.0)
            self.assertEqual(high, 51.5)
            self.assertAlmostEqual(sigma, np.std([48.0, 50.5, 51.5], ddof=1))

    def test_missing_or_garbled_input_raises(self):
        for duties in ([], [50.0], [50.0, np.nan], [[50.0, 51.0]]):
            with self.assertRaises(ValueError):
                buffer.spread(duties)


def tank(frequency, cycles, step=1e-12, amplitude=0.08, chirp=0.0):
    time = np.arange(0.0, cycles / frequency, step)
    phase = 2 * np.pi * frequency * (time + 0.5 * chirp * time ** 2 * frequency)
    return time, 0.3 + amplitude * np.sin(phase), 0.3 - amplitude * np.sin(phase)


def nominal(band):
    return (0.04 + 0.005 * band) ** -0.5 * 1e9


class WindowFrequency(unittest.TestCase):
    def test_known_frequency(self):
        time, positive, negative = tank(4.5e9, 12)
        frequency = buffer.window_frequency(time, positive, negative, 0.3e-9, 2.5e-9)
        self.assertAlmostEqual(frequency / 4.5e9, 1.0, delta=1e-4)

    def test_moving_frequency_fails(self):
        time, positive, negative = tank(4.5e9, 12, chirp=0.03)
        with self.assertRaises(ValueError):
            buffer.window_frequency(time, positive, negative, 0.3e-9, 2.5e-9)

    def test_stopped_tank_fails(self):
        time, positive, negative = tank(4.5e9, 12, amplitude=0.01)
        with self.assertRaises(ValueError):
            buffer.window_frequency(time, positive, negative, 0.3e-9, 2.5e-9)

    def test_short_window_or_record_fails(self):
        time, positive, negative = tank(4.5e9, 12)
        with self.assertRaises(ValueError):
            buffer.window_frequency(time, positive, negative, 0.3e-9, 0.9e-9)
        with self.assertRaises(ValueError):
            buffer.window_frequency(time, positive, negative, 0.3e-9, 5e-9)


class Choose(unittest.TestCase):
    def test_middle_of_the_span_wins(self):
        spans = {2: (4.30e9, 4.60e9), 1: (4.45e9, 4.75e9), 3: (4.10e9, 4.40e9)}
        band, fine = buffer.choose(spans, 4.5e9)
        self.assertEqual(band, 2)
        self.assertEqual(fine, round(1023 * 2 / 3))
        band, fine = buffer.choose(dict(reversed(list(spans.items()))), 4.5e9)
        self.assertEqual((band, fine), (2, round(1023 * 2 / 3)))

    def test_directions(self):
        spans = {5: (4.0e9, 4.2e9), 6: (3.9e9, 4.1e9)}
        self.assertEqual(buffer.choose(spans, 4.5e9), ("higher", None))
        self.assertEqual(buffer.choose(spans, 3.5e9), ("lower", None))
        self.assertEqual(buffer.next_bands(spans, "higher"), [2, 3, 4])
        self.assertEqual(buffer.next_bands(spans, "lower"), [7, 8, 9])
        self.assertEqual(buffer.next_bands({1: (4.0e9, 4.2e9)}, "higher"), [0])
        self.assertEqual(buffer.next_bands({0: (4.0e9, 4.2e9)}, "higher"), [])

    def test_unmeasured_bands_between(self):
        spans = {27: (4.85e9, 5.6e9), 28: (4.7e9, 5.5e9), 29: (4.6e9, 5.4e9),
                 51: (3.2e9, 3.7e9), 52: (3.1e9, 3.6e9), 53: (3.0e9, 3.5e9)}
        choice, fine = buffer.choose(spans, 4.5e9)
        self.assertEqual((choice, fine), (("after", 29, 51), None))
        self.assertEqual(buffer.next_bands(spans, choice), [30, 31, 32])
        choice, _ = buffer.choose(spans, 3.75e9)
        self.assertEqual(choice, ("before", 29, 51))
        self.assertEqual(buffer.next_bands(spans, choice), [48, 49, 50])
        self.assertEqual(buffer.next_bands(spans, ("after", 29, 31)), [30])
        self.assertEqual(buffer.next_bands(spans, ("before", 29, 31)), [30])

    def test_gap_or_garbled_span_fails(self):
        with self.assertRaises(ValueError):
            buffer.choose({0: (4.6e9, 4.7e9), 1: (4.3e9, 4.45e9)}, 4.5e9)
        with self.assertRaises(ValueError):
            buffer.choose({0: (4.6e9, 4.4e9)}, 4.5e9)
        with self.assertRaises(ValueError):
            buffer.choose({}, 4.5e9)

    def test_refine(self):
        self.assertEqual(buffer.refine(500, 4.4e9, 4.5e9, 4.2e9, 4.6e9), 500 + round(100 * 523 / 200))
        self.assertEqual(buffer.refine(500, 4.6e9, 4.5e9, 4.2e9, 4.8e9), 500 - round(100 * 500 / 400))
        self.assertEqual(buffer.refine(1000, 4.4e9, 4.5e9, 4.2e9, 4.45e9), 1023)


class Plan(unittest.TestCase):
    def test_band_estimate(self):
        # 1/f^2 linear in the band code
        table = {band: (0.04 + 0.005 * band) ** -0.5 * 1e9 for band in (0, 8, 16, 32)}
        target = (0.04 + 0.005 * 11) ** -0.5 * 1e9
        self.assertEqual(buffer.band_estimate(table, target), 11)
        self.assertEqual(buffer.band_estimate(table, 10e9), 0)
        self.assertEqual(buffer.band_estimate(table, (0.04 + 0.005 * 40) ** -0.5 * 1e9), 40)
        self.assertEqual(buffer.band_estimate(table, 0.1e9), 63)
        self.assertEqual(buffer.first_bands(table, target), [10, 11, 12])
        self.assertEqual(buffer.first_bands(table, 10e9), [0, 1, 2])
        with self.assertRaises(ValueError):
            buffer.band_estimate({0: 4e9, 8: 5e9}, 4.5e9)
        with self.assertRaises(ValueError):
            buffer.band_estimate({0: 4e9}, 4.5e9)


    def test_recentred(self):
        table = {band: (0.04 + 0.005 * band) ** -0.5 * 1e9 for band in (0, 8, 16, 32)}
        spans = {band: (0.8 * nominal(band) / 1.02, 0.8 * nominal(band) * 1.02) for band in (10, 11, 12)}
        target = 0.8 * nominal(3)
        self.assertEqual(buffer.recentred(spans, table, target, "higher"), [2, 3, 4])
        spans = {band: (1.3 * nominal(band) / 1.02, 1.3 * nominal(band) * 1.02) for band in (10, 11, 12)}
        self.assertEqual(buffer.recentred(spans, table, 1.3 * nominal(20), "lower"), [19, 20, 21])
        # a scaled estimate that points back into the measured bands moves just past them
        spans = {band: (nominal(band) / 1.01, nominal(band) * 1.01) for band in (10, 11, 12)}
        self.assertEqual(buffer.recentred(spans, table, nominal(12) * 0.95, "lower"), [13, 14, 15])


    def test_top_frequency(self):
        table = {band: nominal(band) for band in (0, 8, 16, 32)}
        self.assertAlmostEqual(buffer.top_frequency(table, [5, 6, 7]), buffer.TOP_MARGIN * nominal(5), delta=1e3)
        self.assertAlmostEqual(buffer.top_frequency(table, [7, 5]), buffer.TOP_MARGIN * nominal(5), delta=1e3)


class Decks(unittest.TestCase):
    def test_code_sources(self):
        lines = buffer.code_sources([(0.0, 1, 0), (1e-9, 2, 1023)], 0.7)
        self.assertIn("vband0 band0 vss pwl(0 0.7 1.000000e-09 0.7 1.025000e-09 0)", lines)
        self.assertIn("vband1 band1 vss pwl(0 0 1.000000e-09 0 1.025000e-09 0.7)", lines)
        self.assertIn("vband5 band5 vss pwl(0 0)", lines)
        self.assertIn("vfine9 fine9 vss pwl(0 0 1.000000e-09 0 1.025000e-09 0.7)", lines)

    def test_code_sources_start_settled(self):
        lines = buffer.code_sources([(0.0, 1, 0)], 0.7)
        self.assertIn("ven osc_en vss {vdd}", lines)
        self.assertIn("vdd vdd vss {vdd}", lines)
        low = next(line for line in lines if line.startswith("vlow "))
        points = low[low.index("(") + 1:-1].split()
        self.assertEqual(set(points[1::2]), {"0"})
        self.assertEqual(len(points) // 2, buffer.BREAKPOINTS + 1)
        self.assertAlmostEqual(float(points[-2]), buffer.BREAKPOINTS * buffer.BREAKPOINT_S)

    def test_deck_starts_from_operating_point(self):
        text = buffer.deck("title", "header.sp", "circuit.sp", buffer.code_sources([(0.0, 1, 0)], 0.7), 5e-9,
                           4e-12, "wave.txt")
        self.assertIn(".ic v(a_p)=0.325 v(a_n)=0.275 v(xbuffer.z)=0", text)
        self.assertNotIn("uic", text)
        self.assertIn("gminsteps=0", text)
        self.assertIn("itl1=500", text)
        self.assertIn(".tran 4.0000e-12 5.000000e-09 0 4.0000e-12\n", text)


class FineBow(unittest.TestCase):
    def curve(self, place, bend, low=4.0e9, high=4.6e9):
        return low + (high - low) * (place + bend * place * (1 - place))

    def test_bend_read_back(self):
        code = 400
        measured = self.curve(code / buffer.FINE_TOP, 0.25)
        self.assertAlmostEqual(buffer.bend_of(code, measured, 4.0e9, 4.6e9), 0.25, places=6)

    def test_bend_unread_near_the_ends(self):
        self.assertIsNone(buffer.bend_of(50, 4.05e9, 4.0e9, 4.6e9))
        self.assertIsNone(buffer.bend_of(1000, 4.59e9, 4.0e9, 4.6e9))

    def test_bent_code_lands_on_the_straight_line_frequency(self):
        for straight in (100, 400, 700, 950):
            code = buffer.bent_code(straight, 0.25)
            wanted = 4.0e9 + 0.6e9 * straight / buffer.FINE_TOP
            self.assertLess(abs(self.curve(code / buffer.FINE_TOP, 0.25) - wanted), 0.6e9 / buffer.FINE_TOP)
            self.assertLessEqual(code, straight)

    def test_no_bend_keeps_the_code(self):
        self.assertEqual(buffer.bent_code(512, 0.0), 512)
        self.assertEqual(buffer.bent_code(0, 0.3), 0)
        self.assertEqual(buffer.bent_code(buffer.FINE_TOP, 0.3), buffer.FINE_TOP)


if __name__ == "__main__":
    unittest.main()
