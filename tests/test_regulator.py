import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import regulator  # noqa: E402
from spice import BenchError  # noqa: E402


def two_pole_loop(gain=100.0, first=1e6, second=1e9, points=400):
    frequency = np.logspace(3, 11, points)
    s = 1j * frequency
    return frequency, gain / ((1 + s / first) * (1 + s / second))


class PhaseMargin(unittest.TestCase):
    def test_known_two_pole_loop(self):
        # unity gain where |T| = 1; phase margin 180 - atan(fu/p1) - atan(fu/p2)
        frequency, loop = two_pole_loop()
        unity, margin = regulator.phase_margin(frequency, loop)
        expected = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
        self.assertAlmostEqual(unity / expected, 1.0, delta=0.03)
        answer = 180 - math.degrees(math.atan(unity / 1e6)) - math.degrees(math.atan(unity / 1e9))
        self.assertAlmostEqual(margin, answer, delta=0.5)

    def test_second_pole_lower_gives_less_margin(self):
        frequency, low = two_pole_loop(second=1e8)
        frequency, high = two_pole_loop(second=1e9)
        self.assertLess(regulator.phase_margin(frequency, low)[1], regulator.phase_margin(frequency, high)[1])
        self.assertGreater(regulator.phase_margin(frequency, low)[1], 20)

    def test_positive_feedback_fails(self):
        # a loop wired with the wrong sign starts at 180 degrees
        frequency, loop = two_pole_loop()
        with self.assertRaisesRegex(ValueError, "positive"):
            regulator.phase_margin(frequency, -loop)

    def test_loop_below_one_fails(self):
        frequency, loop = two_pole_loop(gain=0.5)
        with self.assertRaisesRegex(ValueError, "not above 1"):
            regulator.phase_margin(frequency, loop)

    def test_loop_that_never_crosses_fails(self):
        frequency = np.logspace(3, 6, 50)
        with self.assertRaisesRegex(ValueError, "never falls"):
            regulator.phase_margin(frequency, 10 * np.ones(50))

    def test_second_crossing_fails(self):
        frequency, loop = two_pole_loop()
        loop = loop.copy()
        loop[-5:] = 2.0
        with self.assertRaisesRegex(ValueError, "more than once"):
            regulator.phase_margin(frequency, loop)

    def test_garbled_input_fails(self):
        frequency, loop = two_pole_loop()
        with self.assertRaises(ValueError):
            regulator.phase_margin(frequency[:-1], loop)
        with self.assertRaises(ValueError):
            regulator.phase_margin(frequency[::-1], loop)
        broken = loop.copy()
        broken[10] = np.nan
        with self.assertRaises(ValueError):
            regulator.phase_margin(frequency, broken)


class PeakImpedance(unittest.TestCase):
    def test_peak_and_its_frequency(self):
        frequency = np.array([1e6, 1e8, 1e9, 1e10])
        for values in ([2.0, 7.0, 3.0, 50.0], [7.0, 2.0, 3.0, 50.0]):
            peak, where = regulator.peak_impedance(frequency, np.array(values), upto=5e9)
            self.assertEqual(peak, 7.0)
            self.assertEqual(where, frequency[values.index(7.0)])

    def test_complex_values_use_their_magnitude(self):
        peak, _ = regulator.peak_impedance(np.array([1e6, 1e7]), np.array([3 + 4j, 1 + 0j]))
        self.assertAlmostEqual(peak, 5.0)

    def test_nothing_inside_fails(self):
        with self.assertRaises(ValueError):
            regulator.peak_impedance(np.array([1e10]), np.array([1.0]), upto=1e9)
        with self.assertRaises(ValueError):
            regulator.peak_impedance(np.array([1e6, 1e7]), np.array([1.0]))
        with self.assertRaises(ValueError):
            regulator.peak_impedance(np.array([1e6, 1e7]), np.array([1.0, np.inf]))


class SettlingTime(unittest.TestCase):
    @staticmethod
    def exponential(tau=2e-9, final=0.6, stop=40e-9, ripple=0.0):
        time = np.arange(0.0, stop, 5e-12)
        voltage = final * (1 - np.exp(-time / tau)) + ripple * np.sin(2 * np.pi * 8e9 * time)
        return time, voltage

    def test_known_exponential(self):
        # 0.6 V with a 2 ns time constant is within 0.5 mV after 2 ns * ln(1200)
        time, voltage = self.exponential()
        seconds, final = regulator.settling_time(time, voltage, 0.0)
        self.assertAlmostEqual(seconds / (2e-9 * math.log(0.6 / 0.5e-3)), 1.0, delta=0.03)
        self.assertAlmostEqual(final, 0.6, delta=1e-5)

    def test_ripple_is_averaged(self):
        time, voltage = self.exponential(ripple=5e-3)
        seconds, _ = regulator.settling_time(time, voltage, 0.0)
        self.assertAlmostEqual(seconds / (2e-9 * math.log(0.6 / 0.5e-3)), 1.0, delta=0.05)

    def test_measured_from_the_start(self):
        time, voltage = self.exponential()
        from_zero, _ = regulator.settling_time(time, voltage, 0.0)
        from_one, _ = regulator.settling_time(time, voltage, 1e-9)
        self.assertAlmostEqual(from_zero - from_one, 1e-9, delta=2e-11)

    def test_unsettled_record_fails(self):
        time, voltage = self.exponential(tau=10e-9)
        with self.assertRaisesRegex(ValueError, "not settled"):
            regulator.settling_time(time, voltage, 0.0)

    def test_garbled_record_fails(self):
        time, voltage = self.exponential()
        with self.assertRaises(ValueError):
            regulator.settling_time(time[:-2], voltage, 0.0)
        with self.assertRaises(ValueError):
            regulator.settling_time(time, voltage, 39e-9)


NETLIST = """.subckt rail_reg en vref ibias_n vreg vdd vss
Nia0 da fb ia1 vss nmos_lvt l=21n nfin=128 $ input
Rtop vreg fb {4k *res_scale} $ divider
Rbot fb vss {5.45k *res_scale} $ divider
Cz vreg fb {150f *cap_scale} $ zero
Cw_fb fb vss {wire_ff*cap_scale*1e-15}
.ends
.subckt other a fb
R1 a fb 1k
.ends
"""


class OpenLoop(unittest.TestCase):
    def test_divider_side_moves_to_the_return_node(self):
        text = regulator.open_loop(NETLIST)
        self.assertIn("Rtop vreg fb_return", text)
        self.assertIn("Rbot fb_return vss", text)
        self.assertIn("Cz vreg fb_return", text)
        self.assertIn("Nia0 da fb ia1", text)
        self.assertIn("Lbreak fb_return fb", text)
        self.assertIn("Vbreak fb_drive vss dc 0 ac 1", text)
        # the other subcircuit is left alone, and the break sits inside rail_reg
        self.assertIn("R1 a fb 1k", text)
        self.assertLess(text.index("Vbreak"), text.index(".subckt other"))

    def test_missing_divider_fails(self):
        with self.assertRaises(BenchError):
            regulator.open_loop(NETLIST.replace("Rtop vreg fb", "Rtop vreg x").replace("Rbot fb", "Rbot x")
                                .replace("Cz vreg fb", "Cz vreg x"))
        with self.assertRaises(BenchError):
            regulator.open_loop(NETLIST.replace("Nia0 da fb", "Nia0 da x"))
        with self.assertRaises(BenchError):
            regulator.open_loop(".subckt other a b\n.ends\n")

    def test_extra_load_goes_inside_the_regulator(self):
        text = regulator.with_extra_load(NETLIST, 750.0)
        self.assertIn(".subckt rail_reg en vref ibias_n vreg vdd vss\nRextra vreg vss 750", text)
        with self.assertRaises(BenchError):
            regulator.with_extra_load(".subckt other a\n.ends\n", 750.0)

    def test_output_short_goes_inside_the_regulator(self):
        text = regulator.with_output_short(regulator.open_loop(NETLIST))
        self.assertIn(".subckt rail_reg en vref ibias_n vreg vdd vss\nVgm v1 v1_short 0\nCgm v1_short vss 1", text)
        with self.assertRaises(BenchError):
            regulator.with_output_short(".subckt other a\n.ends\n")

    def test_current_source_goes_inside_the_regulator(self):
        text = regulator.with_current_source(NETLIST)
        self.assertIn(".subckt rail_reg en vref ibias_n vreg vdd vss\nIzout vss vreg dc 0 ac 1", text)
        with self.assertRaises(BenchError):
            regulator.with_current_source(".subckt other a\n.ends\n")


class OperatingPoint(unittest.TestCase):
    LOG = "\n".join(f"v({node}) = {value}" for node, value in zip(
        regulator.NODES, (0.7, 0.34, 0.6, 0.26, 0.31, 0.43, 0.12, 0.15, 0.44, 0.45, 0.44))) + "\n"

    def test_headroom_from_node_voltages(self):
        room = regulator.headroom(regulator.operating_point(self.LOG))
        self.assertAlmostEqual(room["pass_device"], 100.0)
        self.assertAlmostEqual(room["core_resistor"], 120.0)
        self.assertAlmostEqual(room["input_vref"], 300.0)
        self.assertAlmostEqual(room["core_wide_side"], 310.0)

    def test_regulator_that_did_not_start_fails(self):
        with self.assertRaisesRegex(BenchError, "did not start"):
            regulator.operating_point(self.LOG.replace("v(xosc.vreg) = 0.6", "v(xosc.vreg) = 0.02"))

    def test_missing_node_fails(self):
        with self.assertRaises(BenchError):
            regulator.operating_point(self.LOG.replace("v(xosc.vref)", "v(xosc.other)"))


class BenignStop(unittest.TestCase):
    RECOVERED = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.x.nnb2#t\n"
                 "Note: Dynamic gmin stepping completed\n")

    def test_recovered_singular_matrix_is_not_a_stop(self):
        self.assertTrue(regulator.benign_stop(self.RECOVERED * 2))

    def test_unrecovered_or_other_trouble_is_a_stop(self):
        self.assertFalse(regulator.benign_stop("Warning: singular matrix:  check node x\n"))
        self.assertFalse(regulator.benign_stop(self.RECOVERED + "Warning: singular matrix:  check node y\n"))
        self.assertFalse(regulator.benign_stop(self.RECOVERED + "Warning: Dynamic gmin stepping failed\n"))
        self.assertFalse(regulator.benign_stop(self.RECOVERED + "Error: timestep too small\n"))
        self.assertFalse(regulator.benign_stop("all well\n"))


class Cases(unittest.TestCase):
    def test_every_corner_runs_both_ends_and_its_own_temperature(self):
        for corner, setting in regulator.CORNERS.items():
            temperatures = {case[1] for case in regulator.cases_for(corner)}
            self.assertTrue({-40.0, 125.0, setting["temp"]} <= temperatures)
        dropout = [case for case in regulator.cases_for("ss") if case[3] != regulator.CORNERS["ss"]["vdd"]]
        self.assertEqual(dropout, [("ss", -40.0, "largest", 0.660), ("ss", -40.0, "heavy", 0.660)])


if __name__ == "__main__":
    unittest.main()
