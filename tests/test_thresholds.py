# ----------------------------------------------------------------------------
# test_thresholds.py : parsing and figures of the thresholds bench
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import thresholds  # noqa: E402

LSB = 7.9e-6
OFFSETS = [0.11, -0.07, 0.03, -0.21, 0.05, 0.3, -0.4]


def trips(prefix=""):
    return {f"{prefix}trip{j}": (j - 0.5 + OFFSETS[j - 1]) * LSB for j in range(1, 8)}


class Parsing(unittest.TestCase):

    def test_known_log(self):
        text = (CASES / "thresholds_lsb.log").read_text()
        names = [f"cell_ids{row}" for row in range(1, 8)]
        figures = thresholds.parse_figures(text, names)
        self.assertAlmostEqual(thresholds.lsb_from(figures), 8.05e-6, delta=1e-12)

    def test_missing_name_fails(self):
        text = (CASES / "thresholds_lsb.log").read_text().replace("cell_ids5", "cell_idz5")
        with self.assertRaises(thresholds.RunError):
            thresholds.parse_figures(text, [f"cell_ids{row}" for row in range(1, 8)])

    def test_garbled_value_fails(self):
        text = (CASES / "thresholds_lsb.log").read_text().replace("8.3e-06", "8.3q-06")
        with self.assertRaises(thresholds.RunError):
            thresholds.parse_figures(text, [f"cell_ids{row}" for row in range(1, 8)])

    def test_name_printed_twice_fails(self):
        text = (CASES / "thresholds_lsb.log").read_text()
        with self.assertRaises(thresholds.RunError):
            thresholds.parse_figures(text + "cell_ids3 = 1e-6\n", ["cell_ids3"])

    def test_negative_sink_current_fails(self):
        figures = {f"cell_ids{row}": 8e-6 for row in range(1, 8)}
        figures["cell_ids4"] = -8e-6
        with self.assertRaises(thresholds.RunError):
            thresholds.lsb_from(figures)


class Figures(unittest.TestCase):

    def test_errors_known_and_unequal(self):
        errors = thresholds.errors_from(trips(), LSB)
        for j in range(1, 8):
            self.assertAlmostEqual(errors[f"error{j}"], OFFSETS[j - 1], places=9)

    def test_errors_follow_their_threshold_in_reverse_order(self):
        reverse = {f"trip{j}": (j - 0.5 + OFFSETS[7 - j]) * LSB for j in range(1, 8)}
        errors = thresholds.errors_from(reverse, LSB)
        self.assertAlmostEqual(errors["error1"], OFFSETS[6], places=9)
        self.assertAlmostEqual(errors["error7"], OFFSETS[0], places=9)

    def test_lsb_factor_of_two_shows(self):
        errors = thresholds.errors_from(trips(), 2 * LSB)
        self.assertLess(errors["error7"], -3)

    def test_pre_trim_prefix(self):
        errors = thresholds.errors_from(trips("pre_"), LSB, "pre_")
        self.assertAlmostEqual(errors["pre_error6"], 0.3, places=9)

    def test_window_edges(self):
        figures = trips()
        figures["trip2"] = (1.5 + 0.75 - 0.001) * LSB
        figures["trip5"] = (4.5 - 0.75 + 0.001) * LSB
        self.assertEqual(thresholds.window_edges(figures, LSB), [2, 5])

    def test_trim_code_bit_order(self):
        levels = {"level_busy": 0.0, "level_ok": 1.0, "level_half": 1.0,
                  "level_trim3": 1.0, "level_trim2": 1.0, "level_trim1": 0.0,
                  "level_trim0": 0.0}
        self.assertEqual(thresholds.trim_from(levels), (12, 1, 1))
        levels.update(level_trim3=0.0, level_trim0=1.0, level_ok=0.0)
        self.assertEqual(thresholds.trim_from(levels), (5, 0, 1))

    def test_unfinished_search_fails(self):
        levels = {f"level_{n}": 0.0 for n in ["busy", "ok", "half", "trim3", "trim2",
                                             "trim1", "trim0"]}
        levels["level_busy"] = 1.0
        with self.assertRaises(thresholds.RunError):
            thresholds.trim_from(levels)


class Command(unittest.TestCase):

    def test_missing_environment_fails(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "thresholds.py")],
                                env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
