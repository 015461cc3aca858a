import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import startup  # noqa: E402


def first_order(tau, final=20e-6, stop=2e-6, points=4001):
    time = np.linspace(0.0, stop, points)
    return time, final * (1 - np.exp(-time / tau))


class Settling(unittest.TestCase):
    def test_known_time_constant(self):
        # a first-order rise enters the 5% band at tau ln 20
        tau = 100e-9
        time, current = first_order(tau)
        seconds, final = startup.settling(time, current)
        self.assertAlmostEqual(final, 20e-6, delta=1e-12)
        self.assertAlmostEqual(seconds, tau * np.log(20), delta=1e-9)

    def test_time_counts_from_the_start(self):
        # the same rise delayed by 1.2 us, measured from the delay
        tau = 50e-9
        time = np.linspace(0.0, 2.2e-6, 8001)
        current = np.where(time > 1.2e-6, 20e-6 * (1 - np.exp(-(time - 1.2e-6) / tau)), 0.0)
        seconds, _ = startup.settling(time, current, start=1.2e-6)
        self.assertAlmostEqual(seconds, tau * np.log(20), delta=0.5e-9)

    def test_overshoot_counts_until_it_returns(self):
        # up to 30% above the final value, then back into the band at 600 ns
        time = np.linspace(0.0, 2e-6, 2001)
        current = np.full(time.shape, 10e-6)
        current[time < 600e-9] = 13e-6
        current[time < 100e-9] = 0.0
        seconds, final = startup.settling(time, current)
        self.assertAlmostEqual(final, 10e-6, places=12)
        self.assertAlmostEqual(seconds, 600e-9, delta=1.1e-9)

    def test_slower_start_takes_longer(self):
        fast = startup.settling(*first_order(50e-9))[0]
        slow = startup.settling(*first_order(100e-9))[0]
        self.assertAlmostEqual(slow / fast, 2.0, delta=0.01)

    def test_current_that_never_settles_fails(self):
        # a slow drift: 10% over the last 200 ns
        time = np.linspace(0.0, 2e-6, 2001)
        current = 10e-6 * (1 + 0.5 * time / 1e-6)
        with self.assertRaisesRegex(ValueError, "not settled"):
            startup.settling(time, current)

    def test_ringing_current_fails(self):
        time = np.linspace(0.0, 2e-6, 2001)
        current = 10e-6 * (1 + 0.1 * np.sin(2 * np.pi * time / 20e-9))
        with self.assertRaisesRegex(ValueError, "not settled"):
            startup.settling(time, current)

    def test_bias_that_never_starts_fails(self):
        # leakage only: no final value to settle to
        time = np.linspace(0.0, 2e-6, 2001)
        current = np.full(time.shape, 50e-9)
        with self.assertRaisesRegex(ValueError, "no bias current"):
            startup.settling(time, current)

    def test_negative_current_fails(self):
        time, current = first_order(100e-9)
        with self.assertRaisesRegex(ValueError, "no bias current"):
            startup.settling(time, -current)

    def test_garbled_inputs_fail(self):
        time, current = first_order(100e-9)
        with self.assertRaises(ValueError):
            startup.settling(time[:-1], current)
        with self.assertRaises(ValueError):
            startup.settling(time[::-1], current)
        broken = current.copy()
        broken[100] = np.nan
        with self.assertRaises(ValueError):
            startup.settling(time, broken)
        with self.assertRaises(ValueError):
            startup.settling(["0", "x"], [0, 1])
        with self.assertRaises(ValueError):
            startup.settling([], [])

    def test_record_too_short_for_the_final_window(self):
        time, current = first_order(10e-9, stop=150e-9)
        with self.assertRaisesRegex(ValueError, "final window"):
            startup.settling(time, current)


class Worst(unittest.TestCase):
    def test_longest_in_both_orders(self):
        self.assertEqual(startup.worst({25.0: 100e-9, 125.0: 300e-9}), (125.0, 300e-9))
        self.assertEqual(startup.worst({125.0: 100e-9, 25.0: 300e-9}), (25.0, 300e-9))

    def test_missing_entry_fails(self):
        with self.assertRaises(ValueError):
            startup.worst({})
        with self.assertRaises(ValueError):
            startup.worst({25.0: None, 125.0: 1e-9})

    def test_labels(self):
        self.assertEqual(startup.temperature_label(-40.0), "m40")
        self.assertEqual(startup.temperature_label(125.0), "125")


class Load(unittest.TestCase):
    NETLIST = """.subckt bias_cgm en ibias_n ibias_p vdd vss
.ends
.subckt feed ibias rail vdd vss
.ends
.subckt core rail vdd vss
.ends
"""

    def test_load_holds_only_what_the_bias_drives(self):
        oscillator = """.subckt dorilo_osc fine0 osc_en vdd vss
xbias osc_en ibias_n ibias_p vdd vss bias_cgm
xfeed ibias_p rail vdd vss feed
xcore rail vdd vss core
Cw_rail rail vss {wire_ff*cap_scale*1e-15}
Cw_ibias_p ibias_p vss {wire_ff*cap_scale*1e-15}
.ends
"""
        text, mapping, ports, outputs = startup.bias_load(oscillator, self.NETLIST)
        self.assertEqual(mapping["en"], "osc_en")
        self.assertEqual(outputs, {"ibias_n", "ibias_p"})
        self.assertIn("xfeed ibias_p rail vdd vss feed", text)
        self.assertNotIn("xcore", text)
        self.assertIn("Cw_rail", text)
        self.assertNotIn("Cw_ibias_p", text)

    def test_an_undriven_port_fails(self):
        oscillator = """.subckt dorilo_osc a_p osc_en vdd vss
xbias osc_en ibias_n ibias_p vdd vss bias_cgm
xfeed ibias_p a_p vdd vss feed
.ends
"""
        with self.assertRaisesRegex(Exception, "a_p"):
            startup.bias_load(oscillator, self.NETLIST)

    def test_missing_bias_fails(self):
        with self.assertRaises(Exception):
            startup.bias_load(".subckt dorilo_osc vdd vss\nxfeed a b vdd vss feed\n.ends\n", self.NETLIST)


class Deck(unittest.TestCase):
    SETTINGS = {"vdd": 0.7, "vdd_defined": True, "header": "header.spice", "netlist": "cells.spice",
                "kit": "kit.spice", "load": "load.spice",
                "mapping": {"en": "osc_en", "ibias_n": "ibias_n", "ibias_p": "ibias_p", "vdd": "vdd", "vss": "vss"},
                "load_ports": ["fine0", "osc_en", "vdd", "vss", "ibias_n", "ibias_p"],
                "outputs": {"ibias_n", "ibias_p"}, "bias_ports": ["en", "ibias_n", "ibias_p", "vdd", "vss"]}

    @staticmethod
    def enable_points(text):
        line = next(line for line in text.splitlines() if line.startswith("ven "))
        fields = line[line.index("pwl(") + 4:line.rindex(")")].split()
        return [(float(fields[k]), float(fields[k + 1])) for k in range(0, len(fields), 2)]

    def test_late_edge_is_followed_by_short_steps(self):
        text, stop = startup.deck("late", 25.0, self.SETTINGS)
        points = self.enable_points(text)
        times = [time for time, _ in points]
        self.assertEqual(times, sorted(times))
        self.assertIn((startup.ENABLE_AT_S, 0.7), points)
        edge_end = startup.ENABLE_AT_S + startup.ENABLE_EDGE_S
        after = [point for point in points if point[0] >= edge_end]
        self.assertTrue(all(level == 0.0 for _, level in after))
        self.assertAlmostEqual(after[-1][0], edge_end + startup.START_WINDOW_S, delta=1e-15)
        gaps = [second[0] - first[0] for first, second in zip(after, after[1:])]
        self.assertLessEqual(max(gaps), startup.START_STEP_S * (1 + 1e-6))
        self.assertGreater(stop, after[-1][0] + startup.FINAL_WINDOW_S)

    def test_enable_held_low_when_following_the_supply(self):
        text, stop = startup.deck("supply", 25.0, self.SETTINGS)
        self.assertEqual(self.enable_points(text), [(0.0, 0.0), (stop, 0.0)])


class Header(unittest.TestCase):
    def test_temperature_line_is_dropped(self):
        text = startup.header_without_temperature(".include models\n.temp 125\n.param vdd=0.665\n")
        self.assertNotRegex(text, r"(?m)^\.temp")
        self.assertIn(".param vdd=0.665", text)


if __name__ == "__main__":
    unittest.main()
