# ----------------------------------------------------------------------------
# test_model_bench.py : model bench figures and parameters
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
from model_spreads import read_parameters  # noqa: E402
from thresholds import RunError  # noqa: E402

LSB = 8e-6


def step_figures(tau_s, final=4e-6, step=-0.5e-6):
    reads = model_bench.LADDER_READS_NS
    return {f"probe_{n}": final + step * math.exp(-after * 1e-9 / tau_s)
            for n, after in enumerate(reads)}


class LadderSettling(unittest.TestCase):

    def test_known_time_constant(self):
        self.assertAlmostEqual(model_bench.ladder_tau(step_figures(40e-9)), 40e-9,
                               delta=0.5e-9)
        self.assertAlmostEqual(model_bench.ladder_tau(step_figures(20e-9)), 20e-9,
                               delta=0.2e-9)

    def test_either_direction_of_step(self):
        self.assertAlmostEqual(model_bench.ladder_tau(step_figures(40e-9, step=+0.5e-6)),
                               40e-9, delta=0.5e-9)

    def test_residue_that_grows_or_changes_sign_fails(self):
        figures = step_figures(40e-9)
        figures["probe_0"], figures["probe_1"] = figures["probe_1"], figures["probe_0"]
        with self.assertRaises(RunError):
            model_bench.ladder_tau(figures)
        figures = step_figures(40e-9)
        figures["probe_1"] = 2 * figures["probe_2"] - figures["probe_1"]
        with self.assertRaises(RunError):
            model_bench.ladder_tau(figures)


class Gap(unittest.TestCase):

    def test_largest_gap_in_either_order(self):
        model = {1: 0.01, 2: -0.02, 3: 0.05}
        column = {1: 0.03, 2: 0.04, 3: 0.05}
        for first, second in [(model, column), (column, model)]:
            worst, index = model_bench.gap(first, second)
            self.assertAlmostEqual(worst, 0.06, places=9)
            self.assertEqual(index, 2)

    def test_different_sets_fail(self):
        with self.assertRaises(RunError):
            model_bench.gap({1: 0.0, 2: 0.0}, {1: 0.0})
        with self.assertRaises(RunError):
            model_bench.gap({}, {})


class Parameters(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.example = read_parameters(CASES / "model_params_example.txt")

    def test_closed_form_thresholds(self):
        errors = model_bench.model_thresholds_closed(self.example)
        lsb = sum(self.example[f"cell_ua_{k}"] for k in range(1, 8)) / 7
        for j in range(1, 8):
            reference = (2 * j + 3) * self.example["ref_half_ua_8_0"]
            column = (reference + self.example[f"slice_offset_ua_{j}"]) \
                / self.example[f"mirror_gain_{j}"]
            self.assertAlmostEqual(errors[j], (column - self.example["aon_ua"]) / lsb - (j - 0.5),
                                   places=9)

    def test_higher_code_raises_every_threshold(self):
        at_8 = model_bench.model_thresholds_closed(self.example, 8, 0)
        at_9 = model_bench.model_thresholds_closed(self.example, 9, 0)
        for j in range(1, 8):
            # a step is 1.35 % of the (j + 1.5)-unit reference
            self.assertAlmostEqual(at_9[j] - at_8[j], 0.0135 * (j + 1.5), delta=0.003)

    def test_dac_steps_known_and_a_wide_step_shows(self):
        params = {f"ref_half_ua_{code}_0": 4.0 * (1 + 0.0135 * (code - 8)) for code in range(16)}
        steps = model_bench.dac_steps(params)
        self.assertEqual(len(steps), 15)
        for step in steps:
            self.assertAlmostEqual(step, 1.35, places=9)
        # an MSB of nine steps in place of eight doubles the step into code 8
        for code in range(8, 16):
            params[f"ref_half_ua_{code}_0"] += 4.0 * 0.0135
        steps = model_bench.dac_steps(params)
        self.assertAlmostEqual(steps[7] / steps[6], 2.0, delta=0.03)

    def test_offset_and_gain_from_a_slice_trip(self):
        cells = {f"cell_ua_{k}": LSB for k in range(1, 8)}
        cells.update({"replica_ua": LSB / 2, "aon_ua": 2 * LSB})
        ladder = {f"ladder_{code}_{half}": 20 * 4e-6 * (1 + 0.0135 * (code + half / 2 - 8))
                  for code in range(16) for half in (0, 1)}
        ladder["ladder_supply"] = 100e-6
        slices = {}
        for j in range(1, 8):
            column = (j + 1.5) * LSB + 0.2e-6 * j
            slices[j] = {"trip": column - 2 * LSB, "iaon": 2 * LSB, "copy": 0.99 * column,
                         "supply": 300e-6, "stand_in": 6 * column}
        slices[4].update({"clk_0": 25e-9, "ckl_0": 29e-9, "decide_0": 27.5e-9,
                          "out_0": 27.6e-9, "charge_0": -0.1e-12, "clk_1": 25e-9,
                          "decide_1": 28.3e-9})
        params = model_bench.model_parameters(cells, ladder, slices, 40e-9, 1.2)
        for j in range(1, 8):
            self.assertAlmostEqual(params[f"mirror_gain_{j}"], 0.99, places=9)
            column = (j + 1.5) * LSB + 0.2e-6 * j
            expected = 0.99 * column - (2 * j + 3) * 4e-6
            self.assertAlmostEqual(params[f"slice_offset_ua_{j}"], expected * 1e6, places=6)
        self.assertAlmostEqual(params["ref_half_ua_8_0"], 4.0, places=9)
        self.assertAlmostEqual(params["clkgen_td_ns"], 4.0, places=6)
        self.assertAlmostEqual(params["decide_t0_ns"], 2.5, places=6)
        self.assertAlmostEqual(params["decide_tau_ns"], 0.8 / math.log(10), places=6)
        self.assertAlmostEqual(params["outlatch_ns"], 0.1, places=6)
        self.assertAlmostEqual(params["ladder_tau_ns"], 40.0, places=6)
        # the model's closed form gives the slice decks' trips back
        errors = model_bench.model_thresholds_closed(params)
        for j in range(1, 8):
            trip = slices[j]["trip"] / LSB - (j - 0.5)
            self.assertAlmostEqual(errors[j], trip, places=6)

    def test_decision_not_slower_at_small_overdrive_fails(self):
        cells = {f"cell_ua_{k}": LSB for k in range(1, 8)}
        cells.update({"replica_ua": LSB / 2, "aon_ua": 2 * LSB})
        ladder = {f"ladder_{code}_{half}": 80e-6 for code in range(16) for half in (0, 1)}
        ladder["ladder_supply"] = 100e-6
        slices = {j: {"trip": 1e-5, "iaon": 2 * LSB, "copy": 2e-5, "supply": 3e-4,
                      "stand_in": 1e-4} for j in range(1, 8)}
        slices[4].update({"clk_0": 25e-9, "ckl_0": 29e-9, "decide_0": 28.3e-9,
                          "out_0": 28.4e-9, "charge_0": 0.0, "clk_1": 25e-9,
                          "decide_1": 27.5e-9})
        with self.assertRaises(RunError):
            model_bench.model_parameters(cells, ladder, slices, 40e-9, 1.2)


class SliceChecks(unittest.TestCase):

    def figures(self, **changes):
        figures = {"undecided": 0, "low": 1.0e-6, "high": 1.1e-6, "window_low": 0.5e-6,
                   "window_high": 2.0e-6, "copy": 2e-5, "iaon": 1.6e-5}
        figures.update(changes)
        return figures

    def test_sound_slice_passes(self):
        model_bench.check_slice(3, self.figures())

    def test_undecided_or_outside_the_window_fails(self):
        for changes in [{"undecided": 1}, {"low": 0.5e-6}, {"high": 2.0e-6}, {"copy": 0.0}]:
            with self.assertRaises(RunError, msg=str(changes)):
                model_bench.check_slice(3, self.figures(**changes))


class ModelSweep(unittest.TestCase):
    """The model in Icarus against its own closed form."""

    def test_sweep_lands_in_the_closed_form_bin(self):
        with tempfile.TemporaryDirectory() as folder:
            errors = model_bench.run_model(Path(folder), CASES / "model_params_example.txt")
        closed = model_bench.model_thresholds_closed(
            read_parameters(CASES / "model_params_example.txt"))
        worst, _ = model_bench.gap(errors, closed)
        self.assertLessEqual(worst, model_bench.sweep_bin() / 2 + 1e-6)
        self.assertGreater(len(set(round(value, 6) for value in errors.values())), 1)

    def test_garbled_parameters_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RunError):
                model_bench.run_model(Path(folder), CASES / "model_params_garbled.txt")


class Command(unittest.TestCase):

    def test_missing_environment_fails(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
        result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")],
                                env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)

    def test_missing_or_garbled_supply_fails(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
        environment.update(SIGNOFF_DIR="/nonexistent", SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n")
        for vdd in [None, "1.2V"]:
            if vdd is not None:
                environment["SIGNOFF_VDD"] = vdd
            result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_bench.py")],
                                    env=environment, capture_output=True, text=True)
            self.assertEqual(result.returncode, 2, vdd)
            self.assertIn("SIGNOFF_VDD", result.stderr)


if __name__ == "__main__":
    unittest.main()
