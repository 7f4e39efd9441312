# ----------------------------------------------------------------------------
# test_sweep.py : threshold bisection against a column with known trips
# ----------------------------------------------------------------------------
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import thresholds  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LSB = 8e-6
TRIPS = [0.61, 1.43, 2.52, 3.47, 4.56, 5.38, 6.59]
RESOLUTION = 2 * thresholds.WINDOW_LSB / 2 ** thresholds.NOMINAL_STEPS
SAMPLE_RESOLUTION = 2 * thresholds.WINDOW_LSB / 2 ** thresholds.STEPS


def scale(code, half):
    return 1 + 0.02 * (code + half / 2 - 8)


class Sweep(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is needed by this test")
        cls.folder = Path(tempfile.mkdtemp(prefix="tarcol_sweep_"))
        models = KIT / "libs.tech" / "ngspice" / "models"
        (cls.folder / "header.spice").write_text(
            f".lib {models}/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n.temp 27\n")
        (cls.folder / "cells.spice").write_text(
            f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n")
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", cls.folder / ".spiceinit")
        os.environ["PDK"] = "ihp-sg13g2"
        os.environ["SPICE_USERINIT_DIR"] = str(cls.folder)
        deck = cls.folder / "sweep.sp"
        deck.write_text(thresholds.sweep_deck(cls.folder / "header.spice",
                                              cls.folder / "cells.spice",
                                              CASES / "column_standin.spice",
                                              LSB, 14, 1, thresholds.NOMINAL_STEPS))
        names = [f"trip{i}" for i in range(1, 8)] + list(thresholds.BIAS_PROBES)
        cls.figures = thresholds.parse_figures(
            thresholds.ngspice(deck, cls.folder / "sweep.log"), names)
        code8 = cls.folder / "code8.sp"
        code8.write_text(thresholds.sweep_deck(cls.folder / "header.spice",
                                               cls.folder / "cells.spice",
                                               CASES / "column_standin.spice",
                                               LSB, 8, 0, thresholds.STEPS))
        cls.code8 = thresholds.parse_figures(
            thresholds.ngspice(code8, cls.folder / "code8.log"),
            [f"trip{i}" for i in range(1, 8)] + list(thresholds.BIAS_PROBES))
        # code 3 without HALF scales the trips by 0.9, which puts thresholds 4
        # to 7 below the middle half of their windows
        low = cls.folder / "low.sp"
        low.write_text(thresholds.sweep_deck(cls.folder / "header.spice",
                                             cls.folder / "cells.spice",
                                             CASES / "column_standin.spice",
                                             LSB, 3, 0, thresholds.STEPS))
        cls.low = thresholds.parse_figures(
            thresholds.ngspice(low, cls.folder / "low.log"),
            [f"trip{i}" for i in range(1, 8)] + list(thresholds.BIAS_PROBES))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def test_trips_at_code_8(self):
        for index, trip in enumerate(TRIPS, 1):
            found = self.code8[f"trip{index}"] / LSB
            self.assertLess(abs(found - trip), SAMPLE_RESOLUTION / 2, f"threshold {index}")

    def test_post_trim_trips_at_the_applied_code(self):
        # code 14 with HALF, so 1.13 times the code 8 trips; a swapped bit order
        # (code 7) or a lost HALF would land outside the resolution. Threshold 7
        # then lies outside its window and is checked below.
        for index, trip in enumerate(TRIPS[:6], 1):
            found = self.figures[f"trip{index}"] / LSB
            self.assertLess(abs(found - trip * scale(14, 1)), RESOLUTION, f"threshold {index}")

    def test_post_trim_trips_below_the_middle_of_the_window(self):
        # errors -0.377 to -0.658 LSB at thresholds 4 to 7 go on into the
        # lower quarter; threshold 1 (+0.049) and 3 (-0.232) stay inside
        for index, trip in enumerate(TRIPS, 1):
            found = self.low[f"trip{index}"] / LSB
            self.assertLess(abs(found - trip * scale(3, 0)), SAMPLE_RESOLUTION / 2,
                            f"threshold {index}")
        self.assertEqual(thresholds.window_edges(self.low, LSB), [])

    def test_errors_keep_their_sign_and_index(self):
        errors = thresholds.errors_from(self.code8, LSB)
        self.assertAlmostEqual(errors["error1"], 0.11, delta=SAMPLE_RESOLUTION / 2)
        self.assertAlmostEqual(errors["error4"], -0.03, delta=SAMPLE_RESOLUTION / 2)
        self.assertAlmostEqual(errors["error7"], 0.09, delta=SAMPLE_RESOLUTION / 2)

    def test_bias_fingerprint_reads_the_column(self):
        self.assertAlmostEqual(self.figures["bias_vbn"], 0.45, delta=1e-6)
        self.assertAlmostEqual(self.figures["bias_vbp"], 0.52, delta=1e-6)
        for row in range(1, 8):
            self.assertGreater(self.figures[f"bias_ids{row}"], 1e-6)
            self.assertLess(self.figures[f"bias_ids{row}"], 1e-3)

    def test_trips_outside_the_window_are_flagged(self):
        edges = thresholds.window_edges(self.figures, LSB,
                                        steps=thresholds.NOMINAL_STEPS)
        # 1.13 scaling moves threshold 7 (6.59 to 7.45 units) past its window
        self.assertIn(7, edges)
        self.assertNotIn(1, edges)


if __name__ == "__main__":
    unittest.main()
