# ----------------------------------------------------------------------------
# test_plots.py : readers of a signoff run for the datasheet
# ----------------------------------------------------------------------------
import contextlib
import datetime
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = CASES / "plots_run"
STEP_RUN = CASES / "plots_step_run"
STEP_FOLDER = STEP_RUN / "spec" / "step" / "tt_27C_1v20_thigh_7.5e-09"
CONFIG = CASES / "plots_config.toml"

sys.path.insert(0, str(ROOT / "tools"))
import datasheet_tables  # noqa: E402
import plots  # noqa: E402
from signoff_run import RunError, read_config, read_values, run_name  # noqa: E402

TT, SS, FF = "tt_27C_1v20", "ss_n40C_1v14", "ff_85C_1v26"
SOURCE = "schematic with tarcol_slice extracted"


class CopiedRun(unittest.TestCase):
    """Each test may spoil its own copy of the case run."""

    case = RUN

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run = Path(self.folder.name) / "run"
        shutil.copytree(self.case, self.run)

    def tearDown(self):
        self.folder.cleanup()

    def spec(self, *parts):
        return self.run.joinpath("spec", *parts)

    def append(self, path, text):
        with open(path, "a") as stream:
            stream.write(text)

    def replace(self, path, old, new):
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))

    # A run folder without report.json needs its name on the command line.
    run_option = []

    def plots_fail(self, *names):
        """Runs plots.py on the copy and returns its message, which must be an error."""
        error = io.StringIO()
        with contextlib.redirect_stderr(error), contextlib.redirect_stdout(io.StringIO()):
            status = plots.main(["plots.py", str(self.run), "--config", str(CONFIG),
                                 "--out", self.folder.name, *self.run_option,
                                 *[f"--leave-out={name}" for name in plots.PLOTS
                                   if names and name not in names]])
        self.assertEqual(status, 1)
        self.assertEqual(list(Path(self.folder.name).glob("*.png")), [])
        return error.getvalue()

    def tables_fail(self, config=CONFIG):
        error = io.StringIO()
        out = Path(self.folder.name) / "characteristics.rst"
        with contextlib.redirect_stderr(error), contextlib.redirect_stdout(io.StringIO()):
            status = datasheet_tables.main(["datasheet_tables.py", str(self.run), "--config",
                                            str(config), "--out", str(out)])
        self.assertEqual(status, 1)
        self.assertFalse(out.exists())
        return error.getvalue()


# ----------------------------------------------------------------------------
# Plot readers
# ----------------------------------------------------------------------------

class PlotReaders(unittest.TestCase):

    def test_post_trim_figures_of_each_corner(self):
        self.assertEqual(plots.post_trim(RUN, TT),
                         {"errors": [0.011, 0.012, 0.013, 0.014, 0.015, 0.016, 0.017],
                          "trim_code": 7, "trim_half": 1})
        self.assertEqual(plots.post_trim(RUN, SS),
                         {"errors": [-0.021, -0.022, -0.023, -0.024, -0.025, -0.026, -0.027],
                          "trim_code": 8, "trim_half": 0})
        self.assertEqual(plots.post_trim(RUN, FF)["errors"],
                         [0.031, 0.032, 0.033, 0.034, 0.035, 0.036, 0.037])

    def test_model_thresholds_are_the_models(self):
        self.assertEqual(plots.model_thresholds(RUN, TT),
                         [0.101, 0.102, 0.103, 0.104, 0.105, 0.106, 0.107])

    def test_pre_trim_is_the_column_not_the_model(self):
        self.assertEqual(plots.pre_trim(RUN, TT), [0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17])
        self.assertEqual(plots.pre_trim(RUN, SS),
                         [-0.21, -0.22, -0.23, -0.24, -0.25, -0.26, -0.27])

    def test_samples_in_order_with_mean_and_three_sigma(self):
        sampled = plots.samples(RUN, TT, 3)
        self.assertEqual([sample[0] for sample in sampled], [0.01, 0.02, 0.03])
        self.assertEqual(sampled[2][1:], [0.12, 0.13, 0.14, 0.15, 0.16, 0.17])
        for corner, mean, width in ((TT, 0.02, 0.03), (SS, 0.0, 0.12), (FF, 0.09, 0.09)):
            first = plots.spread(plots.samples(RUN, corner, 3))[0]
            self.assertAlmostEqual(first[0], mean, delta=1e-12, msg=corner)
            self.assertAlmostEqual(first[1], width, delta=1e-12, msg=corner)

    def test_sample_counts_from_the_run(self):
        values = read_values(RUN / "spec" / "values.csv")
        self.assertEqual(plots.sample_counts(values), {TT: 3, SS: 3, FF: 3})

    def test_decision_waveforms_and_window(self):
        decision = plots.decision(RUN)
        plus, minus = decision["runs"]["plus"], decision["runs"]["minus"]
        self.assertEqual(plus["v(y7)"][4], 0.0)
        self.assertEqual(plus["v(yb7)"][4], 1.14)
        self.assertEqual(minus["v(y7)"][4], 1.14)
        self.assertEqual(minus["v(yb7)"][4], 0.0)
        self.assertEqual(len(plus["time"]), 8)
        start, end = decision["window"]
        self.assertAlmostEqual(start, 25.2e-9, delta=1e-15)
        self.assertAlmostEqual(end, 30.3e-9, delta=1e-15)
        self.assertEqual((decision["time_ns"], decision["slack_ns"]), (3.52228, 1.17237))

    def test_netlists_named_from_the_run(self):
        values = read_values(RUN / "spec" / "values.csv")
        config = read_config(CONFIG)
        self.assertEqual(plots.trim_inputs(RUN, values, config)["source"],
                         f"transistor column, {SOURCE}")
        self.assertEqual(plots.decision_inputs(RUN, values, config)["source"],
                         f"transistors, {SOURCE}")

    def test_limits_from_the_configuration(self):
        expected = {"samples": 0.5, "stretch": 0.35, "nominal": 0.05}
        self.assertEqual(plots.threshold_limits(read_config(CONFIG)), expected)
        self.assertEqual(plots.threshold_limits(read_config(ROOT / "signoff" / "tarcol.toml")),
                         expected)

    def test_limits_that_differ_between_thresholds(self):
        rows = read_config(CONFIG)["rows"]
        other = dict(next(row for row in rows if row["name"] == "threshold1"),
                     name="threshold2", figure="thresholds.error2", min=-0.4, max=0.4)
        for order in ([other] + rows, rows + [other]):
            with self.assertRaisesRegex(RunError, "2 different limits for the thresholds' "
                                                  "mismatch samples"):
                plots.threshold_limits({"rows": order, "corners": []})

    def test_run_named_on_the_command_line_or_by_its_report(self):
        self.assertEqual(run_name(RUN, "CI run of README section 7"),
                         "CI run of README section 7")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(RUN / "report.json", folder)
            stamp = datetime.datetime(2031, 3, 4, 12, tzinfo=datetime.timezone.utc).timestamp()
            os.utime(Path(folder) / "report.json", (stamp, stamp))
            self.assertEqual(run_name(folder),
                             "signoff run of 2031-03-04 (signoff 1.6c, verdict OPEN)")

    def test_readers_need_no_matplotlib(self):
        script = ("import sys; sys.modules['matplotlib'] = None; "
                  f"sys.path.insert(0, {str(ROOT / 'tools')!r}); import plots; "
                  f"config = plots.read_config({str(CONFIG)!r}); "
                  f"inputs = plots.read_inputs({str(RUN)!r}, config, "
                  "['thresholds_trim', 'thresholds_samples', 'resolve_decision']); "
                  f"inputs |= plots.read_inputs({str(STEP_RUN)!r}, config, ['step_40msps']); "
                  "print(sorted(inputs))")
        result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.strip(), "['resolve_decision', 'step_40msps', "
                         "'thresholds_samples', 'thresholds_trim']")

    def test_every_plot_left_out(self):
        with tempfile.TemporaryDirectory() as folder:
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                status = plots.main(["plots.py", str(RUN), "--config", str(CONFIG),
                                     "--out", folder,
                                     *[f"--leave-out={name}" for name in plots.PLOTS]])
            self.assertEqual(status, 0)
            self.assertEqual(output.getvalue().count("left out on the command line"), 4)
            self.assertEqual(list(Path(folder).iterdir()), [])


class PlotRefusals(CopiedRun):

    def test_missing_model_log(self):
        path = self.spec("model", SS, "command.log")
        path.unlink()
        self.assertIn(f"{path}: no such file", self.plots_fail())

    def test_missing_model_log_left_out(self):
        self.spec("model", SS, "command.log").unlink()
        values = read_values(self.spec("values.csv"))
        config = read_config(CONFIG)
        self.assertEqual(sorted(plots.read_inputs(self.run, config, ["thresholds_samples"])),
                         ["thresholds_samples"])
        with self.assertRaises(RunError):
            plots.trim_inputs(self.run, values, config)

    def test_garbled_line(self):
        path = self.spec("thresholds", FF, "command.log")
        self.append(path, "error8 is 0.1\n")
        self.assertIn(f"{path}:14: unparsed line 'error8 is 0.1'",
                      self.plots_fail("thresholds_trim"))

    def test_figure_not_a_number(self):
        path = self.spec("thresholds", TT, "command.log")
        self.replace(path, "error3 = 0.013", "error3 = nan")
        self.assertIn("nan is not a finite number", self.plots_fail("thresholds_trim"))

    def test_missing_threshold(self):
        self.replace(self.spec("model", FF, "command.log"), "column_error7 = 0.37\n", "")
        self.assertIn("no column_error7", self.plots_fail("thresholds_trim"))

    def test_figure_printed_twice(self):
        self.append(self.spec("thresholds", TT, "command.log"), "error2 = 0.5\n")
        self.assertIn("error2 is printed twice", self.plots_fail("thresholds_trim"))

    def test_trim_code_not_whole(self):
        self.replace(self.spec("thresholds", SS, "command.log"), "trim_code = 8",
                     "trim_code = 8.5")
        self.assertIn("trim_code = 8.5 is not a whole number", self.plots_fail("thresholds_trim"))

    def test_missing_sample(self):
        shutil.rmtree(self.spec("thresholds", f"{SS}_sample_2"))
        self.assertIn("2 sample folders at ss_n40C_1v14, but the run judged samples 1 to 3",
                      self.plots_fail("thresholds_samples"))

    def test_garbled_waveform_row(self):
        path = self.spec("resolve", SS, "resolve_minus.dat")
        self.replace(path, " 2.8200000000e-08  1.1400000000e+00",
                     " 2.8200000000e-08  1.14000000O0e+00")
        self.assertIn(":5: '1.14000000O0e+00' is not a number",
                      self.plots_fail("resolve_decision"))

    def test_short_waveform_row(self):
        path = self.spec("resolve", SS, "resolve_plus.dat")
        self.append(path, " 5.1000000000e-08  1.1400000000e+00\n")
        self.assertIn(":10: unparsed line", self.plots_fail("resolve_decision"))

    def test_waveform_header(self):
        path = self.spec("resolve", SS, "resolve_plus.dat")
        self.replace(path, "v(y7)             v(yb7)", "v(yb7)            v(y7)")
        self.assertIn("header is not time v(ckc) v(ckl) v(y7) v(yb7)",
                      self.plots_fail("resolve_decision"))

    def test_missing_waveform_file(self):
        self.spec("resolve", SS, "resolve_minus.dat").unlink()
        self.assertIn("resolve_minus.dat: no such file", self.plots_fail("resolve_decision"))

    def test_no_decision_time(self):
        self.replace(self.spec("resolve", SS, "run.log"), "time_ns = 3.52228\n",
                     "resolve_wrong = 1\n")
        self.assertIn("run.log: no time_ns line", self.plots_fail("resolve_decision"))

    def test_garbled_decision_time(self):
        self.replace(self.spec("resolve", SS, "run.log"), "time_ns = 3.52228", "time_ns = 3.5 ns")
        self.assertIn("unparsed line 'time_ns = 3.5 ns'", self.plots_fail("resolve_decision"))

    def test_missing_cells_file(self):
        path = self.spec("resolve", SS, "cells.spice")
        path.unlink()
        self.assertIn(f"{path}: no such file", self.plots_fail("resolve_decision"))

    def test_missing_values(self):
        self.spec("values.csv").unlink()
        self.assertIn("values.csv: no such file", self.plots_fail("resolve_decision"))

    def test_garbled_values_line(self):
        self.append(self.spec("values.csv"), "resolve,ss_n40C_1v14,3.5\n")
        self.assertIn("values.csv:26: unparsed line", self.plots_fail("resolve_decision"))


class StepReader(unittest.TestCase):

    def inputs(self):
        return plots.step_inputs(STEP_RUN, read_values(STEP_RUN / "spec" / "values.csv"),
                                 read_config(CONFIG))

    def test_sequence_window_and_rising_edges(self):
        inputs = self.inputs()
        self.assertEqual(inputs["codes"], [0, 6, 7, 6, 7, 5, 7, 0, 7, 7, 3, 0, 6, 7])
        self.assertEqual(inputs["folder"], "tt_27C_1v20_thigh_7.5e-09")
        self.assertAlmostEqual(inputs["high"], 7.5e-9, delta=1e-18)
        self.assertEqual(inputs["rate"], 40.0)
        begin, end = inputs["window"]
        self.assertAlmostEqual(begin, 570e-9, delta=1e-15)
        self.assertAlmostEqual(end, 920e-9, delta=1e-15)
        self.assertEqual(len(inputs["edges"]), 14)
        for index, edge in enumerate(inputs["edges"]):
            self.assertAlmostEqual(edge, 587.5e-9 + 25e-9 * index, delta=1e-15)

    def test_traces_over_the_sequence_only(self):
        inputs = self.inputs()
        times = list(inputs["time"])
        self.assertGreaterEqual(times[0], 570e-9)
        self.assertAlmostEqual(times[-1], 920e-9, delta=1e-15)
        self.assertEqual(len(times), 14 * 4 + 1)
        # cycle 30, code 7 after 0, half a nanosecond before its rising edge
        at = min(range(len(times)), key=lambda index: abs(times[index] - 787e-9))
        self.assertAlmostEqual(times[at], 787e-9, delta=1e-15)
        self.assertAlmostEqual(inputs["nd"][at], 0.53, delta=1e-9)
        self.assertAlmostEqual(inputs["cgd"][at], 0.798, delta=1e-9)
        self.assertAlmostEqual(inputs["col"][at], 0.49, delta=1e-9)

    def test_figures_and_source_of_the_run(self):
        inputs = self.inputs()
        self.assertEqual(inputs["codes_right"], 14)
        self.assertEqual((inputs["nd_error_mv"], inputs["cgd_error_mv"]), (-20.0, 8.0))
        self.assertEqual(inputs["source"], f"transistor column, {SOURCE}")

    def test_post_log_is_the_checkers(self):
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "step_check.py"),
                                 str(STEP_FOLDER / "step.out"), str(ROOT / "bench" / "step.vec")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, (STEP_FOLDER / "post.log").read_text())

    def test_folder_without_report_needs_a_run_name(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "m1_step"
            shutil.copytree(STEP_RUN, run)
            self.assertEqual(plots.run_name(run, "run m1_step"), "run m1_step")
            with self.assertRaisesRegex(RunError, "report.json: no such file"):
                plots.run_name(run)


class StepRefusals(CopiedRun):

    case = STEP_RUN
    run_option = ["--run", "step case"]

    def waves(self):
        return self.spec("step", "tt_27C_1v20_thigh_7.5e-09", "step.out")

    def test_missing_file(self):
        self.waves().unlink()
        self.assertIn(f"{self.waves()}: no such file", self.plots_fail("step_40msps"))

    def test_garbled_line(self):
        self.replace(self.waves(), "\n7.87e-07 ", "\n7.87e-O7 ")
        self.assertIn("step.out:124: unparsed line", self.plots_fail("step_40msps"))

    def test_short_line(self):
        self.append(self.waves(), "9.3e-07 1.2 1.2\n")
        self.assertIn("fields, not 16", self.plots_fail("step_40msps"))

    def test_value_not_finite(self):
        self.replace(self.waves(), " 0.53 0.798 0.49\n", " nan 0.798 0.49\n")
        self.assertIn("v(xcol.xslice7.nd) is not a finite number", self.plots_fail("step_40msps"))

    def test_missing_node(self):
        self.replace(self.waves(), "v(xcol.xslice7.nd)", "v(xcol.xslice6.nd)")
        self.assertIn("no column v(xcol.xslice7.nd)", self.plots_fail("step_40msps"))

    def test_run_shorter_than_the_sequence(self):
        lines = self.waves().read_text().splitlines()
        self.waves().write_text("\n".join(lines[:-1]) + "\n")
        self.assertIn("the run ends at 915.500 ns, but the 36 cycles of the step sequence "
                      "end at 920.000 ns", self.plots_fail("step_40msps"))

    def test_run_longer_than_the_sequence(self):
        last = self.waves().read_text().splitlines()[-1]
        self.append(self.waves(), last.replace("9.2e-07 ", "9.45e-07 ", 1) + "\n")
        self.assertIn("the run ends at 945.000 ns, but the 36 cycles",
                      self.plots_fail("step_40msps"))

    def test_high_time_outside_the_period(self):
        text = self.waves().read_text().replace(" 40 20 7.5 ", " 40 20 30 ")
        self.waves().write_text(text)
        self.assertIn("high time 30 ns outside the period", self.plots_fail("step_40msps"))

    def test_no_value_of_the_row(self):
        self.replace(self.spec("values.csv"), "step_40msps,", "step_40msps_long,")
        self.assertIn("0 values of step_40msps at tt_27C_1v20, not one",
                      self.plots_fail("step_40msps"))

    def test_codes_right_not_whole(self):
        self.replace(self.spec("values.csv"), "step_40msps,tt_27C_1v20 thigh=7.5e-09,14.0",
                     "step_40msps,tt_27C_1v20 thigh=7.5e-09,13.5")
        self.assertIn("step_40msps = 13.5 is not a whole number from 0 to 14",
                      self.plots_fail("step_40msps"))

    def test_no_node_error_in_the_post_log(self):
        path = self.spec("step", "tt_27C_1v20_thigh_7.5e-09", "post.log")
        self.replace(path, "nd_error_mv = -20.00\n", "")
        self.assertIn("post.log: no nd_error_mv line", self.plots_fail("step_40msps"))

    def test_slice_not_extracted(self):
        path = self.spec("step", "tt_27C_1v20_thigh_7.5e-09", "cells.spice")
        self.replace(path, "* tarcol_slice, extracted by the project\n", "")
        values = read_values(self.spec("values.csv"))
        self.assertEqual(plots.step_inputs(self.run, values, read_config(CONFIG))["source"],
                         "transistor column, schematic")


# ----------------------------------------------------------------------------
# Characteristics tables
# ----------------------------------------------------------------------------

def table_lines(run=RUN, config=CONFIG):
    groups = datasheet_tables.characteristics(run, datasheet_tables.read_config(config))
    return groups, {line["name"]: line for lines in groups.values() for line in lines}


def spread(line):
    return [None if cell is None else (round(cell["mean"], 12), round(cell["spread"], 12))
            for cell in line["cells"]]


class Tables(unittest.TestCase):

    def test_rows_in_their_tables(self):
        groups, _ = table_lines()
        self.assertEqual({title: [line["name"] for line in lines]
                          for title, lines in groups.items()},
                         {"Main function": ["pattern_corners"],
                          "Thresholds and trim": ["threshold1", "threshold_nominal"],
                          "Comparator and blocks": ["resolve", "slice_offset"],
                          "Model, logic and flow": ["model_thresholds", "logic_bench",
                                                    "flow_period"],
                          "Stretch": ["threshold1_stretch"]})

    def test_known_values_at_each_corner(self):
        _, lines = table_lines()
        self.assertEqual([cell["value"] for cell in lines["threshold_nominal"]["cells"]],
                         [-0.0293, -0.0176, -0.0527])
        self.assertEqual([cell["value"] for cell in lines["pattern_corners"]["cells"]],
                         [64.0, 64.0, 63.0])
        self.assertEqual([cell and cell["value"] for cell in lines["resolve"]["cells"]],
                         [None, 3.52228, None])
        self.assertEqual(lines["slice_offset"]["cells"][0]["statistic"], "sigma")
        self.assertEqual(lines["threshold1"]["limit"], "+/-0.5")
        self.assertEqual(lines["resolve"]["limit"], "at most 8")
        self.assertEqual(lines["pattern_corners"]["limit"], "64")
        self.assertEqual(lines["logic_bench"]["unit"], "")

    def test_three_sigma_lines_as_mean_and_spread(self):
        _, lines = table_lines()
        # ss lists its high line first in the case run
        self.assertEqual(spread(lines["threshold1"]), [(0.02, 0.03), (0.0, 0.12), (0.09, 0.09)])
        tt = lines["threshold1"]["cells"][0]
        self.assertEqual((tt["low"], tt["high"], tt["count"]), (-0.01, 0.05, 3))

    def test_three_sigma_lines_in_the_other_order(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "run"
            shutil.copytree(RUN, run)
            path = run / "spec" / "values.csv"
            header, *rows = path.read_text().splitlines()
            path.write_text("\n".join([header] + rows[::-1]) + "\n")
            _, lines = table_lines(run)
        self.assertEqual(spread(lines["threshold1"]), [(0.02, 0.03), (0.0, 0.12), (0.09, 0.09)])
        self.assertEqual(spread(lines["threshold1_stretch"]),
                         [(0.02, 0.03), (0.0, 0.12), (0.09, 0.09)])

    def test_worst_of_several_values_in_either_order(self):
        row = {"name": "kick", "min": -0.03, "max": 0.03, "unit": "LSB"}
        records = [{"where": TT, "value": value, "unit": "LSB", "line": index}
                   for index, value in enumerate((0.01, -0.025, 0.02), 2)]
        for order in (records, records[::-1]):
            cell = datasheet_tables.corner_values(row, order, [TT])[TT]
            self.assertEqual((cell["value"], cell["of"]), (-0.025, 3))
            self.assertEqual(datasheet_tables.cell_text(cell), "-0.025 (worst of 3)")

    def test_cell_text(self):
        self.assertEqual(datasheet_tables.cell_text(
            {"mean": 0.00937, "spread": 0.0679, "low": 0, "high": 0, "count": 10}),
            "0.0094 +/- 0.0679")
        self.assertEqual(datasheet_tables.cell_text(
            {"mean": 7.4, "spread": 2.1, "low": 0, "high": 0, "count": 10}), "7.40 +/- 2.10")
        self.assertEqual(datasheet_tables.cell_text(
            {"mean": -7e-8, "spread": 0.12, "low": 0, "high": 0, "count": 10}),
            "0.000 +/- 0.120")

    def test_sources(self):
        _, lines = table_lines()
        self.assertEqual(lines["threshold1"]["source"], SOURCE)
        self.assertEqual(lines["model_thresholds"]["source"], f"model vs {SOURCE}")
        self.assertEqual(lines["logic_bench"]["source"], "RTL")
        self.assertEqual(lines["slice_offset"]["source"], "schematic")
        self.assertEqual(lines["flow_period"]["source"], "")

    def test_statuses(self):
        _, lines = table_lines()
        self.assertEqual({name: line["status"] for name, line in lines.items()},
                         {"pattern_corners": "missed", "threshold1": "met",
                          "threshold_nominal": "missed", "resolve": "met",
                          "slice_offset": "met", "model_thresholds": "met",
                          "logic_bench": "met", "flow_period": "not measured",
                          "threshold1_stretch": "met"})
        self.assertEqual(lines["flow_period"]["not_measured"], [True, False, False])

    def test_document(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "characteristics.rst"
            with contextlib.redirect_stdout(io.StringIO()):
                status = datasheet_tables.main(["datasheet_tables.py", str(RUN), "--config",
                                                str(CONFIG), "--out", str(out),
                                                "--run", "CI run of README section 7"])
            self.assertEqual(status, 0)
            text = out.read_text()
        lines = text.splitlines()
        comment = lines[:lines.index("")]
        self.assertTrue(comment[0].startswith(".. Generated by tools/datasheet_tables.py"))
        self.assertTrue(all(line.startswith("   ") for line in comment[1:]))
        self.assertEqual(" ".join(line[3:] for line in comment),
                         "Generated by tools/datasheet_tables.py from the CI run of README "
                         "section 7. Do not edit; make datasheet_tables writes it again.")
        rules = [index for index, line in enumerate(lines) if line.startswith("====")]
        self.assertEqual(len(rules), 15)
        for first in rules[::3]:
            self.assertEqual(lines[first - 1], "")
            self.assertTrue(lines[first - 2].endswith("."), lines[first - 2])
        header = lines[rules[0] + 1].split()
        self.assertEqual(header, ["Parameter", "Limit", "tt", "ss", "ff", "Unit", "Source",
                                  "Status"])
        threshold = next(line for line in lines if line.startswith("threshold 1 error"))
        self.assertEqual([cell.strip() for cell in threshold.split("  ") if cell.strip()],
                         ["threshold 1 error after trim, mean +/- 3 sigma", "+/-0.5",
                          "0.0200 +/- 0.0300", "0.000 +/- 0.120", "0.0900 +/- 0.0900",
                          "LSB", SOURCE, "met"])


class ReadmeResults(unittest.TestCase):

    README = ("# Project\n\n## 2 Results\n\n" + datasheet_tables.README_BEGIN
              + "\nold table\n" + datasheet_tables.README_END + "\n\n## 3 Next\n")

    def test_block_replaced_between_the_markers(self):
        text = datasheet_tables.replace_results(self.README, "new table\n")
        self.assertEqual(text, "# Project\n\n## 2 Results\n\n" + datasheet_tables.README_BEGIN
                         + "\nnew table\n" + datasheet_tables.README_END + "\n\n## 3 Next\n")

    def test_missing_repeated_or_swapped_markers_fail(self):
        for readme in [self.README.replace(datasheet_tables.README_END, ""),
                       self.README + datasheet_tables.README_BEGIN,
                       "a " + datasheet_tables.README_END + " b " + datasheet_tables.README_BEGIN]:
            with self.assertRaises(RunError):
                datasheet_tables.replace_results(readme, "new\n")

    def test_markdown_rows(self):
        groups, _ = table_lines()
        text = datasheet_tables.markdown_document(groups, read_config(CONFIG)["corners"],
                                                  "CI run of README section 7")
        row = next(line for line in text.splitlines()
                   if line.startswith("| threshold 1 error"))
        self.assertEqual([cell.strip() for cell in row.strip("|").split("|")],
                         ["threshold 1 error after trim, mean +/- 3 sigma", "+/-0.5",
                          "0.0200 +/- 0.0300", "0.000 +/- 0.120", "0.0900 +/- 0.0900",
                          "LSB", SOURCE, "met"])
        self.assertIn("from the CI run of README section 7", text)


class TableRefusals(CopiedRun):

    def test_missing_values(self):
        self.spec("values.csv").unlink()
        self.assertIn("values.csv: no such file", self.tables_fail())

    def test_missing_report(self):
        (self.run / "report.json").unlink()
        self.assertIn("report.json: no such file", self.tables_fail())

    def test_garbled_values_line(self):
        self.replace(self.spec("values.csv"), "resolve,ss_n40C_1v14,3.52228,ns,schematic",
                     "resolve,ss_n40C_1v14,3.52228 ns,ns,schematic")
        self.assertIn("values.csv:11: '3.52228 ns' is not a number", self.tables_fail())

    def test_three_sigma_row_with_one_line(self):
        self.replace(self.spec("values.csv"),
                     'threshold1,"ff_85C_1v26, 3sigma of 3 samples",0.18,LSB,schematic\n', "")
        self.assertIn("1 values of threshold1 at ff_85C_1v26, not a low and a high",
                      self.tables_fail())

    def test_unknown_corner(self):
        self.replace(self.spec("values.csv"), "resolve,ss_n40C_1v14,", "resolve,ss_n40C_1v26,")
        self.assertIn("corner ss_n40C_1v26 is not in the configuration", self.tables_fail())

    def test_row_missing_from_report(self):
        self.replace(self.run / "report.json",
                     '{"name": "resolve", "status": "pass", "text": "3.52228 ns (at most 8) at '
                     'ss_n40C_1v14"},\n', "")
        self.assertIn("not in the report: resolve", self.tables_fail())

    def test_unknown_status(self):
        self.replace(self.run / "report.json", '"name": "resolve", "status": "pass"',
                     '"name": "resolve", "status": "waived"')
        self.assertIn("has status 'waived', not pass or fail", self.tables_fail())

    def test_met_row_missing_a_corner(self):
        self.replace(self.spec("values.csv"),
                     "model_thresholds,ss_n40C_1v14,0.05,LSB,schematic\n", "")
        self.assertIn("model_thresholds is met in report.json, but values.csv has no value at "
                      "ss_n40C_1v14", self.tables_fail())

    def test_limits_not_the_runs(self):
        self.replace(self.run / "report.json", "3.52228 ns (at most 8)", "3.52228 ns (at most 9)")
        self.assertIn("resolve: the configuration's limits (at most 8) are not the run's "
                      "(at most 9)", self.tables_fail())

    def test_garbled_stretch_note(self):
        self.replace(self.run / "report.json", "stretch row threshold1_stretch, met on",
                     "stretch row threshold1_stretch met on")
        self.assertIn("unparsed note", self.tables_fail())

    def test_netlist_not_understood(self):
        self.replace(self.spec("values.csv"), "resolve,ss_n40C_1v14,3.52228,ns,schematic",
                     "resolve,ss_n40C_1v14,3.52228,ns,drawn")
        self.assertIn("netlist drawn is not one of", self.tables_fail())


if __name__ == "__main__":
    unittest.main()
