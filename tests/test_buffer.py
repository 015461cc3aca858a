import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import buffer  # noqa: E402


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


CELL = """.subckt probe a b vdd vss
* pair
N1 b a vss vss nmos_lvt l=21n nfin=2 $ sized for the load
N2 b a vdd vdd pmos_lvt l=21n nfin=3
+ $ continued
R1 a b {1k*res_scale} $ bias
.ends
"""


class Crossings(unittest.TestCase):
    def test_linear_interpolation(self):
        rising, falling = buffer.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.25)
        np.testing.assert_allclose(rising, [0.25])
        np.testing.assert_allclose(falling, [2.75])

    def test_missing_or_garbled_input_raises(self):
        with self.assertRaises(ValueError):
            buffer.crossings([], [], 0.35)
        with self.assertRaises(ValueError):
            buffer.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.35)
        with self.assertRaises(ValueError):
            buffer.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.35)
        with self.assertRaises(ValueError):
            buffer.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.35)


class Duty(unittest.TestCase):
    def test_known_duty(self):
        time, value = square_wave(0.375)
        rising, falling = buffer.crossings(time, value, 0.35)
        self.assertAlmostEqual(buffer.duty_pct(rising, falling, 12), 37.5, places=6)

    def test_low_duty_is_not_its_complement(self):
        time, value = square_wave(0.30)
        rising, falling = buffer.crossings(time, value, 0.35)
        duty = buffer.duty_pct(rising, falling, 10)
        self.assertAlmostEqual(duty, 30.0, places=6)

    def test_extra_falling_crossing_raises(self):
        time, value = square_wave(0.4)
        rising, falling = buffer.crossings(time, value, 0.35)
        with self.assertRaises(ValueError):
            buffer.duty_pct(rising, np.sort(np.concatenate([falling, rising[3:4] + 1e-12])), 12)

    def test_too_few_cycles_raise(self):
        time, value = square_wave(0.5, cycles=5)
        rising, falling = buffer.crossings(time, value, 0.35)
        with self.assertRaises(ValueError):
            buffer.duty_pct(rising, falling, 10)
        with self.assertRaises(ValueError):
            buffer.duty_pct([], [], 10)

    def test_clock_check(self):
        time, value = square_wave(0.5)
        rising, _ = buffer.crossings(time, value, 0.35)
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


class Offsets(unittest.TestCase):
    def test_same_seed_same_offsets(self):
        first, count = buffer.with_offsets(CELL, 7)
        second, _ = buffer.with_offsets(CELL, 7)
        other, _ = buffer.with_offsets(CELL, 8)
        self.assertEqual(first, second)
        self.assertNotEqual(first, other)
        self.assertEqual(count, 2)

    def test_other_cells_leave_offsets_alone(self):
        other = ".subckt other a vss\nN1 a a vss vss nmos_lvt l=21n nfin=1\n.ends\n"
        alone, _ = buffer.with_offsets(CELL, 4)
        together, count = buffer.with_offsets(other + CELL, 4)
        self.assertTrue(together.endswith(alone))
        self.assertEqual(count, 3)

    def test_every_transistor_and_nothing_else(self):
        text, _ = buffer.with_offsets(CELL, 3)
        lines = text.splitlines()
        devices = [line for line in lines if line.startswith("N")]
        self.assertEqual(len(devices), 2)
        for line in devices:
            self.assertRegex(line, r"nfin=\d delvtrand=-?0\.\d{6}$")
        self.assertFalse(any(line.startswith("+") for line in lines))
        self.assertNotIn("delvtrand", "".join(line for line in lines if not line.startswith("N")))

    def test_sigma(self):
        draws = [buffer.seeded_offset(5, f"cell/n{k}") for k in range(4000)]
        self.assertAlmostEqual(float(np.std(draws)), buffer.SIGMA_VOLTS, delta=0.0005)
        self.assertAlmostEqual(float(np.mean(draws)), 0.0, delta=0.0005)

    def test_garbled_input_raises(self):
        with self.assertRaises(ValueError):
            buffer.with_offsets("* no devices\nR1 a b 1k\n", 1)
        with self.assertRaises(ValueError):
            buffer.with_offsets("N1 d g s b nmos_lvt l=21n nfin=1 delvtrand=0.01\n", 1)
        with self.assertRaises(ValueError):
            buffer.seeded_offset(0, "cell/n1")


class KitCell(unittest.TestCase):
    def test_devices_renamed(self):
        kit = (".subckt PM_inv%A vss 1 2\nc1 1 vss 0.1f\n.ends\n"
               ".subckt inv VSS VDD A Y\n"
               "M0 Y A VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027\n"
               "x_PM_inv%A vss A N_M0_g\n+ PM_inv%A\n.ends\n")
        text = buffer.kit_cell(kit, "inv")
        self.assertIn("N0 Y A VSS VSS nmos_lvt L=2e-08 nfin=3\n", text)
        self.assertIn("x_PM_inv%A vss A N_M0_g PM_inv%A", text)
        self.assertTrue(text.startswith(".subckt PM_inv%A"))
        with self.assertRaises(ValueError):
            buffer.kit_cell(kit, "nokit")


if __name__ == "__main__":
    unittest.main()
