# ----------------------------------------------------------------------------
# test_pattern_seeds.py : table of the seeds' pattern runs
# ----------------------------------------------------------------------------
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pattern_seeds"
sys.path.insert(0, str(ROOT / "tools"))

import pattern_seeds  # noqa: E402

TT, SS, FF = "tt_27C_1v20", "ss_n40C_1v14", "ff_85C_1v26"


def run_table(seeds, corners):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "pattern_seeds.py"), str(CASES),
                           "--seeds", *seeds, "--corners", *corners],
                          capture_output=True, text=True)


class Reading(unittest.TestCase):

    def test_codes_right(self):
        self.assertEqual(pattern_seeds.read_run(CASES / "seed_1", TT), (4, None))
        self.assertEqual(pattern_seeds.read_run(CASES / "seed_2", TT), (3, None))

    def test_stop_time(self):
        right, words = pattern_seeds.read_run(CASES / "seed_1", SS)
        self.assertIsNone(right)
        self.assertEqual(words, "stopped at 690.5 ns, time step too small")

    def test_cpu_time(self):
        self.assertAlmostEqual(pattern_seeds.read_cpu(CASES / "seed_1" / f"{TT}.cpu"), 301.52)

    def test_line_without_result_fails(self):
        with self.assertRaises(pattern_seeds.SeedError):
            pattern_seeds.read_run(CASES / "seed_2", FF)

    def test_missing_log_fails(self):
        with self.assertRaises(pattern_seeds.SeedError):
            pattern_seeds.read_run(CASES / "seed_1", FF)

    def test_garbled_cpu_time_fails(self):
        with self.assertRaises(pattern_seeds.SeedError):
            pattern_seeds.read_cpu(CASES / "seed_2" / f"{SS}.cpu")


class Table(unittest.TestCase):

    def test_all_right_passes(self):
        result = run_table(["1"], [TT])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| 1 | 4 of 4 (302 CPU-s) |", result.stdout)

    def test_stop_is_printed_and_fails(self):
        result = run_table(["1"], [TT, SS])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("stopped at 690.5 ns, time step too small (92 CPU-s)", result.stdout)

    def test_missed_code_fails(self):
        result = run_table(["2"], [TT])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("3 of 4 (288 CPU-s)", result.stdout)

    def test_unreadable_run_fails(self):
        for corner in (SS, FF):
            self.assertNotEqual(run_table(["2"], [corner]).returncode, 0, corner)

    def test_missing_seed_fails(self):
        self.assertNotEqual(run_table(["9"], [TT]).returncode, 0)


if __name__ == "__main__":
    unittest.main()
