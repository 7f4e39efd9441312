# ----------------------------------------------------------------------------
# test_pattern.py : pattern generator and checker
# ----------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import pattern  # noqa: E402
import pattern_check  # noqa: E402
from tool_figures import run_tool  # noqa: E402


def run_check(waves, vectors="pattern_small.vec"):
    status, figures, _ = run_tool("pattern_check.py", CASES / waves, CASES / vectors)
    return status, figures


class Generator(unittest.TestCase):

    def test_committed_pattern_is_the_generated_one(self):
        cycles = pattern.generate()
        self.assertEqual(pattern.read_vectors(ROOT / "bench" / "pattern.vec"), cycles)
        self.assertEqual((ROOT / "bench" / "pattern.sp").read_text(), pattern.deck(cycles))

    def test_properties_hold(self):
        pattern.check_properties(pattern.generate())

    def test_every_scored_cycle_depends_only_on_written_rows(self):
        cycles = pattern.generate()
        first = next(i for i, c in enumerate(cycles) if c["scored"])
        self.assertEqual(first, pattern.WRITE_CYCLES)
        self.assertEqual({c["row"] for c in cycles[:first]}, set(range(1, 8)))

    def test_unwritten_row_is_refused(self):
        cycles = pattern.generate()
        cycles[3] = dict(cycles[3], row=1)
        with self.assertRaises(ValueError):
            pattern.check_properties(cycles)

    def test_wrong_expected_code_is_refused(self):
        cycles = pattern.generate()
        cycles[20] = dict(cycles[20], code=(cycles[20]["code"] + 1) % 8)
        with self.assertRaises(ValueError):
            pattern.check_properties(cycles)

    def test_missing_full_scale_step_is_refused(self):
        cycles = [c for c in pattern.generate()]
        scored = [c for c in cycles if c["scored"]]
        codes = [c["code"] for c in scored]
        for index in range(len(codes) - 1):
            if codes[index] == 7 and codes[index + 1] == 0:
                with self.assertRaises(ValueError):
                    pattern.check_properties(cycles[:pattern.WRITE_CYCLES + index + 1]
                                             + cycles[pattern.WRITE_CYCLES + index + 2:])
                return
        self.fail("pattern has no 7 to 0 step")


class OtherPattern(unittest.TestCase):

    def run_generator(self, *args):
        return subprocess.run([sys.executable, str(ROOT / "tools" / "pattern.py"), *args],
                              capture_output=True, text=True, cwd=ROOT)

    def test_user_vectors_are_accepted(self):
        pattern.check_codes(pattern.read_vectors(CASES / "pattern_user.vec"))

    def test_row_read_before_its_write_is_refused(self):
        with self.assertRaisesRegex(ValueError, "row 4 before it is written"):
            pattern.check_codes(pattern.read_vectors(CASES / "pattern_user_unwritten.vec"))

    def test_wrong_code_is_refused(self):
        with self.assertRaisesRegex(ValueError, "cycle 3 expects"):
            pattern.check_codes(pattern.read_vectors(CASES / "pattern_user_wrong_code.vec"))

    def test_row_out_of_range_is_refused(self):
        with self.assertRaisesRegex(ValueError, "writes row 8"):
            pattern.check_codes(pattern.read_vectors(CASES / "pattern_user_row.vec"))

    def test_garbled_vectors_are_refused(self):
        with self.assertRaisesRegex(ValueError, "unparsed line"):
            pattern.read_vectors(CASES / "pattern_user_garbled.vec")

    def test_seed_goes_to_its_folder_and_leaves_the_bench(self):
        committed = (ROOT / "bench" / "pattern.sp").read_text()
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_generator("--seed", "3", "--out", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(pattern.read_vectors(Path(folder) / "pattern.vec"),
                             pattern.generate(3))
            text = (Path(folder) / "pattern.sp").read_text()
            self.assertIn("from seed 3", text.splitlines()[0])
            self.assertNotEqual(text, committed)
            config = (Path(folder) / "pattern.toml").read_text()
            self.assertIn(f'deck = "{Path(folder).as_posix()}/pattern.sp"', config)
            self.assertIn(f"{Path(folder).as_posix()}/pattern.vec'", config)
        self.assertEqual((ROOT / "bench" / "pattern.sp").read_text(), committed)

    def test_vector_file_goes_to_its_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_generator("--vectors", str(CASES / "pattern_user.vec"),
                                        "--out", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(pattern.read_vectors(Path(folder) / "pattern.vec"),
                             pattern.read_vectors(CASES / "pattern_user.vec"))
            self.assertIn("2-cycle", (Path(folder) / "pattern.sp").read_text().splitlines()[0])

    def test_bad_vector_file_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("pattern_user_wrong_code.vec", "pattern_user_garbled.vec",
                         "no_such_file.vec"):
                result = self.run_generator("--vectors", str(CASES / name), "--out", folder)
                self.assertNotEqual(result.returncode, 0, name)
            self.assertEqual(list(Path(folder).iterdir()), [])

    def test_seed_needs_a_folder(self):
        self.assertNotEqual(self.run_generator("--seed", "3").returncode, 0)


class Checker(unittest.TestCase):

    def test_all_right(self):
        code, figures = run_check("pattern_right.out")
        self.assertEqual(code, 0)
        self.assertEqual(figures["codes_right"], 4)

    def test_power_over_scored_cycles_only(self):
        # 1 mA from 1.2 V while scored, 5 mA during the writes
        code, figures = run_check("pattern_right.out")
        self.assertAlmostEqual(figures["power_mw"], 1.2, places=3)

    def test_one_wrong_code(self):
        code, figures = run_check("pattern_one_wrong.out")
        self.assertEqual(code, 0)
        self.assertEqual(figures["codes_right"], 3)

    def test_bubble_is_wrong(self):
        code, figures = run_check("pattern_bubble.out")
        self.assertEqual(figures["codes_right"], 3)

    def test_sampling_before_the_evaluation_reads_the_previous_code(self):
        waves = pattern_check.read_waves(CASES / "pattern_right.out")
        cycles = pattern.read_vectors(CASES / "pattern_small.vec")
        saved = pattern_check.SAMPLE_BEFORE_NS
        try:
            pattern_check.SAMPLE_BEFORE_NS = 26.0
            right, _, _ = pattern_check.score(waves, cycles)
        finally:
            pattern_check.SAMPLE_BEFORE_NS = saved
        self.assertEqual(right, 0)

    def test_garbled_line_fails(self):
        code, figures = run_check("pattern_garbled.out")
        self.assertNotEqual(code, 0)
        self.assertNotIn("codes_right", figures)

    def test_missing_column_fails(self):
        code, figures = run_check("pattern_no_tref.out")
        self.assertNotEqual(code, 0)

    def test_missing_file_fails(self):
        code, figures = run_check("no_such_run.out")
        self.assertNotEqual(code, 0)

    def test_short_run_fails(self):
        lines = (CASES / "pattern_right.out").read_text().splitlines()
        waves = pattern_check.read_waves(CASES / "pattern_right.out")
        cycles = pattern.read_vectors(CASES / "pattern_small.vec") + \
            [dict(pattern.read_vectors(CASES / "pattern_small.vec")[-1])]
        self.assertTrue(len(lines) > 10)
        with self.assertRaises(pattern_check.CheckError):
            pattern_check.score(waves, cycles)


if __name__ == "__main__":
    unittest.main()
