import contextlib
import io
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import injection  # noqa: E402
from spice import BenchError  # noqa: E402

PERIOD = 1 / 4.5e9


def tank(time, phase_deg, amplitude=0.17, frequency=4.5e9):
    return amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase_deg))


class PhaseFit(unittest.TestCase):
    def test_period_and_crossing(self):
        crossings = 1e-9 + PERIOD * np.arange(10)
        period, first = injection.rising_fit(crossings, 0.9e-9, 2.9e-9)
        self.assertAlmostEqual(period / PERIOD, 1.0, places=9)
        self.assertAlmostEqual(first, 1e-9, delta=1e-16)

    def test_too_few_crossings_fail(self):
        with self.assertRaises(ValueError):
            injection.rising_fit([1e-9, 1.2e-9, 1.4e-9], 0, 2e-9)

    def test_phase_is_positive_when_the_crossing_came_first(self):
        # a crossing 20 ps before the time is 32.4 degrees ahead at 4.5 GHz
        self.assertAlmostEqual(injection.phase_at(PERIOD, 1e-9, 1.02e-9), 32.4, places=6)
        self.assertAlmostEqual(injection.phase_at(PERIOD, 1.02e-9, 1e-9), -32.4, places=6)

    def test_correction_wraps(self):
        self.assertAlmostEqual(injection.correction(60.0, 10.0), 50.0)
        self.assertAlmostEqual(injection.correction(-170.0, 170.0), 20.0)
        # a reset onto the other polarity removes the error measured from the nearer crossing
        self.assertAlmostEqual(injection.correction(120.0, 180.0), -60.0)

    def test_fold(self):
        self.assertAlmostEqual(injection.fold(100.0), -80.0)
        self.assertAlmostEqual(injection.fold(-100.0), 80.0)
        self.assertAlmostEqual(injection.fold(45.0), 45.0)


class CurvePeaks(unittest.TestCase):
    def test_each_side_in_both_orders(self):
        errors = [-80, -40, 0, 40, 80]
        corrections = [-85.0, -45.0, -3.0, 35.0, 72.0]
        self.assertEqual(injection.curve_peaks(errors, corrections), (72.0, 85.0))
        self.assertEqual(injection.curve_peaks(errors[::-1], corrections[::-1]), (72.0, 85.0))

    def test_flipped_points_do_not_count(self):
        # -70 corrected by +140 ends at -210, the other polarity
        errors = [-70, -40, 0, 40]
        corrections = [140.0, -45.0, -3.0, 35.0]
        self.assertEqual(injection.curve_peaks(errors, corrections), (35.0, 45.0))
        # the same tank state written from the other polarity
        self.assertEqual(injection.curve_peaks([110, -40, 0, 40], corrections), (35.0, 45.0))

    def test_no_work_phase(self):
        errors = [-60, -20, 10, 30, 60]
        corrections = [-70.0, -20.0, -5.0, 15.0, 30.0]
        self.assertAlmostEqual(injection.no_work_phase(errors, corrections), 15.0)
        self.assertAlmostEqual(injection.no_work_phase(errors[::-1], corrections[::-1]), 15.0)
        with self.assertRaises(ValueError):
            injection.no_work_phase([10, 20], [5.0, 6.0])

    def test_one_sign_only_fails(self):
        with self.assertRaises(ValueError):
            injection.curve_peaks([10, 20], [5.0, 15.0])

    def test_empty_or_uneven_fails(self):
        with self.assertRaises(ValueError):
            injection.curve_peaks([], [])
        with self.assertRaises(ValueError):
            injection.curve_peaks([1, 2], [1.0])

    def test_predicted_edge(self):
        # every pulse: 90 degrees a period at N = 18 is 1.389%; three pulses in four periods take 3/4 of it
        self.assertAlmostEqual(injection.predicted_edge_pct(90.0, 180.0, False), 100 * 90 / (360 * 18), places=9)
        self.assertAlmostEqual(injection.predicted_edge_pct(90.0, 180.0, True), 0.75 * 100 * 90 / (360 * 18), places=9)
        # the pulse after a skip sees two periods of drift, so a reach of 60 degrees holds 30 a period
        self.assertAlmostEqual(injection.predicted_edge_pct(90.0, 60.0, True), 100 * 30 / (360 * 18), places=9)
        with self.assertRaises(ValueError):
            injection.predicted_edge_pct(0.0, 90.0)

    def test_iterated_edge(self):
        # a slope of one removes the whole error, so the edge is where the settled error leaves the points
        errors = np.linspace(-89.0, 89.0, 15)
        self.assertAlmostEqual(injection.iterated_edge_pct(errors, errors.copy(), 0.0, 1), 1.37, delta=0.015)
        self.assertAlmostEqual(injection.iterated_edge_pct(errors, errors.copy(), 0.0, -1), 1.37, delta=0.015)
        # a late side of slope 1.95 rings down by 5% a period, so only a small drift settles in time
        late = np.where(errors < 0, 1.95 * errors, errors)
        self.assertLess(injection.iterated_edge_pct(errors, late, 0.0, -1), 0.1)
        # on the high side the first error of -40 degrees is thrown to 38 plus one drift
        self.assertAlmostEqual(injection.iterated_edge_pct(errors, late, 0.0, 1), 0.78, delta=0.015)
        with self.assertRaises(ValueError):
            injection.iterated_edge_pct([0.0, 10.0], [0.0, 10.0], 0.0, 1)

    def test_first_pulse_move(self):
        # a first pulse near the flip moves the sweep to put it at zero error, folded by half a turn
        self.assertAlmostEqual(injection.first_pulse_move(-89.62), 89.62)
        self.assertAlmostEqual(injection.first_pulse_move(60.0), -60.0)
        self.assertEqual(injection.first_pulse_move(150.0), 0.0)
        self.assertAlmostEqual(injection.first_pulse_move(130.0), -130.0 + 180.0)
        self.assertEqual(injection.first_pulse_move(-20.0), 0.0)
        self.assertEqual(injection.first_pulse_move(25.0), 0.0)

    def test_gap_targets(self):
        errors = [-60, -40, -20, 0, 15, 70, 85]
        corrections = [-120.0, -70.0, -30.0, -5.0, 8.0, 12.0, 10.0]
        # the gap of 55 degrees gets four points 11 degrees apart; -20 to 0 and 0 to 15 are narrow
        self.assertEqual([round(value, 6) for value in injection.gap_targets(errors, corrections)],
                         [26.0, 37.0, 48.0, 59.0])
        # a flipped point does not close a gap
        self.assertEqual(len(injection.gap_targets(errors + [40], corrections + [150.0])), 4)
        self.assertEqual(injection.gap_targets([-20, 0, 20], [-30.0, -5.0, 10.0]), [])

    def test_fill_plan(self):
        # a curve of slope one leaves the tank at 0 after every pulse, and the first run's pulses
        # (aimed at -20, -40, -60, -75 and -90) came half a degree early
        errors = (20.0, -20.5, -40.5, -60.5, -75.5, 89.5)
        rows = [(error, error, 0.2, 0.2, 1.0, 0.0) for error in errors]
        shifts, aims = injection.fill_plan(rows, [30.0, 50.0], 0.0)
        self.assertEqual(aims, [30.0, 0.0, 50.0])
        for shift, aim in zip(shifts, aims):
            self.assertAlmostEqual(shift, aim + 0.5, places=6)

    def test_reach(self):
        errors = [-85, -70, -50, -20, 10, 40, 80]
        corrections = [-20.0, 140.0, -110.0, -30.0, 2.0, 30.0, 10.0]
        # -70 flips; walking up from 8 passes 80 and -85 (95 from the other polarity) before it
        self.assertEqual(injection.reach(errors, corrections, 8.0), (87.0, 58.0))
        self.assertEqual(injection.reach(errors[::-1], corrections[::-1], 8.0), (87.0, 58.0))
        # no flip on either side
        self.assertEqual(injection.reach([-60, 0, 60], [-70.0, 0.0, 40.0], 0.0), (90.0, 90.0))


class PulseCorrections(unittest.TestCase):
    def record(self, jumps, errors_deg):
        # a tank that jumps to a new phase at each release, with pulses 3 ns apart
        time = np.arange(0, 12e-9, 0.5e-12)
        vdd = 0.7
        starts = 2e-9 + 3e-9 * np.arange(len(jumps))
        releases = starts + 15e-12
        corners = []
        for start, release in zip(starts, releases):
            corners += [(start - 2e-12, 0), (start + 2e-12, vdd), (release - 2e-12, vdd), (release + 2e-12, 0)]
        pulse = np.interp(time, [0] + [t for t, _ in corners] + [time[-1]], [0] + [v for _, v in corners] + [0])
        phase = np.zeros_like(time)
        offset = errors_deg[0] - 360 * 4.5e9 * releases[0]
        for release, jump in zip(releases, jumps):
            phase[time >= release] -= jump
        signal = tank(time, offset + phase)
        return time, signal, pulse, vdd, starts

    def test_known_corrections(self):
        jumps = [40.0, -25.0, 70.0]
        time, signal, pulse, vdd, _ = self.record(jumps, [30.0])
        rows = injection.pulse_corrections(time, signal, pulse, vdd, 3, 0.0, time[-1])
        self.assertEqual(len(rows), 3)
        for row, jump in zip(rows, jumps):
            self.assertAlmostEqual(row[1], jump, delta=0.2)
            self.assertAlmostEqual(row[2], 0.17, delta=0.005)

    def test_strobe_step_is_not_counted(self):
        jumps = [40.0, 40.0, 40.0]
        time, signal, pulse, vdd, _ = self.record(jumps, [30.0])
        rows = injection.pulse_corrections(time, signal, pulse, vdd, 3, 5.0, time[-1])
        for row in rows:
            self.assertAlmostEqual(row[1], 35.0, delta=0.2)

    def test_phase_error_sign(self):
        time, signal, pulse, vdd, starts = self.record([0.0, 0.0, 0.0], [30.0])
        rows = injection.pulse_corrections(time, signal, pulse, vdd, 3, 0.0, time[-1])
        self.assertAlmostEqual(rows[0][0], 30.0, delta=0.2)

    def test_collapse_is_the_worst_pulse(self):
        rows = [(0, 0, 0.17, 0.17, 0.5, 5.0), (0, 0, 0.17, 0.17, 3.0, 80.0), (0, 0, 0.17, 0.17, 1.0, 40.0)]
        self.assertEqual(injection.collapse_pct(rows), 3.0)
        self.assertEqual(injection.collapse_pct(rows[::-1]), 3.0)
        with self.assertRaises(ValueError):
            injection.collapse_pct([])

    def test_missing_pulse_fails(self):
        time, signal, pulse, vdd, _ = self.record([10.0, 10.0, 10.0], [0.0])
        with self.assertRaises(BenchError):
            injection.pulse_corrections(time, signal, pulse, vdd, 4, 0.0, time[-1])


class LockCheck(unittest.TestCase):
    def test_locked_pattern_repeats(self):
        phases = [10, 40, 12, 11, 10, 41, 12, 11]
        self.assertAlmostEqual(injection.repeat_error(phases, 4, 1, 3), 1.0)
        self.assertAlmostEqual(injection.repeat_error(phases[:7], 4, 1, 2), 1.0)

    def test_slip_is_seen_in_both_orders(self):
        slipped = [10, 40, 12, 11, 10, 40, 192, 191]
        self.assertAlmostEqual(injection.repeat_error(slipped, 4, 1, 3), 180.0)
        early = [10, 40, 192, 11, 10, 40, 12, 11]
        self.assertAlmostEqual(injection.repeat_error(early, 4, 1, 3), 180.0)

    def test_wraps_across_zero(self):
        self.assertAlmostEqual(injection.repeat_error([0, 359, 0, 0, 0, 1, 0, 0], 4, 1, 3), 2.0)

    def test_short_record_fails(self):
        with self.assertRaises(ValueError):
            injection.repeat_error([1, 2, 3, 4, 5, 6], 4, 1, 3)


class HoldJudgement(unittest.TestCase):
    # every period injected: 8 settling cycles, then 16 judged
    def settled_record(self, tail):
        settling = [200.0, 120.0, 80.0, 60.0, 50.0, 45.0, 42.0, 40.5]
        return np.array(settling + list(tail))

    def test_held_phase_passes(self):
        wobble = 40.0 + 0.4 * np.array([1, -1] * 8)
        phases = self.settled_record(wobble)
        repeat, slope = injection.hold_figures(phases, 1)
        self.assertAlmostEqual(repeat, 0.8, places=9)
        self.assertAlmostEqual(slope, 0.0, places=9)
        self.assertTrue(injection.holds(repeat, slope))
        self.assertEqual(injection.settling_cycle(phases, 1), 5)

    def test_drift_of_half_a_degree_fails(self):
        for sign in (1, -1):
            phases = self.settled_record(40.0 + sign * 0.5 * np.arange(16))
            repeat, slope = injection.hold_figures(phases, 1)
            self.assertAlmostEqual(repeat, 0.5, places=9)
            self.assertAlmostEqual(slope, sign * 0.5, places=9)
            self.assertFalse(injection.holds(repeat, slope))

    def test_drift_across_zero_is_unwrapped(self):
        phases = self.settled_record(np.mod(356.0 + 0.5 * np.arange(16), 360.0))
        repeat, slope = injection.hold_figures(phases, 1)
        self.assertAlmostEqual(slope, 0.5, places=9)
        self.assertFalse(injection.holds(repeat, slope))

    def test_slip_fails_in_both_orders(self):
        tail = np.full(16, 40.0)
        late = tail.copy()
        late[12:] += 180.0
        early = tail.copy()
        early[:3] += 180.0
        for record in (late, early):
            phases = self.settled_record(record)
            repeat, slope = injection.hold_figures(phases, 1)
            self.assertAlmostEqual(repeat, 180.0)
            self.assertFalse(injection.holds(repeat, slope))
        self.assertIsNone(injection.settling_cycle(self.settled_record(late)[:21], 1))

    def test_limits_are_exact(self):
        self.assertTrue(injection.holds(3.0, 0.29))
        self.assertFalse(injection.holds(3.01, 0.0))
        self.assertFalse(injection.holds(0.0, 0.3))
        self.assertFalse(injection.holds(0.0, -0.3))

    def test_gated_pattern_repeats_one_period_later(self):
        pattern = np.array([40.0, 70.0, 44.0, 41.0] * 4)
        phases = self.settled_record(pattern)
        self.assertGreater(injection.hold_figures(phases, 1)[0], 20.0)
        repeat, slope = injection.hold_figures(phases, 4)
        self.assertAlmostEqual(repeat, 0.0)
        self.assertAlmostEqual(slope, 0.0)

    def test_short_or_garbled_record_fails(self):
        phases = self.settled_record(np.full(16, 40.0))
        with self.assertRaises(ValueError):
            injection.hold_figures(phases[:-1], 1)
        with self.assertRaises(ValueError):
            injection.hold_figures([], 1)
        garbled = phases.copy()
        garbled[15] = np.nan
        with self.assertRaises(ValueError):
            injection.hold_figures(garbled, 1)
        with self.assertRaises(ValueError):
            injection.hold_figures(phases, 1, cycles=6)
        with self.assertRaises(ValueError):
            injection.settling_cycle(garbled, 1)


class EdgeBracket(unittest.TestCase):
    def test_bisect_edge(self):
        self.assertEqual(injection.bisect_edge([0.5, 0.6], [0.8, 0.7]), (0.6, 0.7))
        self.assertEqual(injection.bisect_edge([0.6, 0.5], [0.7, 0.8]), (0.6, 0.7))
        # a lock beyond the first slip does not count
        self.assertEqual(injection.bisect_edge([0.5, 0.9], [0.7]), (0.5, 0.7))
        with self.assertRaises(ValueError):
            injection.bisect_edge([0.7], [0.6])
        with self.assertRaises(ValueError):
            injection.bisect_edge([], [0.6])


class FreeFrequency(unittest.TestCase):
    def crossings(self, step_deg):
        # 4.5 GHz that loses step_deg at the reference edge at 5.8 ns
        edge = 5.8e-9
        times = 3.4e-9 + PERIOD * np.arange(40)
        return np.where(times > edge + 20e-12, times + step_deg / 360 * PERIOD, times), edge

    def test_known_frequency_and_step(self):
        crossings, edge = self.crossings(36.0)
        whole, clear = injection.free_frequency(crossings, [edge], 3.5e-9, 4e-9)
        self.assertAlmostEqual(clear / 4.5e9, 1.0, places=9)
        step = injection.strobe_phase(whole, clear, 4e-9)
        self.assertAlmostEqual(step, 36.0, delta=0.5)

    def test_unsettled_tank_fails(self):
        times = 3.4e-9 + np.cumsum(PERIOD * (1 + 0.002 * np.arange(40) / 40))
        with self.assertRaises(ValueError):
            injection.free_frequency(times, [5.8e-9], 3.5e-9, 4e-9)

    def test_window_without_an_edge_fails(self):
        crossings, _ = self.crossings(0.0)
        with self.assertRaises(ValueError):
            injection.free_frequency(crossings, [9.8e-9], 3.5e-9, 4e-9)

    def test_fine_for(self):
        # a map that bends as a quadratic is read back exactly, where a line would be 20 codes off
        def bent(code):
            return 4.2e9 + 0.7e6 * code - 250.0 * code ** 2
        codes = (0, 512, 1023)
        hz = [bent(code) for code in codes]
        self.assertEqual(injection.fine_for(codes, hz, bent(300)), 300)
        self.assertEqual(injection.fine_for(codes, hz, bent(800)), 800)
        self.assertNotEqual(int(round(float(np.interp(bent(300), hz, codes)))), 300)
        # points that the locked runs add between the map codes
        codes = (0, 379, 389, 512, 1023)
        self.assertEqual(injection.fine_for(codes, [bent(code) for code in codes], bent(383)), 383)
        # two points give a line
        self.assertEqual(injection.fine_for((0, 512), (4.40e9, 4.50e9), 4.45e9), 256)
        self.assertIsNone(injection.fine_for((0, 512, 1023), (4.40e9, 4.50e9, 4.55e9), 4.6e9))
        self.assertIsNone(injection.fine_for((0, 512, 1023), (4.40e9, 4.50e9, 4.55e9), 4.3e9))
        with self.assertRaises(ValueError):
            injection.fine_for((0, 512, 1023), (4.5e9, 4.4e9, 4.6e9), 4.45e9)
        with self.assertRaises(ValueError):
            injection.fine_for((0, 512, 1023), (4.4e9, 4.5e9), 4.45e9)


class EdgeSearch(unittest.TestCase):
    def setUp(self):
        # the search reports each run on stderr
        quiet = contextlib.redirect_stderr(io.StringIO())
        quiet.__enter__()
        self.addCleanup(quiet.__exit__, None, None, None)

    class FakeBench:
        skip = False

        def __init__(self, edge_pct, side):
            self.edge = edge_pct
            self.side = side
            self.runs = 0

        def phases(self, detuning):
            if detuning < self.edge:
                return np.full(24, 40.0)
            return 40.0 + 20.0 * np.arange(24)

        def locked(self, tag, band, fine):
            self.runs += 1
            free = fine * 1e6
            return free, self.phases(100 * (free / injection.TARGET_HZ - 1) * self.side)

    class FakeTuning:
        def code(self, target_hz):
            return 1, int(round(target_hz / 1e6))

        def add(self, band, fine, hz):
            pass

    def test_edge_is_bracketed_on_each_side(self):
        for side in (1, -1):
            for edge in (0.62, 0.66, 0.75, 0.48):
                bench = self.FakeBench(edge, side)
                log = []
                held, lost = injection.edge_search(bench, self.FakeTuning(), side, 0.6, log)
                self.assertLess(held, edge)
                self.assertGreaterEqual(lost, edge)
                self.assertLessEqual(lost - held, 1.2 * injection.BRACKET_PCT + 1e-9)
                self.assertLessEqual(bench.runs, injection.LOCK_RUNS_MAX)
                self.assertEqual(len(log), bench.runs)

    def test_first_run_is_at_the_prediction(self):
        bench = self.FakeBench(0.62, 1)
        log = []
        injection.edge_search(bench, self.FakeTuning(), 1, 0.6, log)
        self.assertAlmostEqual(log[0][4], 0.6, delta=0.02)
        self.assertEqual(bench.runs, 2)

    def test_drift_is_not_lock(self):
        class Drifting(self.FakeBench):
            def phases(self, detuning):
                if detuning < self.edge:
                    return np.full(24, 40.0)
                return 40.0 + 0.5 * np.arange(24)
        bench = Drifting(0.62, 1)
        held, lost = injection.edge_search(bench, self.FakeTuning(), 1, 0.6, [])
        self.assertLess(held, 0.62)
        self.assertGreaterEqual(lost, 0.62)

    def test_lock_beyond_a_slip_is_not_the_edge(self):
        class Window(self.FakeBench):
            def phases(self, detuning):
                held = detuning < 0.5 or 0.62 < detuning < 0.7
                return np.full(24, 40.0) if held else 40.0 + 20.0 * np.arange(24)
        bench = Window(0.0, 1)
        held, lost = injection.edge_search(bench, self.FakeTuning(), 1, 0.6, [])
        self.assertLess(held, 0.5)
        self.assertLess(lost, 0.62)

    def test_no_lock_at_all_fails(self):
        bench = self.FakeBench(0.0, 1)
        with self.assertRaises(BenchError):
            injection.edge_search(bench, self.FakeTuning(), 1, 0.6, [])


class RunStart(unittest.TestCase):
    def deck(self, start=injection.START_OPTIONS):
        settings = {"vdd": 0.7, "header": Path("header.spice"), "netlist": Path("cells.spice")}
        controls = {"inj_en": injection.steady(0), "gate": injection.steady(0), **injection.width_controls()}
        return injection.deck_text(settings, Path("kit.sp"), "title", 4, 512, [5e-9], 2e-9, controls, 10e-9,
                                   "wave.txt", start=start).splitlines()

    def test_operating_point_with_the_tank_held(self):
        lines = self.deck()
        tran = [line for line in lines if line.startswith(".tran")]
        self.assertEqual(len(tran), 1)
        self.assertNotIn("uic", tran[0])
        self.assertIn("ven enable_source vss {vdd}", lines)
        self.assertIn(".ic v(a_p)=0.41 v(a_n)=0.19", lines)
        self.assertIn("itl1=500 rshunt=1e10", [line for line in lines if line.startswith(".options")][0])
        retry = [line for line in self.deck(injection.RETRY_START_OPTIONS) if line.startswith(".options")][0]
        self.assertIn("rshunt=1e8 gminsteps=0", retry)

    def test_retry_for(self):
        change, step, start = injection.retry_for("doAnalyses: TRAN:  Timestep too small", 2e-12, "a")
        self.assertEqual((step, start), (1e-12, "a"))
        gmin = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
        change, step, start = injection.retry_for(gmin, 2e-12, injection.START_OPTIONS)
        self.assertEqual((step, start), (2e-12, injection.RETRY_START_OPTIONS))
        # a second failure of the same kind, both steppings failed, or another error: no repeat
        self.assertIsNone(injection.retry_for(gmin, 2e-12, injection.RETRY_START_OPTIONS))
        self.assertIsNone(injection.retry_for(gmin + "Warning: source stepping failed", 2e-12, "a"))
        self.assertIsNone(injection.retry_for("Error: singular matrix", 2e-12, "a"))
        self.assertIsNone(injection.retry_for("", 2e-12, "a"))


class LockedReadings(unittest.TestCase):
    def tuning(self):
        tuning = injection.Tuning(None, 4)
        codes = np.array(injection.MAP_CODES, dtype=float)
        tuning.maps[4] = list(4.2e9 + 0.6e9 * codes / 1023 - 0.1e9 * (codes / 1023) ** 2)
        tuning.clear[4] = list(tuning.maps[4])
        return tuning

    def test_map_alone(self):
        tuning = self.tuning()
        band, fine = tuning.code(4.5e9)
        self.assertEqual(band, 4)
        self.assertAlmostEqual(np.polyval(np.polyfit(injection.MAP_CODES, tuning.maps[4], 2), fine), 4.5e9, delta=0.4e6)

    def test_reading_scales_the_whole_map(self):
        tuning = self.tuning()
        _, fine = tuning.code(4.5e9)
        slow = 1 - 0.0006
        tuning.add(4, fine, 4.5e9 * slow)
        _, again = tuning.code(4.5e9 * slow)
        self.assertEqual(again, fine)
        # a target 1% away keeps the map's shape, slowed by the same share
        _, far = tuning.code(4.455e9 * slow)
        _, plain = self.tuning().code(4.455e9)
        self.assertLessEqual(abs(far - plain), 1)


if __name__ == "__main__":
    unittest.main()
