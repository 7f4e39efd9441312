# ----------------------------------------------------------------------------
# test_wakeup.py : wake-up deck and its checker
# ----------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import pattern  # noqa: E402
import pattern_check  # noqa: E402
import wakeup_check  # noqa: E402
from tool_figures import run_tool  # noqa: E402

PERIOD_NS = 50.0
START_NS = 20.0
HIGH_NS = 7.5
RAMP_NS = 10.0
SUPPLY = 1.2
CODES = [None, None, 3, 0, 7, 5, 2, 6, 1, 4]


def cycles():
    return [{"row": 1, "wd": 1, "inputs": [0] * 7, "scored": code is not None,
             "code": code or 0} for code in CODES]


def waves(wrong=(), step_ns=0.5):
    """T takes each cycle's code 3 ns after CLK rises, or its complement in a wrong cycle."""
    time = np.arange(0.0, START_NS + len(CODES) * PERIOD_NS + step_ns, step_ns)
    columns = {"time": time * 1e-9,
               "v(vdd)": SUPPLY * np.clip(time / RAMP_NS, 0.0, 1.0),
               "i(vdd)": np.full(time.size, -1e-3),
               "v(fref)": np.full(time.size, 1e3 / PERIOD_NS),
               "v(tref)": np.full(time.size, START_NS),
               "v(thighref)": np.full(time.size, HIGH_NS)}
    bits = np.zeros((7, time.size))
    for index, code in enumerate(CODES):
        shown = [0] * 7 if code is None else pattern_check.thermometer(code)
        if index in wrong:
            shown = [1 - b for b in shown]
        rise = START_NS + (index + 1) * PERIOD_NS - HIGH_NS
        bits[:, time >= rise + 3.0] = np.array(shown)[:, None]
    for j in range(7):
        columns[f"v(t{j + 1})"] = SUPPLY * bits[j]
    return columns


def expected_us(index):
    """CLK rises in cycle index, less VDD reaching 90 % of its ramp."""
    return (START_NS + (index + 1) * PERIOD_NS - HIGH_NS - 0.9 * RAMP_NS) / 1e3


def write(folder, columns, names=None):
    names = names or list(columns)
    lines = [" ".join(names)]
    for row in range(columns["time"].size):
        lines.append(" ".join(f"{columns[name][row]:.9e}" for name in names))
    path = Path(folder) / "pattern.out"
    path.write_text("\n".join(lines) + "\n")
    pattern.write_vectors(cycles(), Path(folder) / "pattern.vec", script="tests/test_wakeup.py")
    return path


def run_check(*args):
    return run_tool("wakeup_check.py", *args)


class Deck(unittest.TestCase):

    def test_supplies_ramp_and_nothing_is_started(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "tools" / "pattern.py"),
                                     "--wakeup", "--out", folder],
                                    capture_output=True, text=True, cwd=ROOT)
            self.assertEqual(result.returncode, 0, result.stderr)
            text = (Path(folder) / "pattern.sp").read_text()
            vectors = pattern.read_vectors(Path(folder) / "pattern.vec")
            config = (Path(folder) / "pattern.toml").read_text()
        self.assertIn("vdd   vdd  0 pwl(0 0 10n {vdd})", text)
        self.assertIn("vdrv  vdrv 0 pwl(0 0 10n {vdd})", text)
        self.assertIn("ibias vdd ibias pwl(0 0 10n 8u)", text)
        self.assertNotIn(".ic", text)
        self.assertEqual(vectors, pattern.generate() + pattern.generate())
        self.assertIn('name = "wakeup"', config)
        self.assertIn("tools/wakeup_check.py", config)

    def test_committed_deck_keeps_its_start(self):
        text = (ROOT / "bench" / "pattern.sp").read_text()
        self.assertIn("vdd   vdd  0 {vdd}", text)
        self.assertIn(".ic v(xcol.xcell1.q)=0", text)


class Checker(unittest.TestCase):

    def test_known_wakeup(self):
        result = wakeup_check.wakeup(waves(wrong=(2, 3, 4)), cycles())
        self.assertEqual(result["first_cycle"], 5)
        self.assertAlmostEqual(result["wakeup_us"], expected_us(5), places=6)
        self.assertEqual(result["codes_right_after"], 5)
        self.assertEqual(result["codes_wrong"], 3)
        self.assertFalse(result["every_code_right"])

    def test_last_miss_counts_whichever_run_is_longer(self):
        long_then_short = wakeup_check.wakeup(waves(wrong=(2, 3, 4, 6)), cycles())
        short_then_long = wakeup_check.wakeup(waves(wrong=(2, 5, 6, 7)), cycles())
        self.assertEqual(long_then_short["first_cycle"], 7)
        self.assertAlmostEqual(long_then_short["wakeup_us"], expected_us(7), places=6)
        self.assertEqual(short_then_long["first_cycle"], 8)
        self.assertAlmostEqual(short_then_long["wakeup_us"], expected_us(8), places=6)

    def test_every_code_right_gives_the_first_scored_cycle(self):
        result = wakeup_check.wakeup(waves(), cycles())
        self.assertTrue(result["every_code_right"])
        self.assertEqual(result["first_cycle"], 2)
        self.assertAlmostEqual(result["wakeup_us"], expected_us(2), places=6)

    def test_wrong_last_code_fails(self):
        with self.assertRaisesRegex(pattern_check.CheckError, "last conversion"):
            wakeup_check.wakeup(waves(wrong=(4, 9)), cycles())

    def test_no_scored_cycle_fails(self):
        unscored = [dict(cycle, scored=False) for cycle in cycles()]
        with self.assertRaisesRegex(pattern_check.CheckError, "no scored cycle"):
            wakeup_check.wakeup(waves(), unscored)

    def test_supply_never_up_fails(self):
        columns = waves()
        columns["v(vdd)"] = np.zeros(columns["time"].size)
        with self.assertRaisesRegex(pattern_check.CheckError, "VDD ends"):
            wakeup_check.wakeup(columns, cycles())

    def test_command_prints_the_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, waves(wrong=(2, 3)))
            status, figures, text = run_check(str(path), str(Path(folder) / "pattern.vec"))
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figures["wakeup_us"], expected_us(4), places=4)
        self.assertEqual(figures["first_cycle"], 4)
        self.assertEqual(text.count("miss cycle"), 2)

    def test_missing_high_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = waves()
            path = write(folder, columns, [name for name in columns if name != "v(thighref)"])
            status, figures, _ = run_check(str(path), str(Path(folder) / "pattern.vec"))
        self.assertNotEqual(status, 0)
        self.assertNotIn("wakeup_us", figures)

    def test_garbled_and_missing_runs_fail(self):
        for name in ("pattern_garbled.out", "no_such_run.out"):
            status, figures, _ = run_check(str(CASES / name), str(CASES / "pattern_small.vec"))
            self.assertNotEqual(status, 0, name)
            self.assertNotIn("wakeup_us", figures)

    def test_missing_vectors_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, waves())
            self.assertNotEqual(run_check(str(path))[0], 0)
            self.assertNotEqual(run_check(str(path), str(Path(folder) / "none.vec"))[0], 0)


if __name__ == "__main__":
    unittest.main()
