# ----------------------------------------------------------------------------
# test_sink_caps.py : sink node capacitance from an extracted netlist
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "sink_caps.py"
sys.path.insert(0, str(ROOT / "tools"))

import sink_caps  # noqa: E402


def swapped(text):
    return text.replace("sinkp", "@").replace("SINKP", "@").replace("sinkn", "sinkp").replace("@", "sinkn")


def run(*args, netlist=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True,
                          text=True, env=environment, cwd=ROOT)


class Figures(unittest.TestCase):

    def test_known_answer(self):
        figures = sink_caps.measure((CASES / "sink_caps_known.spice").read_text())
        self.assertAlmostEqual(figures["sinkp_ff"], 2.05, places=9)
        self.assertAlmostEqual(figures["sinkn_ff"], 1.75, places=9)
        self.assertAlmostEqual(figures["difference_ff"], 0.30, places=9)

    def test_swapped_nodes_change_sign(self):
        text = swapped((CASES / "sink_caps_known.spice").read_text())
        figures = sink_caps.measure(text)
        self.assertAlmostEqual(figures["sinkp_ff"], 1.75, places=9)
        self.assertAlmostEqual(figures["sinkn_ff"], 2.05, places=9)
        self.assertAlmostEqual(figures["difference_ff"], -0.30, places=9)

    def test_values_and_suffixes(self):
        for text, value in [("1.5f", 1.5e-15), ("2.5e-16", 2.5e-16), ("200a", 2e-16),
                            ("0.0003p", 3e-16), ("1.5fF", 1.5e-15), ("3meg", 3e6), ("2m", 2e-3)]:
            self.assertAlmostEqual(sink_caps.number(text) / value, 1.0, places=12)


class Failures(unittest.TestCase):

    def test_missing_node_fails(self):
        with self.assertRaises(sink_caps.NetlistError):
            sink_caps.measure((CASES / "sink_caps_no_sinkn.spice").read_text())

    def test_garbled_value_fails(self):
        with self.assertRaises(sink_caps.NetlistError):
            sink_caps.measure((CASES / "sink_caps_garbled.spice").read_text())

    def test_missing_cell_fails(self):
        text = (CASES / "sink_caps_known.spice").read_text().replace("tarcol_slice", "tarcol_other")
        with self.assertRaises(sink_caps.NetlistError):
            sink_caps.measure(text)

    def test_unterminated_cell_fails(self):
        text = (CASES / "sink_caps_known.spice").read_text().replace(".ends tarcol_slice", "")
        with self.assertRaises(sink_caps.NetlistError):
            sink_caps.measure(text)


class Command(unittest.TestCase):

    def test_prints_figures(self):
        result = run(netlist=CASES / "sink_caps_known.spice")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("difference_ff = 0.3000", result.stdout)
        self.assertIn("sinkp_ff = 2.0500", result.stdout)

    def test_missing_node_exits_nonzero(self):
        result = run(netlist=CASES / "sink_caps_no_sinkn.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("difference_ff", result.stdout)

    def test_missing_file_exits_nonzero(self):
        result = run(netlist=CASES / "no_such_netlist.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_no_netlist_exits_nonzero(self):
        result = run()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
