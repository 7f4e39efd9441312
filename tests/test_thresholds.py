# ----------------------------------------------------------------------------
# test_thresholds.py : parsing and figures of the thresholds bench
# ----------------------------------------------------------------------------
import os
import shutil
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import thresholds  # noqa: E402

LSB = 7.9e-6
OFFSETS = [0.11, -0.07, 0.03, -0.21, 0.05, 0.3, -0.4]


def trips():
    return {f"trip{j}": (j - 0.5 + OFFSETS[j - 1]) * LSB for j in range(1, 8)}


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


def waits(deck):
    """Conversions of each wait a deck may make after its first read, in order."""
    return [int(count) for count in re.findall(r"tread \+ (\d+)\*tper", deck)]


def inner_steps(deck):
    """Bisection steps every threshold takes in its middle half window."""
    return deck.count("let moved_hi = 1") // 7


def fingerprint(vbn=0.458913, vbp=0.524595, scale=1.0):
    reading = {"bias_vbn": vbn, "bias_vbp": vbp}
    reading.update({f"bias_ids{row}": (7.8e-6 + 0.02e-6 * row) * scale for row in range(1, 8)})
    return reading


class SameDraw(unittest.TestCase):

    def test_equal_decks_pass_with_known_differences(self):
        readings = {"lsb": fingerprint(), "search": fingerprint(vbn=0.458918),
                    "sweep": fingerprint(scale=1 + 2e-5)}
        volt, current = thresholds.check_same_draw(readings)
        self.assertAlmostEqual(volt, 5e-6, delta=1e-9)
        self.assertAlmostEqual(current, 2e-5, delta=1e-8)

    def test_moved_vbp_in_either_deck_fails(self):
        # 1.35 mV of VBP, one mismatch draw against another
        for deck in ["search", "sweep"]:
            readings = {"lsb": fingerprint(), "search": fingerprint(), "sweep": fingerprint()}
            readings[deck]["bias_vbp"] += 1.35e-3
            with self.assertRaisesRegex(thresholds.RunError, f"bias_vbp in lsb and {deck}"):
                thresholds.check_same_draw(readings)

    def test_moved_sink_current_fails_in_either_order(self):
        for first, second in [(1.0, 1.01), (1.01, 1.0)]:
            readings = {"lsb": fingerprint(scale=first), "sweep": fingerprint(scale=second)}
            (_, _), (current, where) = thresholds.bias_difference(readings)
            self.assertAlmostEqual(current, 0.01 / 1.01, delta=1e-9)
            with self.assertRaisesRegex(thresholds.RunError, "bias_ids"):
                thresholds.check_same_draw(readings)

    def test_worst_is_picked_whatever_its_place(self):
        readings = {"lsb": fingerprint(), "search": fingerprint(vbn=0.458923),
                    "sweep": fingerprint(vbn=0.458903, vbp=0.524597)}
        (volt, where), _ = thresholds.bias_difference(readings)
        self.assertAlmostEqual(volt, 10e-6, delta=1e-9)
        self.assertIn("bias_vbn", where)
        readings = {"lsb": fingerprint(), "search": fingerprint(vbp=0.524585),
                    "sweep": fingerprint(vbn=0.458915)}
        (volt, where), _ = thresholds.bias_difference(readings)
        self.assertAlmostEqual(volt, 10e-6, delta=1e-9)
        self.assertIn("bias_vbp in lsb and search", where)

    def test_missing_figure_fails(self):
        readings = {"lsb": fingerprint(), "sweep": fingerprint()}
        del readings["sweep"]["bias_ids4"]
        with self.assertRaises((thresholds.RunError, KeyError)):
            thresholds.check_same_draw(readings)
        log = "\n".join(f"{name} = {value}" for name, value in fingerprint().items()
                         if name != "bias_vbn")
        with self.assertRaisesRegex(thresholds.RunError, "missing bias_vbn"):
            thresholds.parse_figures(log, list(thresholds.BIAS_PROBES))

    def test_one_deck_or_a_dead_sink_fails(self):
        with self.assertRaises(thresholds.RunError):
            thresholds.check_same_draw({"lsb": fingerprint()})
        dead = fingerprint()
        dead["bias_ids2"] = 0.0
        with self.assertRaisesRegex(thresholds.RunError, "not positive"):
            thresholds.check_same_draw({"lsb": fingerprint(), "sweep": dead})

    def test_every_deck_reads_the_fingerprint(self):
        column = CASES / "column_standin.spice"
        texts = {"lsb": thresholds.lsb_deck("h", "n", column),
                 "search": thresholds.search_deck("h", "n", column, "* cosim"),
                 "sweep": thresholds.sweep_deck("h", "n", column, LSB, 9, 1, thresholds.STEPS)}
        for deck, text in texts.items():
            for name in thresholds.BIAS_PROBES:
                self.assertIn(f'echo "{name} = ', text, deck)
            # the column comes before any kit cell, so its draw is the same
            self.assertLess(text.index("xcol "), text.index("sg13g2_buf"), deck)


class NominalFigures(unittest.TestCase):

    def test_worst_error_keeps_its_sign_in_either_order(self):
        self.assertEqual(thresholds.worst_error({"error1": 0.03, "error7": -0.041}), -0.041)
        self.assertEqual(thresholds.worst_error({"error1": -0.041, "error7": 0.03}), -0.041)
        self.assertEqual(thresholds.worst_error({"error1": 0.02, "error7": 0.06}), 0.06)
        self.assertEqual(thresholds.worst_error({"error1": 0.06, "error7": -0.02}), 0.06)

    def test_worst_error_of_nothing_fails(self):
        with self.assertRaises(thresholds.RunError):
            thresholds.worst_error({})

    def test_nominal_runs_bisect_finer(self):
        column = CASES / "column_standin.spice"
        nominal = thresholds.sweep_deck("h", "n", column, LSB, 8, 0, thresholds.NOMINAL_STEPS)
        sample = thresholds.sweep_deck("h", "n", column, LSB, 9, 1, thresholds.STEPS)
        self.assertEqual(inner_steps(nominal), thresholds.NOMINAL_STEPS - 1)
        self.assertEqual(inner_steps(sample), thresholds.STEPS - 1)
        self.assertLessEqual(2 * thresholds.WINDOW_LSB / 2 ** thresholds.NOMINAL_STEPS, 0.02)

    def test_hold_and_its_factor(self):
        column = CASES / "column_standin.spice"
        for factor in [1, 2]:
            sample = thresholds.sweep_deck("h", "n", column, LSB, 9, 1, thresholds.STEPS,
                                           factor)
            counts = waits(sample)
            self.assertEqual(counts[0], thresholds.PAD_SETTLE_CONVERSIONS)
            self.assertEqual(set(counts[1:]), {thresholds.HOLD * factor})

    def test_sweeps_read_after_the_decision(self):
        column = CASES / "column_standin.spice"
        sample = thresholds.sweep_deck("h", "n", column, LSB, 9, 1, thresholds.STEPS)
        search = thresholds.search_deck("h", "n", column, "* cosim")
        rising = thresholds.START_NS + thresholds.SWEEP_PERIOD_NS / 2
        self.assertIn(f"let tread = {rising + thresholds.SWEEP_READ_NS}e-9", sample)
        self.assertIn(f".param tper={thresholds.SWEEP_PERIOD_NS}n", sample)
        self.assertIn(f"let tper = {thresholds.SWEEP_PERIOD_NS}e-9", sample)
        self.assertIn(f".param tper={thresholds.PERIOD_NS}n", search)
        self.assertIn(f"let tread = {thresholds.START_NS + thresholds.PERIOD_NS - 1.0}e-9",
                      search)


class StepCap(unittest.TestCase):

    def test_sweeps_cap_the_step_at_ten_ns_and_the_search_at_one(self):
        column = CASES / "column_standin.spice"
        decks = {".tran 1n 1": thresholds.search_deck("h", "n", column, "* cosim"),
                 ".tran 1n 1 0 10n": thresholds.sweep_deck("h", "n", column, LSB, 9, 1,
                                                           thresholds.STEPS)}
        for line, text in decks.items():
            lines = [each for each in text.splitlines() if each.startswith(".tran")]
            self.assertEqual(lines, [line])


class HoldCheck(unittest.TestCase):

    def test_known_difference_in_either_order(self):
        single = trips()
        double = trips()
        double["trip3"] += 0.008 * LSB
        double["trip6"] -= 0.02 * LSB
        for first, second in [(single, double), (double, single)]:
            difference, index = thresholds.hold_difference(first, second, LSB)
            self.assertAlmostEqual(difference, 0.02, delta=1e-9)
            self.assertEqual(index, 6)

    def test_equal_sweeps_agree(self):
        self.assertEqual(thresholds.hold_difference(trips(), trips(), LSB), (0.0, 1))

    def test_missing_trip_fails(self):
        double = trips()
        del double["trip7"]
        with self.assertRaises(thresholds.RunError):
            thresholds.hold_difference(trips(), double, LSB)

    def test_check_sweeps_use_fine_bins_and_double_holds(self):
        column = CASES / "column_standin.spice"
        deck = thresholds.sweep_deck("h", "n", column, LSB, 9, 1, thresholds.CHECK_STEPS, 2)
        self.assertEqual(inner_steps(deck), thresholds.CHECK_STEPS - 1)
        self.assertEqual(set(waits(deck)[1:]), {2 * thresholds.HOLD})
        self.assertLess(2 * thresholds.WINDOW_LSB / 2 ** thresholds.CHECK_STEPS,
                        thresholds.HOLD_AGREEMENT_LSB / 2)


class Retry(unittest.TestCase):
    """simulate() reruns a deck only after a time step too small."""

    TEXT = f"* deck\n.control\n{thresholds.SIM_OPTIONS}\n.endc\n"

    def fake(self, outcomes):
        # outcomes: one entry a call, an output string or an error message
        calls = []

        def run_deck(deck_path, log_path):
            calls.append(deck_path.read_text())
            outcome = outcomes[len(calls) - 1]
            if isinstance(outcome, tuple):
                # a stop after part of the log was written
                log_path.write_text(outcome[1])
                raise thresholds.RunError(outcome[0])
            if outcome.startswith("ngspice failed"):
                raise thresholds.RunError(outcome)
            return outcome
        return run_deck, calls

    def simulate(self, outcomes, text=None, rest=None):
        run_deck, calls = self.fake(outcomes)
        notes = []
        with tempfile.TemporaryDirectory() as folder:
            output = thresholds.simulate(Path(folder), "sweep", text or self.TEXT, notes,
                                         run_deck, rest)
        return output, notes, calls

    def test_rest_of_a_stopped_sweep_is_run_alone(self):
        seen = []

        def rest(log):
            seen.append(log)
            return "trip1 = 1\n", self.TEXT.replace("* deck", "* rest")
        output, notes, calls = self.simulate(
            [("ngspice failed on sweep.sp: Timestep too small", "trip1 = 1\ntrip2 = \n"),
             "trip2 = 2\n"], rest=rest)
        self.assertEqual(seen, ["trip1 = 1\ntrip2 = \n"])
        self.assertEqual(output, "trip1 = 1\ntrip2 = 2\n")
        self.assertIn("* rest", calls[1])
        self.assertIn(thresholds.RETRY_OPTIONS[0], calls[1])
        self.assertIn("what was left of it", notes[0])

    def test_rest_without_the_options_fails(self):
        with self.assertRaises(thresholds.RunError):
            self.simulate([("ngspice failed on sweep.sp: Timestep too small", ""), "trip1 = 1"],
                          rest=lambda log: ("", "* rest\n.control\n.endc\n"))

    def test_clean_run_is_not_repeated(self):
        output, notes, calls = self.simulate(["trip1 = 1"])
        self.assertEqual(output, "trip1 = 1")
        self.assertEqual((notes, len(calls)), ([], 1))

    def test_stop_is_run_again_with_the_first_retry(self):
        output, notes, calls = self.simulate(
            ["ngspice failed on sweep.sp: Timestep too small; time = 3e-06", "trip1 = 2"])
        self.assertEqual(output, "trip1 = 2")
        self.assertEqual(len(calls), 2)
        self.assertIn(thresholds.RETRY_OPTIONS[0], calls[1])
        self.assertNotIn(thresholds.SIM_OPTIONS, calls[1])
        self.assertEqual(len(notes), 1)
        self.assertIn("sweep_retry1.sp", notes[0])
        self.assertNotIn("=", notes[0])

    def test_second_retry_after_two_stops(self):
        output, notes, calls = self.simulate(
            ["ngspice failed on sweep.sp: Timestep too small",
             "ngspice failed on sweep_retry1.sp: timestep too small", "trip1 = 3"])
        self.assertEqual(output, "trip1 = 3")
        self.assertIn(thresholds.RETRY_OPTIONS[1], calls[2])
        self.assertIn("sweep_retry2.sp", notes[0])

    def test_other_failure_is_not_retried(self):
        with self.assertRaises(thresholds.RunError):
            self.simulate(["ngspice failed on sweep.sp: singular matrix", "trip1 = 4"])

    def test_other_failure_in_a_retry_is_an_error(self):
        with self.assertRaises(thresholds.RunError):
            self.simulate(["ngspice failed on sweep.sp: Timestep too small",
                           "ngspice failed on sweep_retry1.sp: singular matrix", "trip1 = 5"])

    def test_stop_in_every_retry_is_an_error(self):
        stop = "ngspice failed: Timestep too small"
        with self.assertRaises(thresholds.RunError):
            self.simulate([stop] * (1 + len(thresholds.RETRY_OPTIONS)))

    def test_retries_leave_the_trapezoidal_rule_for_gear(self):
        self.assertIn("method=trap", thresholds.SIM_OPTIONS)
        for options in thresholds.RETRY_OPTIONS:
            self.assertIn("method=gear", options)
        self.assertEqual(len(set(thresholds.RETRY_OPTIONS)), len(thresholds.RETRY_OPTIONS))

    def test_deck_without_the_options_fails(self):
        with self.assertRaises(thresholds.RunError):
            self.simulate(["trip1 = 6"], text="* deck\n.control\n.endc\n")


class StoppedSweep(unittest.TestCase):
    """What a stopped sweep keeps and what its retry sweeps."""

    LOG = ("bias_vbn = 0.45\ntrip1 = 3.35E-06\ntrip2 = 1.11E-05\ntrip3 = 1.89E-05\n"
           "trip4 = 2.71E-05\ntrip5 = \ntrip6 = 4.85E-05\ntrip7 = 5.63E-05\n")
    # as the guard leaves it: trip 5's bisection stopped, the deck quit
    GUARDED = ("bias_vbn = 0.45\ntrip1 = 3.35E-06\ntrip2 = 1.11E-05\ntrip3 = 1.89E-05\n"
               "trip4 = 2.71E-05\nsweep_stopped_at = 2.99935E-06\n")

    def test_guarded_log_keeps_the_trips_before_the_stop(self):
        kept = thresholds.finished_trips(self.GUARDED, thresholds.sweep_order())
        self.assertEqual([line.split()[0] for line in kept],
                         ["trip1", "trip2", "trip3", "trip4"])

    def test_trips_after_the_guard_line_are_not_kept(self):
        log = self.GUARDED + "trip5 = 3.49E-05\ntrip6 = 4.30E-05\ntrip7 = 5.05E-05\n"
        kept = thresholds.finished_trips(log, thresholds.sweep_order())
        self.assertEqual(len(kept), 4)

    def test_every_trip_is_guarded(self):
        lines = thresholds.sweep_script(8e-6, 7, 1)
        guard = thresholds.stop_guard()
        echoes = [i for i, line in enumerate(lines) if re.match(r'echo "trip', line)]
        self.assertEqual(len(echoes), 7)
        for i in echoes:
            self.assertEqual(lines[i - len(guard):i], guard)

    def test_guard_ends_a_deck_that_stopped_short(self):
        # an RC deck whose transient ends at 100 ns: the wait to 50 ns
        # finishes, the wait to 200 ns stops short of its read time
        deck = ["* guard", "v1 a 0 1", "r1 a b 1k", "c1 b 0 1p", ".tran 1n 100n",
                ".control", "let tread = 50e-9", "stop when time = $&tread", "run"]
        deck += thresholds.stop_guard() + ['echo "trip1 = 1"', "let tread = 200e-9",
                                            "delete all", "stop when time = $&tread",
                                            "resume"]
        deck += thresholds.stop_guard() + ['echo "trip2 = 2"', ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "guard.sp"
            path.write_text("\n".join(deck) + "\n")
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                    capture_output=True, text=True)
        self.assertIn("trip1 = 1", result.stdout)
        self.assertNotIn("trip2", result.stdout)
        stopped = re.search(r"sweep_stopped_at = (\S+)", result.stdout)
        self.assertIsNotNone(stopped)
        self.assertAlmostEqual(float(stopped.group(1)), 100e-9, delta=1e-12)

    def test_trips_after_the_stop_are_not_kept(self):
        kept = thresholds.finished_trips(self.LOG, thresholds.sweep_order())
        self.assertEqual(kept, ["trip1 = 3.35E-06", "trip2 = 1.11E-05",
                                "trip3 = 1.89E-05", "trip4 = 2.71E-05"])

    def test_a_gap_ends_what_is_kept(self):
        log = self.LOG.replace("trip2 = 1.11E-05\n", "")
        kept = thresholds.finished_trips(log, thresholds.sweep_order())
        self.assertEqual(kept, ["trip1 = 3.35E-06"])

    def test_trips_after_a_second_transient_start_are_not_kept(self):
        # as a deck that stopped before its first read leaves it: the next
        # resume started the transient again and printed trips at the
        # window's edge
        start = thresholds.TRANSIENT_START + "\n"
        log = start + "bias_vbn = 0.45\n" + start + self.LOG.replace("bias_vbn = 0.45\n", "")
        self.assertEqual(thresholds.finished_trips(log, thresholds.sweep_order()), [])

    def test_trips_before_a_second_transient_start_are_kept(self):
        start = thresholds.TRANSIENT_START + "\n"
        log = (start + "trip1 = 3.35E-06\ntrip2 = 1.11E-05\n" + start
               + "trip3 = 1.89E-05\ntrip4 = 2.71E-05\n")
        self.assertEqual(thresholds.finished_trips(log, thresholds.sweep_order()),
                         ["trip1 = 3.35E-06", "trip2 = 1.11E-05"])

    def test_garbled_log_keeps_nothing(self):
        self.assertEqual(thresholds.finished_trips("trip1 = 3.3.5\n",
                                                   thresholds.sweep_order()), [])

    def test_rest_sweeps_only_what_is_left(self):
        lines = thresholds.sweep_script(8e-6, thresholds.STEPS, 1, only=["trip5", "trip6", "trip7"])
        text = "\n".join(lines)
        self.assertNotIn("* threshold 4", text)
        for index in (5, 6, 7):
            self.assertIn(f"* threshold {index}", text)

    def test_rest_keeps_the_searched_code(self):
        deck = thresholds.sweep_deck("h", "n", CASES / "column_standin.spice", 8e-6, 5, 1,
                                     thresholds.STEPS, only=["trip6", "trip7"])
        self.assertIn("vtrim0_src trim0_src 0 dc {1*vdd}", deck)
        self.assertIn("vtrim1_src trim1_src 0 dc {0*vdd}", deck)
        self.assertIn("vtrim2_src trim2_src 0 dc {1*vdd}", deck)
        self.assertIn("vhalf_src half_src 0 dc {1*vdd}", deck)
        self.assertIn("* threshold 6", deck)
        self.assertNotIn("* threshold 5", deck)


class StoppedSearch(unittest.TestCase):
    """A search deck whose transient ends short of a poll quits at once: its
    next resume would start the transient again, which the co-simulated
    controller cannot follow, and the deck would hang."""

    def test_search_quits_where_it_stopped(self):
        for tool in ["ngspice", "iverilog"]:
            if shutil.which(tool) is None:
                self.fail(f"{tool} is needed by this test")
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            models = kit / "libs.tech" / "ngspice" / "models"
            (folder / "header.spice").write_text(
                f".lib {models}/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n.temp 27\n")
            (folder / "cells.spice").write_text(
                f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n")
            shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
            deck = thresholds.search_deck(folder / "header.spice", folder / "cells.spice",
                                          CASES / "column_standin.spice",
                                          thresholds.cosim_text(thresholds.build_logic(folder)))
            self.assertIn(f"\n{thresholds.SEARCH_TRAN}\n", deck)
            # the transient ends at 400 ns, in the middle of the search
            (folder / "search.sp").write_text(deck.replace(f"\n{thresholds.SEARCH_TRAN}\n", "\n.tran 1n 400n\n"))
            environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
            result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=300)
        stopped = re.search(r"search_stopped_at = (\S+)", result.stdout)
        self.assertIsNotNone(stopped)
        self.assertAlmostEqual(float(stopped.group(1)), 400e-9, delta=1e-12)
        self.assertNotIn("search_polls", result.stdout)


class Command(unittest.TestCase):

    def test_missing_environment_fails(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "thresholds.py")],
                                env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
