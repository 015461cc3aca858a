import os
import statistics
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402

INVERTER = """.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=21n nfin=2 $ pull-down
N2 y a vdd vdd pmos_lvt l=21n nfin=3
Cw_y y vss {wire_ff*cap_scale*1e-15}
.ends
"""

PAIR = """.subckt pair a y vdd vss
xfirst a mid vdd vss inv
xsecond mid y vdd vss inv
.ends
"""

SPLIT = """.subckt split a y vdd vss
N1 y a vss vss nmos_lvt l=21n nfin=1
N2 vss a y vss nmos_lvt l=21n nfin=1
N3 y a vdd vdd pmos_lvt l=21n nfin=2
.ends
"""

# fingers of one device reach the ports through extraction resistors, as in the kit's cells
FINGERS = """.subckt PM_fingers%A vss 1 2 3
r1 1 2 12.5
r2 2 3 6.1
.ends
.subckt fingers VSS A Y
NM0 Y N_M0_g VSS VSS nmos_lvt L=2e-08 nfin=3
NM1 Y N_M1_g VSS VSS nmos_lvt L=2e-08 nfin=3
x_PM_fingers%A vss A N_M0_g N_M1_g PM_fingers%A
.ends
"""


def circuit(*lines, cells=INVERTER + PAIR):
    return cells + "\n".join(lines) + "\n"


class Draws(unittest.TestCase):
    def test_instances_of_one_cell_differ(self):
        offsets = spice.draws(circuit("xone in out vdd 0 inv", "xtwo out back vdd 0 inv"), 3)
        self.assertEqual(set(offsets), {"xone.n1", "xone.n2", "xtwo.n1", "xtwo.n2"})
        self.assertNotEqual(offsets["xone.n1"], offsets["xtwo.n1"])
        self.assertNotEqual(offsets["xone.n2"], offsets["xtwo.n2"])

    def test_paths_go_down_the_hierarchy(self):
        offsets = spice.draws(circuit("xchain in out vdd 0 pair"), 3)
        self.assertEqual(set(offsets), {"xchain.xfirst.n1", "xchain.xfirst.n2", "xchain.xsecond.n1", "xchain.xsecond.n2"})
        self.assertNotEqual(offsets["xchain.xfirst.n1"], offsets["xchain.xsecond.n1"])

    def test_parallel_copies_share_one_draw(self):
        offsets = spice.draws(circuit("xsplit in out vdd 0 split", cells=SPLIT), 5)
        self.assertEqual(offsets["xsplit.n1"], offsets["xsplit.n2"])
        self.assertNotEqual(offsets["xsplit.n1"], offsets["xsplit.n3"])
        self.assertEqual(offsets["xsplit.n1"], spice.offset_volts(5, "xsplit.n1"))

    def test_repeated_instances_on_the_same_nets_share(self):
        offsets = spice.draws(circuit("xb in out vdd 0 inv", "xa in out vdd 0 inv", "xc out in vdd 0 inv"), 2)
        self.assertEqual(offsets["xa.n1"], offsets["xb.n1"])
        self.assertEqual(offsets["xa.n2"], offsets["xb.n2"])
        self.assertEqual(offsets["xa.n1"], spice.offset_volts(2, "xa.n1"))
        self.assertNotEqual(offsets["xa.n1"], offsets["xc.n1"])

    def test_fingers_behind_extraction_resistors_share(self):
        offsets = spice.draws(circuit("xkit 0 in out fingers", cells=FINGERS), 9)
        self.assertEqual(offsets["xkit.nm0"], offsets["xkit.nm1"])

    def test_same_seed_same_offsets(self):
        text = circuit("xone in out vdd 0 inv", "xtwo out back vdd 0 inv")
        self.assertEqual(spice.draws(text, 4), spice.draws(text, 4))
        self.assertNotEqual(spice.draws(text, 4), spice.draws(text, 5))

    def test_an_edit_elsewhere_leaves_offsets_alone(self):
        alone = spice.draws(circuit("xone in out vdd 0 inv"), 6)
        more = spice.draws(circuit("xzero a b vdd 0 pair", "xone in out vdd 0 inv"), 6)
        self.assertEqual(alone["xone.n1"], more["xone.n1"])
        self.assertEqual(alone["xone.n2"], more["xone.n2"])

    def test_sigma(self):
        values = [spice.offset_volts(11, f"x{k}.n1") for k in range(20000)]
        self.assertAlmostEqual(statistics.pstdev(values), spice.SIGMA_VOLTS, delta=0.03 * spice.SIGMA_VOLTS)
        self.assertAlmostEqual(statistics.mean(values), 0.0, delta=0.03 * spice.SIGMA_VOLTS)
        self.assertAlmostEqual(statistics.pstdev(spice.offset_volts(11, f"x{k}", sigma=0.002) for k in range(5000)),
                               0.002, delta=0.0001)

    def test_garbled_input_fails(self):
        garbled = [
            circuit("xone in out vdd 0 nosuchcell"),
            circuit("xone in out vdd inv"),
            circuit("N1 d g s nmos_lvt l=21n nfin=1"),
            circuit("M1 d g s b nmos_lvt l=21n nfin=1"),
            circuit("N1 d g s b nokit l=21n nfin=1"),
            circuit("N1 d g s b nmos_lvt l=21n nfin=1 delvtrand=0.01"),
            circuit("R1 a b 1k"),
            INVERTER + ".subckt open a\nN1 a a 0 0 nmos_lvt l=21n nfin=1\nxone a b vdd 0 inv\n",
        ]
        for text in garbled:
            with self.subTest(text=text.splitlines()[-1]), self.assertRaises(spice.BenchError):
                spice.draws(text, 1)
        with self.assertRaises(spice.BenchError):
            spice.offset_volts(0, "x.n1")
        with self.assertRaises(spice.BenchError):
            spice.offset_volts(1, "")


class Written(unittest.TestCase):
    def test_every_instance_gets_its_own_copy(self):
        text, offsets = spice.with_offsets(circuit("xone in out vdd 0 inv", "xtwo out back vdd 0 inv",
                                                   "vdd vdd 0 0.7"), 3)
        lines = text.splitlines()
        devices = [line for line in lines if line.startswith("N")]
        self.assertEqual(len(devices), 4)
        for line in devices:
            self.assertRegex(line, r"nfin=\d delvtrand=-?0\.\d{6}$")
        self.assertIn(f"N1 y a vss vss nmos_lvt l=21n nfin=2 delvtrand={offsets['xone.n1']:.6f}", lines)
        self.assertIn(f"N1 y a vss vss nmos_lvt l=21n nfin=2 delvtrand={offsets['xtwo.n1']:.6f}", lines)
        self.assertIn("xone in out vdd 0 inv_i1", lines)
        self.assertIn("xtwo out back vdd 0 inv_i2", lines)
        self.assertIn("vdd vdd 0 0.7", lines)
        self.assertNotIn(".subckt inv a y vdd vss", lines)

    def test_cells_without_transistors_stay_shared(self):
        text, _ = spice.with_offsets(circuit("xkit 0 in out fingers", "xother 0 out back fingers", cells=FINGERS), 1)
        self.assertEqual(text.count(".subckt PM_fingers%A"), 1)
        self.assertEqual(text.count(".subckt fingers_i"), 2)

    def test_nested_copies(self):
        text, offsets = spice.with_offsets(circuit("xchain in out vdd 0 pair"), 8)
        self.assertIn("xfirst a mid vdd vss inv_i2", text)
        self.assertIn("xsecond mid y vdd vss inv_i3", text)
        self.assertIn(f"delvtrand={offsets['xchain.xsecond.n2']:.6f}", text)


class Environment(unittest.TestCase):
    def test_missing_variable_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.sp"
            header.write_text("* tt\n")
            values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "0.7"}
            with mock.patch.dict(os.environ, values, clear=True):
                settings = spice.environment(("HEADER", "VDD"))
                self.assertEqual(settings["vdd"], 0.7)
                with self.assertRaises(spice.BenchError):
                    spice.environment(("HEADER", "VDD", "CORNER"))
            with mock.patch.dict(os.environ, {**values, "SIGNOFF_VDD": "high"}, clear=True):
                with self.assertRaises(spice.BenchError):
                    spice.environment(("HEADER", "VDD"))


class KitCell(unittest.TestCase):
    def test_inverter_from_the_kit(self):
        text = spice.kit_cell("INVx1_ASAP7_75t_L")
        self.assertTrue(text.startswith(".subckt PM_INVx1_ASAP7_75t_L%"))
        self.assertIn(".subckt INVx1_ASAP7_75t_L VSS VDD A Y", text)
        devices = [line for line in text.splitlines() if spice.is_transistor(line)]
        self.assertEqual(len(devices), 2)
        self.assertTrue(all(line.startswith("N") and " W=" not in line for line in devices))
        self.assertEqual(sorted(line.split()[5] for line in devices), ["nmos_lvt", "pmos_lvt"])
        self.assertEqual(len(spice.draws(text + "xinv 0 vdd a y INVx1_ASAP7_75t_L\n", 1)), 2)
        with self.assertRaises(spice.BenchError):
            spice.kit_cell("nokit")


class Run(unittest.TestCase):
    DECK = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\nc1 b 0 1p\n{body}\n.end\n"
    CONTROL = ".tran 10p 1n\n.control\nrun\nlet end_time = time[length(time) - 1]\nprint end_time\n.endc"

    def deck(self, folder, body):
        path = Path(folder) / "deck.sp"
        path.write_text(self.DECK.format(body=body))
        return path

    def test_run_reaches_its_stop(self):
        with tempfile.TemporaryDirectory() as folder:
            log, cpu = spice.run(self.deck(folder, self.CONTROL), stop=1e-9)
            self.assertAlmostEqual(spice.end_time(log), 1e-9, delta=1e-15)
            self.assertGreaterEqual(cpu, 0.0)

    def test_run_short_of_its_stop_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.BenchError) as caught:
                spice.run(self.deck(folder, self.CONTROL), stop=2e-9)
            self.assertGreater(caught.exception.cpu_s, 0.0)
            with self.assertRaises(spice.BenchError):
                spice.run(self.deck(folder, ".tran 10p 1n\n.control\nrun\n.endc"), stop=1e-9)

    def test_deck_with_an_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.BenchError):
                spice.run(self.deck(folder, "x1 a b nosuchcell\n" + self.CONTROL), stop=1e-9)


ABORTED_LOG = """Operating point simulation skipped by 'uic',
 Reference value :  3.23700e-11 Reference value :  1.04370e-10doAnalyses: TRAN:  Timestep too small; \
time = 2.10688e-09, timestep = 6.67962e-24: trouble with node "xosc.ibias_n"

run simulation(s) aborted
Error: incomplete or empty netlist
"""


class AbortReason(unittest.TestCase):
    def test_timestep_line_with_its_time(self):
        reason = spice.abort_reason(ABORTED_LOG)
        self.assertTrue(reason.startswith("doAnalyses: TRAN: Timestep too small; time = 2.10688e-09"), reason)
        self.assertIn('"xosc.ibias_n"', reason)
        self.assertNotIn("Reference value", reason)

    def test_the_reason_comes_before_a_general_error_in_either_order(self):
        first = "Error: incomplete or empty netlist\nWarning: singular matrix:  check node xa.b\n"
        second = "Warning: singular matrix:  check node xa.b\nError: incomplete or empty netlist\n"
        for text in (first, second):
            self.assertEqual(spice.abort_reason(text), "Warning: singular matrix: check node xa.b")

    def test_singular_matrix_resolved_by_stepping(self):
        recovered = ("Warning: singular matrix:  check node n.xout_div_p0.n1#t\n\n"
                     "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                     "end_time = 8.4e-09\n")
        self.assertIsNone(spice.abort_reason(recovered))
        stepped = recovered.replace("dynamic gmin", "source").replace("Dynamic gmin", "Source")
        self.assertIsNone(spice.abort_reason(stepped))
        failed = ("Warning: singular matrix:  check node xa.b\n\nNote: Starting dynamic gmin stepping\n"
                  "Warning: Dynamic gmin stepping failed\n")
        self.assertEqual(spice.abort_reason(failed), "Warning: singular matrix: check node xa.b")
        inside = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes w1 and xb.c\n\n"
                  "Note: Dynamic gmin stepping completed\n")
        self.assertIsNone(spice.abort_reason(inside))
        later = recovered + "Warning: singular matrix:  check node xc.d\n"
        self.assertEqual(spice.abort_reason(later), "Warning: singular matrix: check node xc.d")

    def test_error_line_alone_and_a_clean_log(self):
        self.assertEqual(spice.abort_reason("Error: unknown subckt: x1 a b nosuchcell\n"),
                         "Error: unknown subckt: x1 a b nosuchcell")
        self.assertIsNone(spice.abort_reason("end_time = 1.000000e-09\n"))
        self.assertIsNone(spice.abort_reason(""))

    def test_run_puts_the_reason_into_its_error(self):
        with tempfile.TemporaryDirectory() as folder:
            fake = Path(folder) / "ngspice"
            fake.write_text("#!/bin/sh\ncat <<'LOG'\n" + ABORTED_LOG + "LOG\nexit 1\n")
            fake.chmod(0o755)
            deck = Path(folder) / "deck.sp"
            deck.write_text("aborts\n.end\n")
            with mock.patch.dict(os.environ, {"PATH": f"{folder}:{os.environ['PATH']}"}):
                with self.assertRaises(spice.BenchError) as caught:
                    spice.run(deck, stop=1e-9)
            message = str(caught.exception)
            self.assertIn("ngspice exited with 1", message)
            self.assertIn("Timestep too small; time = 2.10688e-09", message)
            self.assertIn(str(deck.with_suffix(".log")), message)


if __name__ == "__main__":
    unittest.main()
