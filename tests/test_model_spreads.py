# ----------------------------------------------------------------------------
# test_model_spreads.py : mismatch spreads of the model's parameters
# ----------------------------------------------------------------------------
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_spreads  # noqa: E402
from thresholds import RunError  # noqa: E402

HEADER = """* tt_27C_1v20
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def nominal():
    params = {f"cell_ua_{row}": 8.0 for row in range(1, 8)}
    params.update({"replica_ua": 4.0, "aon_ua": 16.0, "ref_half_ua_8_0": 4.0})
    for index in range(1, 8):
        params[f"mirror_gain_{index}"] = 1.0
        params[f"slice_offset_ua_{index}"] = 0.1
    return params


class Header(unittest.TestCase):

    def test_sections_and_seed(self):
        text = model_spreads.mismatch_header(HEADER, 7)
        self.assertIn("cornerMOSlv.lib mos_tt_mismatch\n", text)
        self.assertIn("cornerMOShv.lib mos_tt_mismatch\n", text)
        self.assertIn("cornerRES.lib res_typ_mismatch\n", text)
        self.assertIn("cornerDIO.lib dio_tt\n", text)
        self.assertIn(".option seed=7 method=gear", text)
        self.assertNotIn("seed=1 ", text)

    def test_header_without_sections_or_seed_fails(self):
        with self.assertRaises(RunError):
            model_spreads.mismatch_header(".temp 27\n.option seed=1\n", 3)
        with self.assertRaises(RunError):
            model_spreads.mismatch_header(HEADER.replace(".option seed=1 ", ".option "), 3)


class Spreads(unittest.TestCase):

    def test_known_spreads(self):
        # cells +/-1 %, replica +/-0.5 %, ladder +/-2 %, and slice 3 alone
        # moved by +/-0.3 uA at its copy leg
        samples = []
        for sign in (+1, -1):
            params = nominal()
            for row in range(1, 8):
                params[f"cell_ua_{row}"] = 8.0 * (1 + 0.01 * sign)
            params["replica_ua"] = 4.0 * (1 + 0.005 * sign)
            params["ref_half_ua_8_0"] = 4.0 * (1 + 0.02 * sign)
            params["slice_offset_ua_3"] = 0.1 + 0.3 * sign
            samples.append(params)
        values = model_spreads.spreads(nominal(), samples)
        self.assertAlmostEqual(values["sigma_cell_rel"], 0.01 * math.sqrt(14 / 13), places=9)
        self.assertAlmostEqual(values["sigma_replica_rel"], 0.005 * math.sqrt(2), places=9)
        self.assertAlmostEqual(values["sigma_aon_rel"], 0.0, places=12)
        self.assertAlmostEqual(values["sigma_half_rel"], 0.02 * math.sqrt(2), places=9)
        self.assertEqual(values["sigma_gain_rel"], 0.0)
        # the ladder's share is taken out, so only slice 3's 0.3 uA remains
        offsets = [0.0] * 6 + [0.3] + [0.0] * 6 + [-0.3]
        mean = sum(offsets) / len(offsets)
        expected = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
        self.assertAlmostEqual(values["sigma_offset_ua"], expected, places=9)

    def test_one_sample_fails(self):
        with self.assertRaises(RunError):
            model_spreads.spreads(nominal(), [nominal()])


class Files(unittest.TestCase):

    def test_garbled_parameters_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            for text in ["cell_ua_1 8.0 extra\n", "cell_ua_1 eight\n"]:
                path.write_text(text)
                with self.assertRaises(RunError):
                    model_spreads.read_parameters(path)

    def test_written_spreads_read_back(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "spreads.txt"
            model_spreads.write_spreads(path, {"sigma_cell_rel": 0.01, "sigma_offset_ua": 0.3},
                                        "tt_27C_1v20", 10)
            self.assertEqual(model_spreads.read_parameters(path),
                             {"sigma_cell_rel": 0.01, "sigma_offset_ua": 0.3})
            self.assertTrue(path.read_text().startswith("# tarcol model mismatch spreads"))


if __name__ == "__main__":
    unittest.main()
