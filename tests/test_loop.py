import math
import os
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import loop  # noqa: E402
from spice import BenchError  # noqa: E402


def tank_record(frequency, crossing, stop, points_per_cycle=200):
    """Differential tank voltage with a rising zero crossing at the given time."""
    time = np.arange(int(stop * frequency * points_per_cycle) + 1) / (frequency * points_per_cycle)
    value = 0.1 * np.sin(2 * math.pi * frequency * (time - crossing))
    return time, {f"v({loop.TANK_P})": value / 2 + 0.3, f"v({loop.TANK_N})": -value / 2 + 0.3}


class BandTest(unittest.TestCase):
    def frequencies(self, bands):
        # 1/f linear in the band: 7 GHz at band 0, 0.0066 per GHz a band
        return [1e9 / (1 / 7.0 + 0.0066 * band) for band in bands]

    def test_band_for_the_target(self):
        expected = round((0.25 - 1 / 7.0) / 0.0066)
        self.assertEqual(loop.choose_band(self.frequencies(loop.SEARCH_BANDS)), expected)

    def test_target_outside_the_bands(self):
        with self.assertRaises(BenchError):
            loop.choose_band(self.frequencies([30, 40, 50, 63]), [30, 40, 50, 63])

    def test_frequency_rising_with_band(self):
        with self.assertRaises(BenchError):
            loop.choose_band(self.frequencies(loop.SEARCH_BANDS)[::-1])


class FineTest(unittest.TestCase):
    def curve(self, fine):
        # concave, as the rail current's share falls: 3.9 GHz at 0 to about 4.1 at 1023
        return 3.9e9 + 0.3e9 * (1 - np.exp(-np.asarray(fine, dtype=float) / 800.0))

    def test_code_and_gain(self):
        code, gain = loop.fine_fit(self.curve(loop.SEARCH_FINES))
        expected = -800.0 * math.log(1 - 0.1 / 0.3)
        self.assertAlmostEqual(code, expected, delta=3.0)
        self.assertAlmostEqual(gain / (0.3e9 / 800.0 * math.exp(-expected / 800.0)), 1.0, delta=0.05)

    def test_target_above_the_band(self):
        self.assertEqual(loop.fine_fit(self.curve(loop.SEARCH_FINES) - 0.3e9), (None, None))

    def test_falling_curve(self):
        with self.assertRaises(BenchError):
            loop.fine_fit(self.curve(loop.SEARCH_FINES)[::-1])


class PresetTest(unittest.TestCase):
    def test_moved_against_the_lock_point(self):
        searched, preset = loop.preset_code({"code": 641.6, "gain": 286e3})
        self.assertEqual(searched, 642)
        offset = round(loop.SEARCH_RESOLUTION * loop.TARGET_HZ / 286e3)
        self.assertEqual(preset, 642 + offset)
        self.assertEqual(abs(preset - searched), 28)

    def test_outside_the_range(self):
        with self.assertRaises(BenchError):
            loop.preset_code({"code": 1020.0, "gain": 286e3})

    def test_tracking_step(self):
        self.assertEqual(loop.track_gain(286e3), 2)
        self.assertEqual(loop.track_gain(584e3), 1)
        self.assertEqual(loop.track_gain(2e6), 1)
        self.assertEqual(loop.track_gain(100e3), 8)

    def test_acquire_shift_reaches_the_span(self):
        for gain in (100e3, 286e3, 800e3):
            shift = loop.acquire_shift(gain)
            reach = 2 * (loop.track_gain(gain) << shift) * gain / loop.TARGET_HZ
            self.assertGreaterEqual(reach, loop.ACQUIRE_REACH)
            self.assertLess(reach, 2 * loop.ACQUIRE_REACH)
        first = [loop.track_gain(gain) << loop.acquire_shift(gain) for gain in (100e3, 800e3)]
        self.assertGreater(first[0], first[1])


class StartPhaseTest(unittest.TestCase):
    def test_late_and_early(self):
        # release at 10 ns, tank crossing 62.5 ps (90 degrees) after it, or before it
        time, waves = tank_record(4e9, 10.0625e-9, 12e-9)
        self.assertAlmostEqual(loop.start_phase(time, waves, 10e-9), 90.0, delta=0.2)
        time, waves = tank_record(4e9, 9.9375e-9, 12e-9)
        self.assertAlmostEqual(loop.start_phase(time, waves, 10e-9), -90.0, delta=0.2)
        time, waves = tank_record(4e9, 10.010e-9, 12e-9)
        self.assertAlmostEqual(loop.start_phase(time, waves, 10e-9), 14.4, delta=0.2)

    def test_no_crossing_after_release(self):
        time, waves = tank_record(4e9, 1.01e-9, 2e-9)
        with self.assertRaises(BenchError):
            loop.start_phase(time, waves, 1.9e-9)


class ScheduleTest(unittest.TestCase):
    def test_windows(self):
        changes, windows = loop.search_windows(4)
        self.assertEqual(len(changes), 4)
        self.assertEqual(changes[0], 0.0)
        for change, (start, stop) in zip(changes, windows):
            self.assertAlmostEqual(stop - start, loop.PERIOD)
            self.assertGreaterEqual(start - change, min(loop.STEP_SETTLE_S, loop.BAND_START_S) - 1e-15)
        for (_, stop), change in zip(windows, changes[1:]):
            self.assertGreater(change, stop)

    def test_control_source(self):
        lines = loop.control_source("fine3", [(0.0, 1), (2e-9, 1), (5e-9, 0)], 0.7)
        self.assertEqual(lines[0], "vfine3 fine3_inverted 0 pwl(0 0 5.000000e-09 0 5.020000e-09 0.7)")
        self.assertEqual(lines[1], f"xout_fine3 0 vdd fine3_inverted fine3 {loop.KIT_INVERTER}")
        # a low start holds the inverter's input high from the operating point on
        lines = loop.control_source("inj_en", [(0.0, 0), (3e-9, 1)], 0.7)
        self.assertEqual(lines[0], "vinj_en inj_en_inverted 0 pwl(0 0.7 3.000000e-09 0.7 3.020000e-09 0)")

    def test_first_pulse_edge(self):
        self.assertEqual(loop.first_pulse_edge(loop.REFERENCE_DELAY_S), 2)

    def test_bits(self):
        self.assertEqual(loop.bits(0b1000000001, 10), [1, 0, 0, 0, 0, 0, 0, 0, 0, 1])
        self.assertEqual(loop.bits(21, 6), [1, 0, 1, 0, 1, 0])


class SearchRunTest(unittest.TestCase):
    class Runner:
        """Stands in for the search deck: the tank runs at a frequency set by the fine code."""
        settings = {"vdd": 0.7}

        def __init__(self):
            self.calls = []

        def search_run(self, tag, schedule, end, ref_delay, pulse=True):
            self.calls.append((schedule, end, pulse))
            step = 1.0 / (4.2e9 * 200)
            time = np.arange(int(end / step) + 1) * step
            frequency = np.full(time.size, 3.9e9)
            for change, _, fine in schedule:
                frequency[time >= change] = 3.9e9 + 300e3 * fine
            phase = 2 * math.pi * np.cumsum(frequency) * step
            value = 0.1 * np.sin(phase)
            return time, {f"v({loop.TANK_P})": value / 2 + 0.3, f"v({loop.TANK_N})": -value / 2 + 0.3}, None

    def test_fine_runs_each_from_the_start(self):
        runner = self.Runner()
        frequencies = loop.fine_runs(runner, 10)
        expected = 3.9e9 + 300e3 * np.array(loop.SEARCH_FINES)
        np.testing.assert_allclose(frequencies, expected, rtol=5e-4)
        self.assertEqual(len(runner.calls), len(loop.SEARCH_FINES))
        for (schedule, end, pulse), fine in zip(runner.calls, loop.SEARCH_FINES):
            self.assertEqual(schedule, [(0.0, 10, fine)])
            self.assertFalse(pulse)
            self.assertGreater(end, loop.START_SETTLE_S + loop.PERIOD)

    def test_unequal_codes_in_both_orders(self):
        runner = self.Runner()
        fines = (700, 100)
        frequencies = loop.fine_runs(runner, 10, fines)
        self.assertGreater(frequencies[0], frequencies[1])
        np.testing.assert_allclose(frequencies, 3.9e9 + 300e3 * np.array(fines), rtol=5e-4)

    def test_run_too_short(self):
        class Short(self.Runner):
            def search_run(self, tag, schedule, end, ref_delay, pulse=True):
                return super().search_run(tag, schedule, loop.START_SETTLE_S, ref_delay, pulse)
        with self.assertRaises(BenchError):
            loop.fine_runs(Short(), 10)


class PulseEnableTest(unittest.TestCase):
    def enable_and_pulse(self, end):
        runner = object.__new__(loop.Runner)
        runner.settings = {"vdd": 0.7, "corner": "tt", "analog": Path("analog"), "header": "h", "netlist": "n"}
        runner.kit_cells = Path("kit_cells.sp")
        captured = {}

        def simulate(tag, lines, stop, probes):
            captured["lines"] = lines
            return None, None
        runner.simulate = simulate
        _, _, pulse_edge = runner.search_run("bands", [(0.0, 0, 512)], end, loop.REFERENCE_DELAY_S)
        source = next(line for line in captured["lines"] if line.startswith("vinj_en "))
        rise = float(source.split("pwl(")[1].split()[2])
        return rise, pulse_edge

    def test_pulse_at_the_first_edge_after_the_enable(self):
        edges = loop.reference_edges(loop.REFERENCE_DELAY_S, 10)
        # last window ending long before an edge, then just before one
        for end in (edges[4] - 2.5e-9, edges[4] - 0.5e-9):
            rise, pulse_edge = self.enable_and_pulse(end)
            self.assertGreaterEqual(rise, end - 1e-15)
            self.assertGreaterEqual(pulse_edge - end, loop.PULSE_AFTER_WINDOW_S)
            previous = edges[edges < pulse_edge][-1]
            self.assertGreater(rise, previous)
            self.assertLess(rise, pulse_edge)


class LevelTest(unittest.TestCase):
    def test_reset_levels(self):
        levels = loop.reset_levels(32, 512)
        self.assertEqual(set(levels), set(loop.LOGIC_OUTPUTS + loop.LOGIC_FLAGS))
        self.assertEqual(levels["band5"], 1)
        self.assertEqual(sum(levels[f"band{bit}"] for bit in range(6)), 1)
        self.assertEqual(levels["fine9"], 1)
        self.assertEqual(sum(levels[f"fine{bit}"] for bit in range(10)), 1)
        self.assertEqual((levels["osc_en"], levels["inj_en"], levels["gate"], levels["locked"]), (1, 0, 0, 0))

    def test_mask_is_the_complement_of_the_reset_word(self):
        levels = loop.reset_levels(32, 512)
        # osc_en, inj_en, gate, width 10, trim 1000, hold, band 32, fine 512, div_p 1000, div_s, div_sync
        word = int("1" "0" "0" "10" "1000" "0" "100000" "1000000000" "1000" "0" "1", 2)
        self.assertEqual(loop.true_mask(loop.LOGIC_OUTPUTS, levels), word ^ 0xFFFFFFFF)
        self.assertEqual(loop.true_mask(loop.LOGIC_FLAGS, levels), 0b111)

    def test_bridges_follow_the_levels(self):
        levels = loop.reset_levels(5, 3)
        lines = loop.logic_lines(Path("logic.vvp"), 0.7, levels)
        plain = next(line for line in lines if line.startswith("alogic_out "))
        true = next(line for line in lines if line.startswith("alogic_out_true "))
        self.assertIn("band0_inverted", plain)
        self.assertIn("band1_inverted", true)
        self.assertIn("fine1_inverted", plain)
        self.assertIn("fine2_inverted", true)
        self.assertIn("locked_inverted", true)
        self.assertIn("osc_en_inverted", plain)
        self.assertNotIn("osc_en_inverted", true)
        model = next(line for line in lines if line.startswith(".model logic_out_true "))
        self.assertIn("out_low=0.7 out_high=0", model)


class CheckTest(unittest.TestCase):
    def result(self, **changes):
        good = {"start_error_deg": 89.0, "past_lock": 22, "slope": 0.1, "wrong_decisions": 0, "decisions": 9,
                "dead_band": (-0.5e-12, 5.5e-12), "steady_ups": 2, "steady_downs": 3,
                "final_code": 645}
        good.update(changes)
        return good

    def test_good_run(self):
        self.assertEqual(loop.check(self.result(), 90.0, 642, 670), [])

    def test_each_failure(self):
        self.assertEqual(len(loop.check(self.result(start_error_deg=86.5), 90.0, 642, 670)), 1)
        self.assertEqual(len(loop.check(self.result(start_error_deg=-88.0), 90.0, 642, 670)), 1)
        self.assertEqual(len(loop.check(self.result(start_error_deg=-88.0), -90.0, 642, 670)), 0)
        self.assertEqual(len(loop.check(self.result(past_lock=19), 90.0, 642, 670)), 1)
        self.assertEqual(len(loop.check(self.result(slope=-0.31), 90.0, 642, 670)), 1)
        self.assertEqual(len(loop.check(self.result(wrong_decisions=1), 90.0, 642, 670)), 1)
        self.assertEqual(len(loop.check(self.result(steady_ups=0), 90.0, 642, 670)), 1)
        self.assertEqual(len(loop.check(self.result(steady_downs=0), 90.0, 642, 670)), 1)
        # the tracker must come back more than half the way from the preset
        self.assertEqual(len(loop.check(self.result(final_code=657), 90.0, 642, 670)), 1)
        self.assertEqual(len(loop.check(self.result(final_code=627), 90.0, 642, 670)), 1)
        self.assertEqual(len(loop.check(self.result(final_code=630), 90.0, 642, 670)), 0)


if __name__ == "__main__":
    unittest.main()
