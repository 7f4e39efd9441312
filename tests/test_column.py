# ----------------------------------------------------------------------------
# test_column.py : typed-out column netlist
# ----------------------------------------------------------------------------
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gen_column  # noqa: E402

SLICE_PORTS = ("COL VBR VCAS G1 G2 G4 G8 G16 D1 D2 D4 D8 D16 S CKC CKL Y YB "
               "VBN VBP VDD VSS").split()
LADDER_PORTS = "VBP TRIM3 TRIM2 TRIM1 TRIM0 HALF VBR VCAS VDD VSS".split()


def instances(text, cell):
    """Port maps of every instance of CELL, in netlist order."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[-1] == cell:
            found.append(fields[1:-1])
    return found


def subckt_ports(path, cell):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            return fields[2:]
    raise ValueError(f"{cell} not found in {path}")


def half_units(ports, index):
    """Half-units a slice instance puts on its own summing node."""
    named = dict(zip(SLICE_PORTS, ports))
    total = 0
    for size in gen_column.SIZES:
        gate, drain = named[f"G{size}"], named[f"D{size}"]
        if (gate, drain) == ("VBR", f"S{index}"):
            total += size
        elif (gate, drain) != ("VSS", "VSS"):
            raise ValueError(f"slice {index}: group {size} has gate {gate}, drain {drain}")
    return total


class Column(unittest.TestCase):

    def setUp(self):
        self.text = gen_column.column_netlist()

    def test_committed_netlist_is_the_generated_one(self):
        committed = (ROOT / "netlist" / "tarcol_column.spice").read_text()
        self.assertEqual(committed, self.text)

    def test_port_lists_match_the_blocks(self):
        netlist = ROOT / "netlist"
        self.assertEqual(subckt_ports(netlist / "tarcol_slice.spice", "tarcol_slice"),
                         SLICE_PORTS)
        self.assertEqual(subckt_ports(netlist / "tarcol_ladder.spice", "tarcol_ladder"),
                         LADDER_PORTS)

    def test_slice_j_uses_2j_plus_3_half_units(self):
        slices = instances(self.text, "tarcol_slice")
        self.assertEqual(len(slices), 7)
        self.assertEqual([half_units(ports, j) for j, ports in enumerate(slices, 1)],
                         [2 * j + 3 for j in range(1, 8)])

    def test_every_cascode_gate_is_the_ladder_output(self):
        ladder = instances(self.text, "tarcol_ladder")
        self.assertEqual(len(ladder), 1)
        self.assertEqual(dict(zip(LADDER_PORTS, ladder[0]))["VCAS"], "VCAS")
        for ports in instances(self.text, "tarcol_slice"):
            self.assertEqual(dict(zip(SLICE_PORTS, ports))["VCAS"], "VCAS")

    def test_miswired_groups_are_refused(self):
        # a group on half its summing node, and one on another slice's node
        for slice_index, port, node in [(1, "D2", "S1"), (7, "D16", "S6")]:
            with self.subTest(slice=slice_index, port=port):
                ports = instances(self.text, "tarcol_slice")[slice_index - 1]
                named = dict(zip(SLICE_PORTS, ports))
                named[port] = node
                with self.assertRaises(ValueError):
                    half_units([named[name] for name in SLICE_PORTS], slice_index)

if __name__ == "__main__":
    unittest.main()
