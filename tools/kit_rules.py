#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kit_rules.py : LU.b and wide-metal spacing on a GDS
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("kit_rules: the klayout module is missing (run with $PYTHON_EXE)")

# ----------------------------------------------------------------------------
# SG13G2 layers and rules
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_REACH = 20.0

# rule, layer, space, width above, run above (um)
SPACING = [
    ("M1.e",   METAL1,   0.22,  0.3,  1.0),
    ("M1.f",   METAL1,   0.6,  10.0, 10.0),
    ("M2.e",   (10, 0),  0.24,  0.39, 1.0),
    ("M2.f",   (10, 0),  0.6,  10.0, 10.0),
    ("M3.e",   (30, 0),  0.24,  0.39, 1.0),
    ("M3.f",   (30, 0),  0.6,  10.0, 10.0),
    ("M4.e",   (50, 0),  0.24,  0.39, 1.0),
    ("M4.f",   (50, 0),  0.6,  10.0, 10.0),
    ("M5.e",   (67, 0),  0.24,  0.39, 1.0),
    ("M5.f",   (67, 0),  0.6,  10.0, 10.0),
    ("TM2.bR", (134, 0), 5.0,   5.0, 50.0),
]

# Every transistor layout has both, so an empty one means a wrong file or
# layer map, which would otherwise pass as zero violations.
REQUIRED = {"Activ": ACTIV, "Metal1": METAL1}

# Gate area of the layout against its extracted netlist
MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
GATE_AREA_TOLERANCE = 0.005

# The 360-gon inscribed in the 20 um circle falls short of it by at most
# 0.8 nm, under one database unit, so the reach is never overstated.
CIRCLE_POINTS = 360


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------------

class Layout:
    def __init__(self, gds, top):
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except Exception as error:
            raise RuleError(f"cannot read {gds}: {error}")
        if not self.layout.has_cell(top):
            raise RuleError(f"{gds} has no cell {top}")
        self.cell = self.layout.cell(top)
        self.dbu = self.layout.dbu

        for name, layer in REQUIRED.items():
            if self.region(layer).is_empty():
                raise RuleError(f"cell {top} has no {name} ({layer[0]}/{layer[1]})")

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, um):
        return int(round(um / self.dbu))

    def place(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}; "
                f"{box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(step * k)), round(radius * math.sin(step * k)))
                       for k in range(CIRCLE_POINTS)])


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?",
                         text.lower())
    if not match:
        raise RuleError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2) or ""]


def netlist_gate_area(path, top):
    """Sum of w * l * m over the kit's MOS devices in subcircuit top, in um2."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}")

    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    area = None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == top:
            area = 0.0
        elif keyword == ".ends" and area is not None:
            return area
        elif area is not None and keyword[0] in "xm":
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = [word for word in words if "=" not in word][-1]
            if MOS_MODEL.match(model):
                if "w" not in values or "l" not in values:
                    raise RuleError(f"{path}: no w or l in {line.strip()!r}")
                width = spice_number(values["w"])
                length = spice_number(values["l"])
                copies = spice_number(values.get("m", "1"))
                area += width * length * copies * 1e12

    raise RuleError(f"{path} has no complete subcircuit {top}")


def check_netlist(layout, path, top):
    # Ties the figures to the circuit that was extracted: a stale or wrong
    # GDS has another gate area than the netlist made from the right one.
    drawn = (layout.region(GATPOLY) & layout.region(ACTIV)).area() * layout.dbu ** 2
    extracted = netlist_gate_area(path, top)
    print(f"gate area: {drawn:.3f} um2 drawn, {extracted:.3f} um2 in {path}")
    if drawn == 0 or abs(drawn - extracted) > GATE_AREA_TOLERANCE * drawn:
        raise RuleError(f"the layout's gate area {drawn:.3f} um2 differs from "
                        f"the netlist's {extracted:.3f} um2")


# ----------------------------------------------------------------------------
# LU.b: every part of N+ Activ in PWell within 20 um of a substrate tie
# ----------------------------------------------------------------------------

def latchup(layout):
    activ = layout.region(ACTIV)
    psd = layout.region(PSD)
    outside_pwell = layout.region(NWELL) + layout.region(PWELL_BLOCK)

    nplus = (activ - psd - layout.region(NSD_BLOCK) - outside_pwell).merged()

    # The kit's deck takes any P+ Activ in PWell as a tie. One with no
    # contact ties nothing, so it is left out here.
    ties = ((activ & psd) - outside_pwell).merged().interacting(layout.region(CONT))

    # An area fails when any part of it lies beyond the reach. The kit's deck
    # fails only an area lying wholly outside its grown ties.
    reach = ties.minkowski_sum(circle(layout.units(LU_B_REACH))).merged()
    far = nplus - reach
    failing = nplus.interacting(far)

    print(f"LU.b: {nplus.count()} N+ areas in PWell, {ties.count()} contacted substrate ties")
    for area in failing.each():
        beyond = (db.Region(area) & far).bbox()
        print(f"LU.b: N+ area {layout.place(area.bbox())} "
              f"lies beyond 20 um of a tie in {layout.place(beyond)}")
    return failing.count()


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_spacing(layout, metal, wide_source, space, width, run):
    """Gaps under space beside a line wider than width, over a run above run.

    The run is the length of the wide line's side that has metal (or a notch
    of its own) closer than space. Touching pieces of that side form one run,
    so a jog in the neighbour does not split it. Each merged gap counts once,
    also when both lines are wide.
    """
    half = layout.units(width / 2)
    wide = wide_source.sized(-half).sized(half).merged()
    if wide.is_empty():
        return []

    pairs = list(metal.space_check(layout.units(space), False, db.Region.Projection).each())
    sides = [db.Edges([pair.first, pair.second]) & wide for pair in pairs]

    beside = db.Edges()
    for side in sides:
        beside += side
    runs = beside.merged().with_length(layout.units(run) + 1, None, False)

    gaps = db.Region()
    distances = []
    for pair, side in zip(pairs, sides):
        if (side & runs).length() > 0:
            polygon = pair.polygon(0)
            gaps.insert(polygon)
            distances.append((polygon.bbox().center(), pair.distance()))

    found = []
    for gap in gaps.merged().each():
        distance = min(d for center, d in distances if gap.inside(center))
        length = max(edge.length() for edge in (runs & db.Region(gap)).each())
        found.append((gap.bbox(), distance * layout.dbu, length * layout.dbu))
    return found


def spacing(layout):
    inductor = layout.region(IND)
    count = 0
    for rule, layer, space, width, run in SPACING:
        metal = layout.region(layer)

        # The kit's deck leaves TopMetal2 inside IND out of the wide lines.
        source = metal - inductor if rule == "TM2.bR" else metal

        for box, distance, length in wide_spacing(layout, metal, source, space, width, run):
            count += 1
            print(f"{rule}: space {distance:.3f} um over a run of {length:.3f} um "
                  f"at {layout.place(box)}")
    return count


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="flat extracted SPICE netlist of the same cell")
    args = parser.parse_args()

    try:
        layout = Layout(args.gds, args.top)
        if args.netlist is not None:
            check_netlist(layout, args.netlist, args.top)
        lub = latchup(layout)
        wide = spacing(layout)
    except RuleError as error:
        sys.exit(f"kit_rules: {error}")

    print(f"lub_violations = {lub}")
    print(f"wide_spacing_violations = {wide}")


if __name__ == "__main__":
    main()
