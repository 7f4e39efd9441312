# ----------------------------------------------------------------------------
# test_rules.py : LU.b and wide-metal spacing script
# ----------------------------------------------------------------------------
import math
import os
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kit_rules.py"

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
IND       = (27, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)


# ----------------------------------------------------------------------------
# GDS writer
# ----------------------------------------------------------------------------
# The cases are written in plain GDSII here, so the layouts do not come from
# the library that the script measures them with.

def real8(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(round(value * 2 ** 56)).to_bytes(7, "big")


def record(kind, data_type, payload=b""):
    return struct.pack(">HBB", len(payload) + 4, kind, data_type) + payload


def text(value):
    data = value.encode()
    return data + b"\0" * (len(data) % 2)


def nm(um):
    return int(round(um * 1000))


def polygon_record(layer, points):
    points = list(points) + [points[0]]
    xy = b"".join(struct.pack(">ii", nm(x), nm(y)) for x, y in points)
    return (record(0x08, 0x00) + record(0x0D, 0x02, struct.pack(">h", layer[0]))
            + record(0x0E, 0x02, struct.pack(">h", layer[1])) + record(0x10, 0x03, xy)
            + record(0x11, 0x00))


def write_gds(path, cells):
    """cells: {name: [(layer, points) or ("ref", name, (x, y))]}"""
    dates = struct.pack(">12h", 2025, 1, 1, 0, 0, 0, 2025, 1, 1, 0, 0, 0)
    data = record(0x00, 0x02, struct.pack(">h", 600)) + record(0x01, 0x02, dates)
    data += record(0x02, 0x06, text("cases")) + record(0x03, 0x05, real8(1e-3) + real8(1e-9))
    for name, shapes in cells.items():
        data += record(0x05, 0x02, dates) + record(0x06, 0x06, text(name))
        for shape in shapes:
            if shape[0] == "ref":
                _, child, (x, y) = shape
                data += (record(0x0A, 0x00) + record(0x12, 0x06, text(child))
                         + record(0x10, 0x03, struct.pack(">ii", nm(x), nm(y)))
                         + record(0x11, 0x00))
            else:
                data += polygon_record(*shape)
        data += record(0x07, 0x00)
    data += record(0x04, 0x00)
    Path(path).write_bytes(data)


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def box(layer, x1, y1, x2, y2):
    return (layer, [(x1, y1), (x2, y1), (x2, y2), (x1, y2)])


def tie(x, y, size=1.0, metal=True):
    """Contacted P+ substrate tie, lower left corner at (x, y)."""
    shapes = [box(ACTIV, x, y, x + size, y + size),
              box(PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2),
              box(CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]
    if metal:
        shapes.append(box(METAL1, x + 0.3, y + 0.3, x + 0.66, y + 0.66))
    return shapes


def nplus(x, y, width=1.0, height=1.0):
    return [box(ACTIV, x, y, x + width, y + height)]


# Every layout needs Activ and Metal1. This far tie gives both to the
# spacing cases without adding an N+ area.
ANCHOR = tie(-200, -200)


def lines(layer, wide_width, space, run, narrow_width=0.2, wide_first=True):
    """A wide line with a narrow one beside it, facing it over run um."""
    wide = box(layer, 0, -5, wide_width, run + 5)
    narrow = box(layer, wide_width + space, 0, wide_width + space + narrow_width, run)
    return [wide, narrow] if wide_first else [narrow, wide]


# ----------------------------------------------------------------------------
# Running the script
# ----------------------------------------------------------------------------

class RuleCase(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self):
        self.written = 0

    def run_file(self, path, top="top", options=()):
        # Without PYTHON_EXE this interpreter runs the script, which exits
        # non-zero when it has no klayout module, so the case fails.
        python = os.environ.get("PYTHON_EXE") or sys.executable
        result = subprocess.run([python, str(SCRIPT), str(path), top, *options],
                                capture_output=True, text=True, timeout=300)
        figures = {}
        for line in result.stdout.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                figures[name] = int(value)
        return result.returncode, figures, result.stdout + result.stderr

    def path(self, suffix):
        self.written += 1
        return Path(self.folder.name) / f"{self.id().split('.')[-1]}_{self.written}{suffix}"

    def run_cells(self, cells, top="top", options=()):
        path = self.path(".gds")
        write_gds(path, cells)
        return self.run_file(path, top, options)

    def figures(self, shapes):
        code, figures, output = self.run_cells({"top": shapes})
        self.assertEqual(code, 0, output)
        self.assertEqual(set(figures), {"lub_violations", "wide_spacing_violations"}, output)
        return figures

    def lub(self, shapes):
        return self.figures(shapes)["lub_violations"]

    def wide(self, shapes):
        return self.figures(ANCHOR + shapes)["wide_spacing_violations"]

    def assertFails(self, code, figures):
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

class LatchUp(RuleCase):

    def test_far_edge_at_19_9_um_passes_and_at_20_1_um_fails(self):
        self.assertEqual(self.lub(tie(0, 0) + nplus(2, 0, 18.9)), 0)
        self.assertEqual(self.lub(tie(0, 0) + nplus(2, 0, 19.1)), 1)

    def test_every_part_counts_not_the_near_edge(self):
        # near edge 10 um from the tie, far edge 30 um
        self.assertEqual(self.lub(tie(0, 0) + nplus(11, 0, 20)), 1)

    def test_distance_is_euclidean_off_the_axes(self):
        # The far corner lies 22.5 degrees off the x axis, where an octagon
        # about the tie would reach 21.6 um.
        for reach, expected in ((19.9, 0), (20.1, 1)):
            x = 1 + reach * math.cos(math.pi / 8)
            y = 1 + reach * math.sin(math.pi / 8)
            with self.subTest(reach=reach):
                self.assertEqual(self.lub(tie(0, 0) + nplus(x - 0.5, y - 0.5, 0.5, 0.5)), expected)

    def test_diagonal_corner(self):
        for reach, expected in ((19.9, 0), (20.1, 1)):
            corner = 1 + reach / math.sqrt(2)
            with self.subTest(reach=reach):
                self.assertEqual(self.lub(tie(0, 0) + nplus(corner - 1, corner - 1)), expected)

    def test_each_far_area_counts_in_either_order(self):
        near, far, other = nplus(10, 0), nplus(30, 0), nplus(30, 10)
        self.assertEqual(self.lub(tie(0, 0) + near + far), 1)
        self.assertEqual(self.lub(far + near + tie(0, 0)), 1)
        self.assertEqual(self.lub(tie(0, 0) + far + other), 2)
        self.assertEqual(self.lub(other + far + tie(0, 0)), 2)

    def test_tie_at_each_end_of_a_long_area(self):
        self.assertEqual(self.lub(tie(0, 0) + nplus(2, 0, 38) + tie(41, 0)), 0)
        self.assertEqual(self.lub(tie(0, 0) + nplus(2, 0, 38)), 1)

    def test_no_tie_at_all_fails_every_area(self):
        shapes = nplus(0, 0) + nplus(5, 0) + [box(METAL1, 0, 0, 0.2, 0.2)]
        self.assertEqual(self.lub(shapes), 2)

    def test_area_in_nwell_is_not_checked(self):
        shapes = tie(0, 0) + nplus(40, 0) + [box(NWELL, 39, -1, 42, 2)]
        self.assertEqual(self.lub(shapes), 0)

    def test_p_plus_and_blocked_areas_are_not_n_plus(self):
        self.assertEqual(self.lub(tie(0, 0) + nplus(40, 0) + [box(PSD, 39.8, -0.2, 41.2, 1.2)]), 0)
        self.assertEqual(self.lub(tie(0, 0) + nplus(40, 0) + [box(NSD_BLOCK, 39.8, -0.2, 41.2, 1.2)]), 0)

    def test_tie_inside_nwell_does_not_count(self):
        shapes = tie(0, 0) + [box(NWELL, -1, -1, 2, 2)] + nplus(10, 0)
        self.assertEqual(self.lub(shapes), 1)

    def test_tie_without_a_contact_does_not_count(self):
        shapes = [shape for shape in tie(0, 0) if shape[0] != CONT] + nplus(10, 0)
        self.assertEqual(self.lub(shapes), 1)

    def test_shapes_in_a_placed_subcell_are_seen(self):
        for offset, expected in ((30, 1), (10, 0)):
            cells = {"top": tie(0, 0) + [("ref", "device", (offset, 0))], "device": nplus(0, 0)}
            code, figures, output = self.run_cells(cells)
            self.assertEqual(code, 0, output)
            self.assertEqual(figures["lub_violations"], expected)

    def test_removed_tie_raises_the_count(self):
        areas = []
        for index in range(4):
            areas += nplus(30 * index + 5, 0, 20, 1)
        ties = [tie(30 * index, 0) for index in range(5)]
        whole = areas + [shape for group in ties for shape in group]
        missing = areas + [shape for group in ties[:2] + ties[3:] for shape in group]
        self.assertEqual(self.lub(whole), 0)
        self.assertEqual(self.lub(missing), 2)


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

class WideMetal(RuleCase):

    def test_metal1_width_and_space_either_side_of_the_limits(self):
        self.assertEqual(self.wide(lines(METAL1, 0.31, 0.21, 5)), 1)
        self.assertEqual(self.wide(lines(METAL1, 0.31, 0.23, 5)), 0)
        self.assertEqual(self.wide(lines(METAL1, 0.29, 0.21, 5)), 0)
        self.assertEqual(self.wide(lines(METAL1, 0.29, 0.23, 5)), 0)

    def test_metal1_exact_limits_pass(self):
        self.assertEqual(self.wide(lines(METAL1, 0.5, 0.22, 5)), 0)
        self.assertEqual(self.wide(lines(METAL1, 0.3, 0.2, 5)), 0)
        self.assertEqual(self.wide(lines(METAL1, 0.5, 0.2, 1.0)), 0)

    def test_metal1_run_either_side_of_1_um(self):
        self.assertEqual(self.wide(lines(METAL1, 0.5, 0.2, 0.9)), 0)
        self.assertEqual(self.wide(lines(METAL1, 0.5, 0.2, 1.1)), 1)

    def test_metal2_to_metal5_either_side_of_the_limits(self):
        for layer in (METAL2, METAL3, METAL4, METAL5):
            with self.subTest(layer=layer):
                self.assertEqual(self.wide(lines(layer, 0.40, 0.23, 5)), 1)
                self.assertEqual(self.wide(lines(layer, 0.40, 0.25, 5)), 0)
                self.assertEqual(self.wide(lines(layer, 0.38, 0.23, 5)), 0)
                self.assertEqual(self.wide(lines(layer, 0.40, 0.23, 0.9)), 0)
                self.assertEqual(self.wide(lines(layer, 0.40, 0.23, 1.1)), 1)

    def test_metal1_limits_are_not_the_upper_metals(self):
        self.assertEqual(self.wide(lines(METAL1, 0.35, 0.23, 5)), 0)
        self.assertEqual(self.wide(lines(METAL1, 0.35, 0.21, 5)), 1)
        self.assertEqual(self.wide(lines(METAL3, 0.35, 0.21, 5)), 0)

    def test_either_order_and_side(self):
        self.assertEqual(self.wide(lines(METAL1, 0.5, 0.2, 5, wide_first=False)), 1)
        mirrored = [box(METAL1, -0.5, -5, 0, 10), box(METAL1, -0.9, 0, -0.7, 5)]
        self.assertEqual(self.wide(mirrored), 1)
        self.assertEqual(self.wide(mirrored[::-1]), 1)
        across = [box(METAL1, -5, 0, 10, 0.5), box(METAL1, 0, 0.7, 5, 0.9)]
        self.assertEqual(self.wide(across), 1)

    def test_two_wide_lines_count_once(self):
        self.assertEqual(self.wide(lines(METAL1, 0.5, 0.2, 5, narrow_width=0.5)), 1)

    def test_neighbours_on_both_sides_count_twice(self):
        shapes = lines(METAL1, 0.5, 0.2, 5) + [box(METAL1, -0.4, 0, -0.2, 5)]
        self.assertEqual(self.wide(shapes), 2)

    def test_narrow_bend_passes_whatever_its_bounding_box(self):
        bend = (METAL1, [(0, 0), (5, 0), (5, 0.2), (0.2, 0.2), (0.2, 5), (0, 5)])
        self.assertEqual(self.wide([bend, box(METAL1, 0.4, 0.4, 0.6, 5)]), 0)

    def test_only_the_wide_part_of_a_shape_counts(self):
        # 3 um at 0.6 um wide, then 5 um at 0.2 um
        shape = (METAL1, [(0, 0), (0.6, 0), (0.6, 3), (0.2, 3), (0.2, 8), (0, 8)])
        self.assertEqual(self.wide([shape, box(METAL1, 0.4, 3.5, 0.6, 8)]), 0)
        self.assertEqual(self.wide([shape, box(METAL1, 0.8, 0, 1.0, 2.5)]), 1)

    def test_jogged_neighbour_is_one_run(self):
        wide = [box(METAL1, 0, -5, 0.5, 10)]
        jogged = [box(METAL1, 0.7, 0, 0.9, 0.7), box(METAL1, 0.71, 0.7, 0.9, 1.4)]
        apart = [box(METAL1, 0.7, 0, 0.9, 0.7), box(METAL1, 0.7, 0.9, 0.9, 1.6)]
        self.assertEqual(self.wide(wide + jogged), 1)
        self.assertEqual(self.wide(wide + apart), 0)

    def test_notch_in_one_shape_counts(self):
        slot = (METAL1, [(0, 0), (2, 0), (2, 5), (1.1, 5), (1.1, 2), (0.9, 2), (0.9, 5), (0, 5)])
        self.assertEqual(self.wide([slot]), 1)

    def test_10_um_rule_either_side_of_its_limits(self):
        for layer in (METAL1, METAL2, METAL3, METAL4, METAL5):
            with self.subTest(layer=layer):
                self.assertEqual(self.wide(lines(layer, 10.1, 0.59, 10.1)), 1)
                self.assertEqual(self.wide(lines(layer, 10.1, 0.61, 10.1)), 0)
                self.assertEqual(self.wide(lines(layer, 9.9, 0.59, 10.1)), 0)
                self.assertEqual(self.wide(lines(layer, 10.1, 0.59, 9.9)), 0)

    def test_topmetal2_either_side_of_its_limits(self):
        self.assertEqual(self.wide(lines(TOPMETAL2, 5.1, 4.9, 50.1, 2)), 1)
        self.assertEqual(self.wide(lines(TOPMETAL2, 5.1, 4.9, 50.1, 2, wide_first=False)), 1)
        self.assertEqual(self.wide(lines(TOPMETAL2, 5.1, 5.1, 50.1, 2)), 0)
        self.assertEqual(self.wide(lines(TOPMETAL2, 4.9, 4.9, 50.1, 2)), 0)
        self.assertEqual(self.wide(lines(TOPMETAL2, 5.1, 4.9, 49.9, 2)), 0)

    def test_topmetal2_inside_ind_is_not_checked(self):
        shapes = lines(TOPMETAL2, 6, 4.9, 51, 2) + [box(IND, -1, -10, 14, 70)]
        self.assertEqual(self.wide(shapes), 0)

    def test_counts_add_over_layers(self):
        shapes = lines(METAL1, 0.5, 0.2, 5) + lines(METAL3, 0.5, 0.2, 5) + lines(METAL5, 0.5, 0.2, 5)
        self.assertEqual(self.wide(shapes), 3)


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

# Two gates of 0.5 um by 4 um and one of 1 um by 2 um: 6 um2 in all
TRANSISTORS = (tie(0, 0) + [box(ACTIV, 5, 0, 7, 4), box(GATPOLY, 5.6, -0.3, 6.1, 4.3),
                            box(ACTIV, 10, 0, 14, 4), box(GATPOLY, 10.5, -0.3, 11.0, 4.3),
                            box(ACTIV, 15, 0, 17, 2), box(GATPOLY, 15.5, -0.3, 16.5, 2.3)])

EXTRACTED = """* extracted
.subckt top A B VSS
X0 A B VSS VSS sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=4u l=0.5u
X1 A B VSS VSS sg13_lv_nmos w=4u
+ l=500n
C0 A VSS 1.5f
X2 VSS A B VSS sg13_lv_nmos w=2u l=1u
.ends top
"""


class NetlistLink(RuleCase):

    def check(self, netlist, top="top"):
        path = self.path(".spice")
        path.write_text(netlist)
        return self.run_cells({top: TRANSISTORS}, top, ["--netlist", str(path)])

    def test_equal_gate_area_passes(self):
        code, figures, output = self.check(EXTRACTED)
        self.assertEqual(code, 0, output)
        self.assertIn("6.000 um2 drawn, 6.000 um2 in", output)
        self.assertEqual(figures, {"lub_violations": 0, "wide_spacing_violations": 0})

    def test_multiplier_counts(self):
        netlist = EXTRACTED.replace("X1 A B VSS VSS sg13_lv_nmos w=4u\n+ l=500n\n", "")
        netlist = netlist.replace("l=0.5u", "l=0.5u m=2")
        self.assertEqual(self.check(netlist)[0], 0)

    def test_gate_length_twice_as_long_fails(self):
        self.assertFails(*self.check(EXTRACTED.replace("l=1u", "l=2u"))[:2])

    def test_missing_device_fails(self):
        self.assertFails(*self.check(EXTRACTED.replace("X2 VSS A B VSS sg13_lv_nmos w=2u l=1u\n", ""))[:2])

    def test_other_subcircuit_fails(self):
        self.assertFails(*self.check(EXTRACTED.replace(" top", " other"))[:2])

    def test_unread_size_fails(self):
        self.assertFails(*self.check(EXTRACTED.replace("w=2u", "w=2x"))[:2])
        self.assertFails(*self.check(EXTRACTED.replace(" w=2u", ""))[:2])

    def test_unfinished_subcircuit_fails(self):
        self.assertFails(*self.check(EXTRACTED.replace(".ends top\n", ""))[:2])

    def test_missing_netlist_fails(self):
        path = Path(self.folder.name) / "absent.spice"
        self.assertFails(*self.run_cells({"top": TRANSISTORS}, "top", ["--netlist", str(path)])[:2])


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

class BadInput(RuleCase):

    def test_missing_file_fails(self):
        self.assertFails(*self.run_file(Path(self.folder.name) / "absent.gds")[:2])

    def test_garbled_file_fails(self):
        path = Path(self.folder.name) / "garbled.gds"
        write_gds(path, {"top": tie(0, 0) + lines(METAL1, 0.5, 0.2, 5)})
        data = path.read_bytes()
        path.write_bytes(data[:40] + b"\xff" * 16 + data[56:len(data) // 2])
        self.assertFails(*self.run_file(path)[:2])

    def test_missing_top_cell_fails(self):
        self.assertFails(*self.run_cells({"other": tie(0, 0)})[:2])

    def test_missing_activ_fails(self):
        self.assertFails(*self.run_cells({"top": lines(METAL1, 0.5, 0.2, 5)})[:2])

    def test_missing_metal1_fails(self):
        shapes = tie(0, 0, metal=False) + lines(METAL2, 0.5, 0.2, 5)
        self.assertFails(*self.run_cells({"top": shapes})[:2])

    def test_sound_layout_passes(self):
        code, figures, output = self.run_cells({"top": tie(0, 0) + nplus(5, 0)})
        self.assertEqual(code, 0, output)
        self.assertEqual(figures, {"lub_violations": 0, "wide_spacing_violations": 0})


if __name__ == "__main__":
    unittest.main()
