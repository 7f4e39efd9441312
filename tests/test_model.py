# ----------------------------------------------------------------------------
# test_model.py : column model, its parameters file and the trim yield bench
# ----------------------------------------------------------------------------
import csv
import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "tarcol_column.sv"
PROBE = ROOT / "tests" / "model" / "tarcol_model_tb.sv"
YIELD = ROOT / "model" / "tarcol_yield_tb.sv"
TRIM = ROOT / "rtl" / "tarcol_trim.sv"
EXAMPLE = CASES / "model_params_example.txt"
SPREADS = CASES / "model_spreads_example.txt"


def compile_bench(work, top, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} not found")
    image = Path(work) / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    return image


def simulate(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image)] + list(plusargs),
                          capture_output=True, text=True, timeout=300)


def read_settings(path):
    settings = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            settings[fields[0]] = float(fields[1])
    return settings


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = value.strip()
    return figures


# ----------------------------------------------------------------------------
# Closed form of the column, from the parameters file
# ----------------------------------------------------------------------------

class Column:

    def __init__(self, path):
        self.p = read_settings(path)

    def cell(self, k):
        return self.p[f"cell_ua_{k}"]

    def lsb(self):
        return sum(self.cell(k) for k in range(1, 8)) / 7

    def half(self, code, half):
        return self.p[f"ref_half_ua_{code}_{half}"]

    def gain(self, j):
        return self.p[f"mirror_gain_{j}"]

    def offset(self, j):
        return self.p[f"slice_offset_ua_{j}"]

    def trip(self, j, code, half, offset_shift=0.0):
        return ((2 * j + 3) * self.half(code, half) + self.offset(j) + offset_shift) / self.gain(j)

    def error(self, j, code, half, offset_shift=0.0):
        return (self.trip(j, code, half, offset_shift) - self.p["aon_ua"]) / self.lsb() - (j - 0.5)

    def thermometer(self, column_ua, code=8, half=0):
        bits = ["1" if self.gain(j) * column_ua > (2 * j + 3) * self.half(code, half) + self.offset(j) else "0"
                for j in range(7, 0, -1)]
        return "".join(bits)

    def search_current(self):
        return self.p["aon_ua"] + self.p["replica_ua"] + sum(self.cell(k) for k in (1, 2, 3))

    def searched_code(self):
        reads = [self.thermometer(self.search_current(), code, 0)[3] == "1" for code in range(16)]
        code = 0
        for bit in (8, 4, 2, 1):
            if reads[code | bit]:
                code |= bit
        return code


# ----------------------------------------------------------------------------
# Parameters file
# ----------------------------------------------------------------------------

class ParametersFile(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.TemporaryDirectory()
        cls.image = compile_bench(cls.work.name, "tarcol_model_tb", [MODEL, PROBE])

    @classmethod
    def tearDownClass(cls):
        cls.work.cleanup()

    def stops(self, case, message):
        run = simulate(self.image, f"+params={CASES / case}")
        self.assertNotEqual(run.returncode, 0, run.stdout)
        self.assertIn(message, run.stdout + run.stderr)
        self.assertNotIn("probe complete", run.stdout)

    def test_example_reads(self):
        run = simulate(self.image, f"+params={EXAMPLE}")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("probe complete", run.stdout)

    def test_missing_line_stops(self):
        self.stops("model_params_missing.txt", "lacks cell_ua_5")

    def test_repeated_line_stops(self):
        self.stops("model_params_repeated.txt", "aon_ua repeated")

    def test_unknown_name_stops(self):
        self.stops("model_params_unknown.txt", "unknown name cell_ua_8")

    def test_garbled_value_stops(self):
        self.stops("model_params_garbled.txt", "not read: 'slice_offset_ua_3       0.2O'")

    def test_zero_gain_stops(self):
        self.stops("model_params_zero_gain.txt", "out of range: mirror_gain_3")

    def test_absent_file_stops(self):
        self.stops("model_params_absent.txt", "cannot open parameters file")

    def test_no_plusarg_stops(self):
        run = simulate(self.image)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no parameters file", run.stdout + run.stderr)


# ----------------------------------------------------------------------------
# Known answers of the model
# ----------------------------------------------------------------------------

class KnownAnswers(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.TemporaryDirectory()
        image = compile_bench(cls.work.name, "tarcol_model_tb", [MODEL, PROBE])
        run = simulate(image, f"+params={EXAMPLE}")
        if run.returncode != 0 or "probe complete" not in run.stdout:
            raise AssertionError(f"probe failed:\n{run.stdout}{run.stderr}")
        cls.figures = read_figures(run.stdout)
        cls.column = Column(EXAMPLE)

    @classmethod
    def tearDownClass(cls):
        cls.work.cleanup()

    def figure(self, name):
        self.assertIn(name, self.figures)
        return float(self.figures[name])

    def test_thresholds_at_code_8_match_closed_form(self):
        for j in range(1, 8):
            self.assertAlmostEqual(self.figure(f"code8_half0_{j}"), self.column.error(j, 8, 0), delta=1e-6)

    def test_thresholds_differ(self):
        values = [self.figure(f"code8_half0_{j}") for j in range(1, 8)]
        self.assertEqual(len(set(round(v, 6) for v in values)), 7)

    def test_code_9_moves_every_threshold_up(self):
        for j in range(1, 8):
            low = self.figure(f"code8_half0_{j}")
            high = self.figure(f"code9_half0_{j}")
            self.assertGreater(high - low, 0.02)
            self.assertAlmostEqual(high, self.column.error(j, 9, 0), delta=1e-6)

    def test_half_moves_up_half_a_step(self):
        for j in range(1, 8):
            step = self.figure(f"code9_half0_{j}") - self.figure(f"code8_half0_{j}")
            half = self.figure(f"code8_half1_{j}") - self.figure(f"code8_half0_{j}")
            self.assertAlmostEqual(half, step / 2, delta=1e-6)

    def test_offset_4_moves_threshold_4_alone(self):
        for j in range(1, 8):
            before = self.figure(f"code8_half0_{j}")
            after = self.figure(f"offset4_{j}")
            if j == 4:
                self.assertAlmostEqual(after - before, 0.5 / self.column.gain(4) / self.column.lsb(), delta=1e-6)
            else:
                self.assertAlmostEqual(after, before, delta=1e-9)

    def test_pad_conversions_toggle_at_the_thresholds(self):
        for j in range(1, 8):
            self.assertEqual(self.figures[f"below_{j}"], "0" * (8 - j) + "1" * (j - 1))
            self.assertEqual(self.figures[f"above_{j}"], "0" * (7 - j) + "1" * j)

    def test_decision_times(self):
        p = self.column.p
        base = p["decide_t0_ns"] + p["outlatch_ns"]
        self.assertAlmostEqual(self.figure("delay_od"), base, delta=0.002)
        self.assertAlmostEqual(self.figure("delay_od_100"), base + p["decide_tau_ns"] * math.log(100), delta=0.002)
        self.assertAlmostEqual(self.figure("delay6_od_10"), base + p["decide_tau_ns"] * math.log(10), delta=0.002)

    def test_undecided_comparator_leaves_it_to_the_sr_latch(self):
        p = self.column.p
        self.assertGreater(p["decide_t0_ns"] + p["decide_tau_ns"] * math.log(p["decide_od_ua"] / 1e-12),
                           p["clkgen_td_ns"])
        self.assertAlmostEqual(self.figure("delay_floor"), p["clkgen_td_ns"] + p["outlatch_ns"],
                               delta=0.002)
        self.assertEqual(self.figures["floor_after"], "0")

    def test_short_high_phase_keeps_t(self):
        self.assertEqual(self.figures["miss_before"], "1")
        self.assertEqual(self.figures["miss_after"], "1")

    def test_supply_current(self):
        p = self.column.p
        legs = 1 + sum(self.column.gain(j) for j in range(1, 8))
        stopped = p["idd_static_ua"] + legs * self.column.search_current()
        self.assertAlmostEqual(self.figure("idd_stopped"), stopped, delta=1e-6)
        self.assertAlmostEqual(self.figure("idd_running"), stopped + p["conv_charge_pc"] * 20.0, delta=1e-6)

    def test_thermometer_of_the_search_current(self):
        self.assertEqual(self.figures["thermometer_search"], self.column.thermometer(self.column.search_current()))

    def test_written_weights(self):
        column_ua = self.column.p["aon_ua"] + sum(self.column.cell(k) for k in (1, 3, 5, 7))
        expected = self.column.thermometer(column_ua)
        self.assertEqual(self.figures["thermometer_odd_weights"], expected)
        self.assertEqual(self.figures["thermometer_cell_off"], expected)

    def test_unknown_weight_gives_unknown_t(self):
        self.assertEqual(self.figures["thermometer_unknown_weight"], "xxxxxxx")
        self.assertEqual(self.figures["idd_unknown_weight"], "nan")

    def test_unknown_code_gives_unknown_t(self):
        column_ua = self.column.p["aon_ua"] + sum(self.column.cell(k) for k in (1, 3, 5, 7))
        self.assertEqual(self.figures["thermometer_unknown_trim"], "xxxxxxx")
        self.assertEqual(self.figures["thermometer_trim_known"], self.column.thermometer(column_ua))
        self.assertEqual(self.figures["thermometer_unknown_half"], "xxxxxxx")


# ----------------------------------------------------------------------------
# Trim yield bench
# ----------------------------------------------------------------------------

def summary_count(text, label):
    for line in text.splitlines():
        if line.strip().startswith(label):
            match = re.search(r"(\d+) of (\d+)", line[len(line) - len(line.lstrip()) + len(label):])
            if match:
                return int(match.group(1)), int(match.group(2))
    raise AssertionError(f"no summary line {label}")


def report_section(text, title):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(title))
    section = []
    for line in lines[start + 2:]:
        if not line.strip():
            break
        section.append(line.split())
    return section


class TrimYield(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.TemporaryDirectory()
        cls.image = compile_bench(cls.work.name, "tarcol_yield_tb", [TRIM, MODEL, YIELD])

    @classmethod
    def tearDownClass(cls):
        cls.work.cleanup()

    def run_yield(self, spreads, draws, name, first=0):
        report = Path(self.work.name) / f"{name}.txt"
        table = Path(self.work.name) / f"{name}.csv"
        run = simulate(self.image, f"+params={EXAMPLE}", f"+spreads={spreads}", f"+draws={draws}",
                       f"+first={first}", f"+report={report}", f"+table={table}")
        return run, report, table

    def finished(self, spreads, draws, name, first=0):
        run, report, table = self.run_yield(spreads, draws, name, first)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("bench complete", run.stdout)
        text = report.read_text()
        self.assertIn("report complete", text)
        with open(table) as f:
            rows = list(csv.DictReader(f))
        self.assertEqual(len(rows), draws)
        return text, rows

    def test_zero_spreads_give_the_closed_form(self):
        column = Column(EXAMPLE)
        code = column.searched_code()
        text, rows = self.finished(CASES / "model_spreads_zero.txt", 2, "zero")
        self.assertEqual(summary_count(text, "trim yield, ok and within +/-0.50 LSB"), (2, 2))
        self.assertEqual(report_section(text, "Codes after the search"), [[str(code), "1", "2"]])
        for row in rows:
            self.assertEqual((row["ok"], row["code"], row["half"]), ("1", str(code), "1"))
            for j in range(1, 8):
                self.assertLessEqual(abs(float(row[f"pre{j}"]) - column.error(j, 8, 0)), 0.005 + 1e-4)
                self.assertLessEqual(abs(float(row[f"post{j}"]) - column.error(j, code, 1)), 0.005 + 1e-4)

    def test_report_agrees_with_the_draws(self):
        text, rows = self.finished(SPREADS, 12, "example")
        passed = sum(row["within_limit"] == "1" for row in rows)
        stretch = sum(row["within_stretch"] == "1" for row in rows)
        self.assertEqual(summary_count(text, "trim yield, ok and within +/-0.50 LSB"), (passed, 12))
        self.assertEqual(summary_count(text, "ok and within +/-0.35 LSB"), (stretch, 12))
        for title, prefix, chosen in (("Threshold errors before trim", "pre", rows),
                                      ("Threshold errors after trim", "post", [r for r in rows if r["ok"] == "1"])):
            for line in report_section(text, title):
                j = int(line[0])
                values = [float(row[f"{prefix}{j}"]) for row in chosen]
                mean = sum(values) / len(values)
                sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
                self.assertEqual(int(line[1]), len(values))
                self.assertAlmostEqual(float(line[2]), mean, delta=1e-4)
                self.assertAlmostEqual(float(line[3]), sigma, delta=1e-4)
                self.assertAlmostEqual(float(line[4]), min(values), delta=1e-4)
                self.assertAlmostEqual(float(line[5]), max(values), delta=1e-4)
                self.assertLess(min(values), max(values))

    def test_one_draw_runs_again_alone(self):
        _, rows = self.finished(SPREADS, 3, "three")
        _, alone = self.finished(SPREADS, 1, "alone", first=2)
        self.assertEqual(alone[0], rows[2])
        self.assertNotEqual({k: v for k, v in rows[1].items() if k != "draw"},
                            {k: v for k, v in rows[2].items() if k != "draw"})

    def test_wide_spreads_list_failing_draws(self):
        text, rows = self.finished(CASES / "model_spreads_wide.txt", 12, "wide")
        histogram = {}
        for row in rows:
            histogram[(row["code"], row["half"])] = histogram.get((row["code"], row["half"]), 0) + 1
        self.assertGreater(len(histogram), 2)
        listed = {(line[0], line[1]): int(line[2]) for line in report_section(text, "Codes after the search")}
        self.assertEqual(listed, histogram)
        failing = [row["draw"] for row in rows if row["within_limit"] != "1"]
        self.assertGreater(len(failing), 0)
        listed = report_section(text, "Failing draws")
        self.assertEqual([line[0] for line in listed], failing)
        for line in listed:
            self.assertTrue(" ".join(line[1:]).startswith(("search", "threshold")), line)

    def test_missing_spread_stops(self):
        run, report, _ = self.run_yield(CASES / "model_spreads_missing.txt", 1, "missing")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("lacks sigma_gain_rel", run.stdout + run.stderr)
        self.assertFalse(report.exists())

    def test_garbled_spread_stops(self):
        run, report, _ = self.run_yield(CASES / "model_spreads_garbled.txt", 1, "garbled")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("not read: 'sigma_offset_ua         0.45 uA'", run.stdout + run.stderr)
        self.assertFalse(report.exists())


if __name__ == "__main__":
    unittest.main()
