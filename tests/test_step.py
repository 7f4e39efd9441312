# ----------------------------------------------------------------------------
# test_step.py : step sequence generator and checker
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import pattern  # noqa: E402
import step  # noqa: E402
from tool_figures import run_tool  # noqa: E402


def run_check(waves, vectors="step_small.vec"):
    return run_tool("step_check.py", CASES / waves, CASES / vectors)


class Generator(unittest.TestCase):

    def test_committed_step_is_the_generated_one(self):
        cycles = step.generate()
        self.assertEqual((ROOT / "bench" / "step.sp").read_text(), step.deck(cycles))
        self.assertEqual(pattern.read_vectors(ROOT / "bench" / "step.vec"), cycles)

    def test_sequence_is_scored_after_every_code_is_held(self):
        cycles = step.generate()
        scored = [c["code"] for c in cycles if c["scored"]]
        self.assertEqual(scored, step.SEQUENCE)
        first = next(i for i, c in enumerate(cycles) if c["scored"])
        held = {c["code"] for c in cycles[:first]}
        self.assertLessEqual(set(step.SEQUENCE), held)

    def test_deck_runs_test_mode_at_40_msps(self):
        text = (ROOT / "bench" / "step.sp").read_text()
        self.assertIn(".param fclk=40e6", text)
        self.assertIn(".param thigh={tper/2}", text)
        self.assertIn("v(xcol.xslice7.nd)", text)


class Checker(unittest.TestCase):

    def test_all_right(self):
        status, figures, _ = run_check("step_right.out")
        self.assertEqual(status, 0)
        self.assertEqual(figures["codes_right"], 3)
        self.assertAlmostEqual(figures["nd_error_mv"], 30.0, places=2)
        self.assertAlmostEqual(figures["cgd_error_mv"], -12.0, places=2)

    def test_worst_is_largest_magnitude_in_either_order(self):
        _, first, _ = run_check("step_worst_first.out")
        _, second, _ = run_check("step_right.out")
        self.assertAlmostEqual(first["nd_error_mv"], -45.0, places=2)
        self.assertAlmostEqual(second["nd_error_mv"], 30.0, places=2)

    def test_one_wrong_code(self):
        status, figures, text = run_check("step_one_wrong.out")
        self.assertEqual(status, 0)
        self.assertEqual(figures["codes_right"], 2)
        self.assertIn("miss cycle 6: code 7, T1..T7 read 1111110", text)

    def test_high_time_outside_the_period_fails(self):
        self.assertNotEqual(run_check("step_high_too_long.out")[0], 0)

    def test_garbled_line_fails(self):
        self.assertNotEqual(run_check("step_garbled.out")[0], 0)

    def test_missing_node_fails(self):
        self.assertNotEqual(run_check("step_no_nd.out")[0], 0)

    def test_missing_file_fails(self):
        self.assertNotEqual(run_check("step_none.out")[0], 0)

    def test_code_never_held_fails(self):
        self.assertNotEqual(run_check("step_right.out", "step_never_held.vec")[0], 0)


if __name__ == "__main__":
    unittest.main()
