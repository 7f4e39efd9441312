# ----------------------------------------------------------------------------
# test_merge_parallel.py : merging of the extracted slice's parallel fingers
# ----------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "merge_parallel.py"
sys.path.insert(0, str(ROOT / "tools"))

import merge_parallel  # noqa: E402


def devices(netlist):
    found = {}
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(f.split("=", 1) for f in fields[6:])
            found[fields[0]] = (fields[1:6], params)
    return found


class Merge(unittest.TestCase):

    def setUp(self):
        self.text = (CASES / "merge_known.spice").read_text()

    def test_known_answer(self):
        netlist, counts = merge_parallel.merge(self.text, "cellx")
        self.assertEqual(counts, {"read": 4, "dummies": 1, "devices": 2, "others": 1})
        found = devices(netlist)
        self.assertEqual(sorted(found), ["X0", "X2"])
        nets, p = found["X0"]
        self.assertEqual(nets, ["A", "G", "B", "VSS", "sg13_lv_nmos"])
        self.assertEqual(p["ng"], "2")
        self.assertAlmostEqual(merge_parallel.number(p["w"]), 4e-6)
        # X1 is drawn B to A, so its as joins X0's ad and its ad X0's as
        self.assertAlmostEqual(merge_parallel.number(p["ad"]), 1e-12 + 5e-12)
        self.assertAlmostEqual(merge_parallel.number(p["as"]), 2e-12 + 3e-12)
        self.assertAlmostEqual(merge_parallel.number(p["pd"]), 4e-6 + 10e-6)
        self.assertAlmostEqual(merge_parallel.number(p["ps"]), 6e-6 + 8e-6)
        self.assertEqual(found["X2"][1]["l"], "1u")
        self.assertEqual(found["X2"][1]["ng"], "1")
        self.assertIn("C0 A VSS 1.5f", netlist)
        self.assertTrue(netlist.rstrip().endswith(".ends cellx"))

    def test_other_order_same_result(self):
        lines = self.text.splitlines()
        x0 = next(i for i, l in enumerate(lines) if l.startswith("X0 "))
        lines[x0], lines[x0 + 1] = lines[x0 + 1], lines[x0]
        netlist, _ = merge_parallel.merge("\n".join(lines), "cellx")
        nets, p = devices(netlist)["X1"]
        self.assertEqual(nets[:3], ["B", "G", "A"])
        # now X1's orientation leads: its as stays as, X0's as becomes ad
        self.assertAlmostEqual(merge_parallel.number(p["as"]), 5e-12 + 1e-12)
        self.assertAlmostEqual(merge_parallel.number(p["ad"]), 3e-12 + 2e-12)

    def test_different_gate_not_merged(self):
        text = self.text.replace("X1 B G A", "X1 B H A")
        _, counts = merge_parallel.merge(text, "cellx")
        self.assertEqual(counts["devices"], 3)

    def test_garbled_parameter_fails(self):
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge(self.text.replace("w=2u l=1u", "w=2uu l=1u"), "cellx")

    def test_missing_width_fails(self):
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge(self.text.replace("w=2u l=1u", "l=1u"), "cellx")

    def test_missing_cell_fails(self):
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge(self.text, "celly")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(TOOL), str(Path(folder) / "none.spice"),
                                     str(Path(folder) / "out.spice"), "cellx"],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertFalse((Path(folder) / "out.spice").exists())

    def test_no_transistors_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "empty.spice"
            source.write_text(".subckt cellx A VSS\nC0 A VSS 1f\n.ends\n")
            result = subprocess.run([sys.executable, str(TOOL), str(source),
                                     str(Path(folder) / "out.spice"), "cellx"],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
