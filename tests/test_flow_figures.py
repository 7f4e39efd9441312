# ----------------------------------------------------------------------------
# test_flow_figures.py : figures read from the flow's reports
# ----------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "flow_figures.py"

NAMES = ["period_ns", "derate_percent", "setup_slack_ns", "hold_slack_ns", "route_violations"]


def run(report="flow_finish.rpt", log=None, route="flow_route.json", sdc=None):
    with tempfile.TemporaryDirectory() as folder:
        if log is None:
            log = CASES / "flow_report.log"
        if sdc is not None:
            # Real logs name the SDC by its absolute path.
            log = Path(folder) / "6_report.log"
            log.write_text(f"read_db 6_1_fill.odb\nread_sdc {CASES / sdc}\n")
        result = subprocess.run([sys.executable, str(SCRIPT),
                                 "--report", str(CASES / report),
                                 "--log", str(log),
                                 "--route", str(CASES / route)],
                                capture_output=True, text=True)
    lines = result.stdout.splitlines()
    figures = {}
    for line in lines:
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, lines, figures


class KnownAnswers(unittest.TestCase):

    def test_every_figure_of_the_final_run(self):
        result, lines, figures = run()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual([line.split(" = ")[0] for line in lines], NAMES)
        self.assertEqual(figures, {"period_ns": 10.0, "derate_percent": 5.0,
                                   "setup_slack_ns": 1.7168, "hold_slack_ns": 0.1262,
                                   "route_violations": 0})

    def test_split_derate_takes_the_smallest(self):
        result, _, figures = run(sdc="flow_split.sdc")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["period_ns"], 8.0)
        self.assertAlmostEqual(figures["derate_percent"], 3.0, places=6)

    def test_late_derate_alone_is_no_derate(self):
        result, _, figures = run(sdc="flow_late_only.sdc")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["derate_percent"], 0.0)

    def test_route_violations_are_the_final_count(self):
        result, _, figures = run(route="flow_route_violations.json")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["route_violations"], 3)


class WorstCorner(unittest.TestCase):

    def test_slow_corner_worse(self):
        result, _, figures = run(report="flow_finish_slow_worse.rpt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["setup_slack_ns"], -0.25)
        self.assertEqual(figures["hold_slack_ns"], 0.04)

    def test_fast_corner_worse(self):
        result, _, figures = run(report="flow_finish_fast_worse.rpt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["setup_slack_ns"], 0.3)
        self.assertEqual(figures["hold_slack_ns"], -0.0312)


class Refused(unittest.TestCase):

    def assert_fails(self, message, **files):
        result, lines, _ = run(**files)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(lines, [])
        self.assertIn(message, result.stderr)

    def test_missing_corner_section(self):
        self.assert_fails("no hold slack section for fast", report="flow_finish_no_fast_hold.rpt")

    def test_garbled_slack_line(self):
        self.assert_fails("unparsed line", report="flow_finish_garbled.rpt")

    def test_missing_report(self):
        self.assert_fails("no such file", report="flow_absent.rpt")

    def test_missing_derate(self):
        self.assert_fails("no set_timing_derate", sdc="flow_no_derate.sdc")

    def test_garbled_derate(self):
        self.assert_fails("unparsed set_timing_derate", sdc="flow_garbled.sdc")

    def test_log_without_sdc(self):
        self.assert_fails("0 read_sdc lines", log=CASES / "flow_report_no_sdc.log")

    def test_missing_route_count(self):
        self.assert_fails("no detailedroute__route__drc_errors", route="flow_route_no_count.json")

    def test_garbled_route_metrics(self):
        self.assert_fails("not JSON", route="flow_route_garbled.json")


if __name__ == "__main__":
    unittest.main()
