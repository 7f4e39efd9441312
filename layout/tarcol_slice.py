# ----------------------------------------------------------------------------
# tarcol_slice.py : comparator slice layout from the kit's PCells
# ----------------------------------------------------------------------------
# klayout -zz -rd out=build/layout/tarcol_slice.gds -r layout/tarcol_slice.py
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
import os

import pya

OUT = globals().get("out", "build/layout/tarcol_slice.gds")

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Bands from bottom to top. Rows hold devices, rails are substrate or well
# ties (one net per segment), channels hold horizontal Metal3 tracks. A row
# drawn R0 has its gates and top bars facing up, one drawn MX facing down.
# Tracks named "a|b" carry two nets over separate spans of one track; "" is
# an empty track. Rows e and f hold the comparator latch and the SR latch
# around their own channel, which keeps OUTP, OUTN, X and XB short. CKC
# runs on the track between OUTP's and OUTN's, so its rising edge kicks both
# latch nodes alike. On the third track above OUTN it coupled 0.41 fF more
# into OUTN than into OUTP, which moved the trip 0.07 LSB at ff.

AXIS = 64.0                                  # mirror axis, clear of the clamp's well
CENTRE = 2.0                                 # between the two halves at the axis
CORE_PITCH = 3.0                             # latch core slots, rows e and f

BANDS = [
    ("rail",    "p0"),
    ("row",     "r0",   "R0"),
    ("channel", "cr01", ["G1", "G2", "G4", "G8", "G16",
                         "r1", "r2", "r4", "r8", "r16", "VSS"]),
    ("row",     "r1",   "MX"),
    ("rail",    "p1"),
    ("row",     "r2",   "R0"),
    ("channel", "cr23", ["VSS", "r16", "r8", "r4", "r2",
                         "G16", "G8", "G4", "G2"]),
    ("row",     "r3",   "MX"),
    ("rail",    "p2"),
    ("channel", "ck0",  ["r1", "r2", "r4", "r8", "r16"]),
    ("row",     "k",    "R0"),
    ("channel", "ck1",  ["VCAS", "D1", "D2", "D4", "D8", "D16", "VSS"]),
    ("rail",    "pk"),
    ("channel", "cb0",  ["S", "VDD", "VBN|VBR"]),
    ("row",     "b",    "R0"),
    ("channel", "cbc",  ["cgd", "up", "bias", "S", "down", "COL"]),
    ("rail",    "p3"),
    ("row",     "c",    "R0"),
    ("channel", "ccd",  ["sinkp|sinkn", "", "VSS", "clamp", "refp", "nd",
                         "bias", "VBP", "up", "S", "COL", "cgd", "VDD"]),
    ("row",     "d",    "MX"),
    ("rail",    "n0"),
    ("gap",     1.9),
    ("rail",    "n1"),
    ("row",     "e",    "R0"),
    ("channel", "cef",  ["COL|OUTP", "clamp|CKC", "down|OUTN", "", "VSS|X|XB", "",
                         "Y", "CKL", "YB"]),
    ("row",     "f",    "MX"),
    ("rail",    "p4"),
    ("channel", "ctop", ["sinkp|sinkn", "nx|nxb", "ny|nyb"]),
]

# rail segments: net, x from, x to, PMOS row whose well it ties; a device
# name as an end stands for that device's outer edge
RAILS = {
    "p0": [("VSS", -8.4, "dn2", None)],
    "p1": [("VSS", -8.4, "dn2", None)],
    "p2": [("VSS", -8.4, "dn2", None)],
    "p3": [("VSS", -8.4, "xmdf", None)],
    "pk": [("VSS", -8.4, "xmdf", None)],
    "n0": [("VDD", 5.4, "dp2", "d")],
    "n1": [("up", "xmf", "xmf", "e"),
           ("S", "xmcl", "xmcl", "e"),
           ("VDD", "xmpy2", "xmpyb2", "e")],
    "p4": [("VSS", 42.0, 2 * AXIS - 42.0, None)],
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One line per drawn instance: w is the instance's total width (um), top and
# bottom the nets on the two bars (drain and source, either way round), gate
# the gate's net. A pair split into a and b halves sits in common centroid
# (ABBA), and netgen merges the halves back into the schematic's device. dn*
# and dp* are layout dummies with every terminal on a supply. The gate
# contact sits beyond the end of the device. "side" also brings the bottom
# bar round beside the device to the top's side, and "back" the top bar to
# the bottom's side, so that both terminals leave the same way.
#
# A row is a list of groups. ("pack", x, devices) places devices left to
# right from x, a number in the list being extra space. ("mirror", left,
# right[, centre, pitch]) places each list outward from AXIS, the right
# half mirrored, so the two halves match in every position. With a pitch,
# every device has a slot of that width with its gate pad at the inner end.

ROWS = {
    "b": [("pack", 3.0, [
        # name      type  w     l     ng top      gate     bottom   pad
        ("xmcg",    "n",  16,   0.4,  4, "cgd",   "up",    "S",     "end"),
        ("xmnb.a",  "n",  4,    16,   1, "bias",  "bias",  "VSS",   "end"),
        ("xmi0.a",  "n",  4,    16,   1, "S",     "bias",  "VSS",   "end"),
        ("xmi0.b",  "n",  4,    16,   1, "S",     "bias",  "VSS",   "end"),
        ("xmnb.b",  "n",  4,    16,   1, "bias",  "bias",  "VSS",   "end"),
        ("xmdfb",   "n",  2,    8,    1, "down",  "bias",  "VSS",   "end"),
        ("xmk",     "n",  12,   16,   2, "cgd",   "bias",  "VSS",   "end"),
        ("xmdf",    "n",  8,    0.5,  2, "down",  "COL",   "VDD",   "end"),
    ])],

    # sink mirrors, sinkp left and sinkn right
    "c": [("mirror", [
        ("xmnr.b",  "n",  3,    3,    1, "refp",  "refp",  "VSS",   "end"),
        ("xmrp.b",  "n",  3,    3,    1, "sinkp", "refp",  "VSS",   "end"),
        ("xmrp.a",  "n",  3,    3,    1, "sinkp", "refp",  "VSS",   "end"),
        ("xmnr.a",  "n",  3,    3,    1, "refp",  "refp",  "VSS",   "end"),
        ("xmcd.b",  "n",  4,    2,    1, "clamp", "clamp", "VSS",   "end"),
        ("xmcc.b",  "n",  4,    2,    1, "sinkp", "clamp", "VSS",   "end"),
        ("xmcc.a",  "n",  4,    2,    1, "sinkp", "clamp", "VSS",   "end"),
        ("xmcd.a",  "n",  4,    2,    1, "clamp", "clamp", "VSS",   "end"),
    ], [
        ("xmnd.b",  "n",  3,    3,    1, "nd",    "nd",    "VSS",   "end"),
        ("xmnl.b",  "n",  3,    3,    1, "sinkn", "nd",    "VSS",   "end"),
        ("xmnl.a",  "n",  3,    3,    1, "sinkn", "nd",    "VSS",   "end"),
        ("xmnd.a",  "n",  3,    3,    1, "nd",    "nd",    "VSS",   "end"),
        ("dn1",     "n",  4,    2,    1, "VSS",   "VSS",   "VSS",   "end"),
        ("xmdum.b", "n",  4,    2,    1, "sinkn", "VSS",   "VSS",   "end"),
        ("xmdum.a", "n",  4,    2,    1, "sinkn", "VSS",   "VSS",   "end"),
        ("dn2",     "n",  4,    2,    1, "VSS",   "VSS",   "VSS",   "end"),
    ])],

    # bias sources, keep-alive pair, reference sink source, copy leg, mirror
    "d": [("pack", 6.28, [
        ("xmpb",    "p",  4,    2,    2, "bias",  "VBP",   "VDD",   "end"),
        ("xmfb",    "p",  0.75, 2,    1, "up",    "VBP",   "VDD",   "end"),
        ("xmkn.a",  "p",  3,    2,    1, "nd",    "VBP",   "VDD",   "end"),
        ("xmkc.a",  "p",  3,    2,    1, "clamp", "VBP",   "VDD",   "end"),
        ("xmkc.b",  "p",  3,    2,    1, "clamp", "VBP",   "VDD",   "end"),
        ("xmkn.b",  "p",  3,    2,    1, "nd",    "VBP",   "VDD",   "end"),
        # 10.9u in one PCell of three fingers is off the 5 nm grid
        ("xmpr.a",  "p",  3.635, 2,   1, "refp",  "VBP",   "VDD",   "end"),
        ("xmpr.b",  "p",  3.63, 2,    1, "refp",  "VBP",   "VDD",   "end"),
        ("xmpr.c",  "p",  3.635, 2,   1, "refp",  "VBP",   "VDD",   "end"),
        ("dp1",     "p",  4,    1,    1, "VDD",   "VDD",   "VDD",   "end"),
        # 10u in three fingers of 3.333 um is off the 5 nm grid, and the
        # 0.4 um ahead of the first part keeps the mirror pair where it was
        0.4,
        ("xmcopy.a", "p", 6.67, 0.8,  2, "S",     "COL",   "VDD",   "end"),
        ("xmd.a",   "p",  16,   0.5,  4, "cgd",   "cgd",   "VDD",   "end"),
        ("xmpc.a",  "p",  16,   0.5,  4, "nd",    "cgd",   "VDD",   "end"),
        ("xmpc.b",  "p",  16,   0.5,  4, "nd",    "cgd",   "VDD",   "end"),
        ("xmd.b",   "p",  16,   0.5,  4, "cgd",   "cgd",   "VDD",   "end"),
        ("xmcopy.b", "p", 3.33, 0.8,  1, "S",     "COL",   "VDD",   "end"),
        ("dp2",     "p",  4,    1,    1, "VDD",   "VDD",   "VDD",   "end"),
    ])],

    # follower and clamp in wells of their own (bulk up, bulk S), then the
    # latch PMOS and SR latch PMOS, X side left and XB side right. xmf starts
    # at 7.9 um, so its gate pad and the up spine stay where they were.
    "e": [("pack", 7.9, [
        ("xmf",     "p",  12,   0.6,  3,  "VSS",  "COL",   "up",    "end"),
        3.0,
        ("xmcl",    "p",  100,  0.2,  25, "clamp", "down", "S",     "end"),
    ]), ("mirror", [
        ("xmeq.a",  "p",  0.5,  0.13, 1, "OUTP",  "CKC",   "OUTN",  "side"),
        ("xmp3",    "p",  2,    0.5,  1, "OUTP",  "OUTN",  "VDD",   "end"),
        ("xmpre1",  "p",  1,    0.13, 1, "OUTP",  "CKC",   "VDD",   "end"),
        ("xmpx1",   "p",  0.6,  0.2,  1, "X",     "OUTP",  "VDD",   "end"),
        ("xmpx2",   "p",  0.6,  0.2,  1, "X",     "CKL",   "VDD",   "end"),
        ("xmpy1",   "p",  2,    0.26, 1, "Y",     "X",     "VDD",   "end"),
        ("xmpy2",   "p",  2,    0.26, 1, "Y",     "YB",    "VDD",   "end"),
    ], [
        ("xmeq.b",  "p",  0.5,  0.13, 1, "OUTN",  "CKC",   "OUTP",  "side"),
        ("xmp4",    "p",  2,    0.5,  1, "OUTN",  "OUTP",  "VDD",   "end"),
        ("xmpre2",  "p",  1,    0.13, 1, "OUTN",  "CKC",   "VDD",   "end"),
        ("xmpxb1",  "p",  0.6,  0.2,  1, "XB",    "OUTN",  "VDD",   "end"),
        ("xmpxb2",  "p",  0.6,  0.2,  1, "XB",    "CKL",   "VDD",   "end"),
        ("xmpyb1",  "p",  2,    0.26, 1, "YB",    "XB",    "VDD",   "end"),
        ("xmpyb2",  "p",  2,    0.26, 1, "YB",    "Y",     "VDD",   "end"),
    ], 1.0, CORE_PITCH)],

    # latch NMOS pair, whose sources are the sink nodes, and SR latch NMOS
    "f": [("mirror", [
        ("xmn1",    "n",  1,    0.5,  1, "OUTP",  "OUTN",  "sinkp", "end"),
        ("xmnx1",   "n",  2,    0.2,  1, "X",     "OUTP",  "nx",    "end"),
        ("xmnx2",   "n",  2,    0.2,  1, "VSS",   "CKL",   "nx",    "back"),
        ("xmny1",   "n",  2,    0.26, 1, "Y",     "X",     "ny",    "end"),
        ("xmny2",   "n",  2,    0.26, 1, "VSS",   "YB",    "ny",    "back"),
    ], [
        ("xmn2",    "n",  1,    0.5,  1, "OUTN",  "OUTP",  "sinkn", "end"),
        ("xmnxb1",  "n",  2,    0.2,  1, "XB",    "OUTN",  "nxb",   "end"),
        ("xmnxb2",  "n",  2,    0.2,  1, "VSS",   "CKL",   "nxb",   "back"),
        ("xmnyb1",  "n",  2,    0.26, 1, "YB",    "XB",    "nyb",   "end"),
        ("xmnyb2",  "n",  2,    0.26, 1, "VSS",   "Y",     "nyb",   "back"),
    ], 3.4, CORE_PITCH)],
}

# Reference half-units, 4u/8u each, in four rows of ten slots. The groups
# share one centroid (group 1 pairs with a dummy), and every row ends in a
# dummy. Rows r1 and r3 are drawn MX, so each signal channel serves two rows,
# and facing rows are offset by 2 um so that their risers never meet.
REF_W, REF_L, REF_PITCH = 4, 8, 9.48
REF_PATTERN = {
    "r0": (1.0,  "d 16 8 16 4 2 16 8 16 d"),
    "r1": (-1.0, "d 16 8 16 1 4 16 8 16 d"),
    "r2": (-1.0, "d 16 8 16 4 d 16 8 16 d"),
    "r3": (1.0,  "d 16 8 16 2 4 16 8 16 d"),
}

# Reference cascodes, 4u/1u each, one per half-unit and one dummy per
# reference dummy, in row k. Slot 4i + j holds the cascode of slot i in row
# rj, so every group keeps the references' centroid along the row.
CASC_W, CASC_L, CASC_X, CASC_PITCH = 4, 1, 0.0, REF_PITCH / 4

# ----------------------------------------------------------------------------
# Vertical spines (Metal4) joining a net's tracks and rails
# ----------------------------------------------------------------------------
# A device name places the spine on that device's own terminal of the net,
# and a tuple (x, band, ...) joins only the bands named. The sink pair's
# spines hug the axis, where every track they cross spans both. The COL, VSS
# and VDD spines that cross the sinkp track have twins across the axis that
# cross the sinkn track, and the down spine runs left of the sink tracks.
# S crosses the sinkp track alone, because a twin would lengthen S's tracks.
# COL's pair hugs the axis too, which keeps COL's cbc track short. Its third
# spine joins ccd and cef only, just short of OUTP's part of the cef track.

SPINES = {
    "G2": [-6.6], "G4": [-6.0], "G8": [-5.4], "G16": [-4.8],
    "r2": [-3.6], "r4": [-3.0], "r8": [-2.4], "r16": [-1.8], "r1": [-1.2],
    "VSS": [-7.8, 42.6, (2 * AXIS - 42.6, "p0", "p1", "p2", "p3", "p4")],
    "VDD": ["xmpy2", "xmpyb2"],
    "up": [10.0],
    "S": [28.6],
    "COL": [(49.8, "ccd", "cef"), (AXIS - 1.6, "cbc", "ccd"), (AXIS + 1.6, "cbc", "ccd")],
    "bias": [1.8],
    "cgd": [2.4],
    "down": [16.6],
    "clamp": [22.4],
    "sinkp": [AXIS - 0.4],
    "sinkn": [AXIS + 0.4],
}

# Track lengths added on the left to balance a latch node against its twin.
# OUTP's risers are shorter than OUTN's, because its track is the lower one.
BALANCE = {("cef", "OUTP"): 3.5}

# ports with no device inside the slice: a labelled Metal3 stub
STUBS = {"VBN": ("cb0", -8.0, -6.0), "VBR": ("cb0", -5.0, -3.0)}

# port labels: the Metal3 track of that channel, or the net's first spine
LABELS = {
    "COL": "spine", "VBR": "stub", "S": "spine", "CKC": "cef", "CKL": "cef",
    "Y": "cef", "YB": "cef", "VBN": "stub", "VBP": "ccd", "VDD": "spine",
    "VSS": "spine",
    "G1": "cr01", "G2": "spine", "G4": "spine", "G8": "spine", "G16": "spine",
    "D1": "ck1", "D2": "ck1", "D4": "ck1", "D8": "ck1", "D16": "ck1", "VCAS": "ck1",
}

# ----------------------------------------------------------------------------
# Layers and drawing rules (um)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
PIN = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50}

GAP = 0.6            # between bands
PITCH = 0.6          # track and spine pitch
WIRE = 0.2           # Metal1 straps, Metal2 to Metal4 wires
END = 0.15           # wire beyond its last via, for the endcap rule
BAR = 0.36           # Metal1 bar height
VIA = 0.19
STACK = 0.42         # pads of a via stack, for the Metal2 and Metal3 area rule
SPACE = 0.21
WELL_MARGIN = 0.5
PTAP_W, NTAP_W = 0.78, 1.0


def snap(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tarcol_slice")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
drawn = {"Metal1": [], "Metal2": [], "Metal3": [], "Metal4": []}
pcells = {}


def rect(layer, x1, y1, x2, y2, net=None):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                   snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer_index[layer]).insert(box)
    if layer in drawn:
        drawn[layer].append((box, net))
    return box


vias = {}


def via(layer, x, y):
    key = (layer, snap(x), snap(y))
    if key in vias:
        return
    for other_layer, other_x, other_y in vias:
        if other_layer == layer and abs(other_x - key[1]) < VIA + 0.22 \
                and abs(other_y - key[2]) < VIA + 0.22:
            raise RuntimeError(f"{layer} at ({x:.3f}, {y:.3f}) is too close to another")
    vias[key] = True
    rect(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        pcells[key] = cell
    return pcells[key]


def fmt(value):
    return f"{value:g}u"


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

PAD_RIGHT = {"R0", "MX"}
MIRROR = {"R0": "MY", "MX": "R180"}
DEVICE_GAP = 1.35            # beside a gate pad; pads that face take 0.55 more
SIDE_GAP = 0.3               # more beside a side strap
PAD = 0.55                   # gate pad beyond the end of a device


class Device:
    def __init__(self, entry, row, x, orient):
        name, kind, width, length, fingers, top_net, gate, bottom, pad = entry
        self.name, self.kind, self.row, self.x = name, kind, row, x
        self.w, self.l, self.ng = width, length, fingers
        self.orient, self.pad = orient, pad
        self.nets = {"top": top_net, "gate": gate, "bottom": bottom}
        self.finger = width / fingers
        self.span = fingers * (length + 0.38) + 0.30


def span_of(entry):
    return entry[4] * (entry[3] + 0.38) + 0.30


def pack(row, x, entries, orient):
    placed = []
    for entry in entries:
        if isinstance(entry, (int, float)):
            x += entry
            continue
        x += SIDE_GAP if entry[8] in ("side", "back") else 0
        placed.append(Device(entry, row, snap(x), orient))
        x += span_of(entry) + DEVICE_GAP
    return placed


def mirror(row, orient, left, right, centre=CENTRE, pitch=None):
    placed = []
    edge = AXIS - centre / 2
    for entry, twin in zip(left, right, strict=True):
        if isinstance(entry, (int, float)):
            edge -= entry
            continue
        if span_of(entry) != span_of(twin) or entry[8] != twin[8]:
            raise RuntimeError(f"{entry[0]} and {twin[0]} differ in size")
        span = span_of(entry)
        x = edge - span - (PAD if pitch else 0)
        placed.append(Device(entry, row, snap(x), orient))
        placed.append(Device(twin, row, snap(2 * AXIS - x - span), MIRROR[orient]))
        if pitch:
            edge -= pitch
        else:
            edge = x - DEVICE_GAP - (SIDE_GAP if entry[8] in ("side", "back") else 0)
    return placed


row_orient = {entry[1]: entry[2] for entry in BANDS if entry[0] == "row"}
devices = []
for row, groups in ROWS.items():
    for group in groups:
        if group[0] == "pack":
            devices += pack(row, group[1], group[2], row_orient[row])
        else:
            devices += mirror(row, row_orient[row], *group[1:])

for row, (offset, pattern) in REF_PATTERN.items():
    for slot, group in enumerate(pattern.split()):
        nets = ("VSS", "VSS", "VSS") if group == "d" else (f"r{group}", f"G{group}", "VSS")
        name = f"dr.{row}.{slot}" if group == "d" else f"xr{group}.{row}.{slot}"
        devices.append(Device((name, "n", REF_W, REF_L, 1) + nets + ("mid",), row,
                              offset + slot * REF_PITCH, row_orient[row]))

columns = zip(*(pattern.split() for _, pattern in REF_PATTERN.values()))
for slot, group in enumerate(group for column in columns for group in column):
    nets = ("VSS", "VSS", "VSS") if group == "d" else (f"D{group}", "VCAS", f"r{group}")
    name = f"dc.{slot}" if group == "d" else f"xc{group}.{slot}"
    devices.append(Device((name, "n", CASC_W, CASC_L, 1) + nets + ("mid",), "k",
                          snap(CASC_X + slot * CASC_PITCH), row_orient["k"]))

for row in row_orient:
    members = sorted((d for d in devices if d.row == row), key=lambda d: d.x)
    for left, right in zip(members, members[1:]):
        if right.x - left.x - left.span < 0.6:
            raise RuntimeError(f"{left.name} and {right.name} overlap in row {row}")

# ----------------------------------------------------------------------------
# Band positions
# ----------------------------------------------------------------------------

def rail_end(x, side):
    if not isinstance(x, str):
        return x
    device = next(d for d in devices if d.name == x)
    return snap(device.x - 0.6 if side < 0 else device.x + device.span + 0.6)


bands = []
cursor = 0.0
for entry in BANDS:
    kind = entry[0]
    band = {"kind": kind, "name": entry[1] if kind != "gap" else "gap"}
    if kind == "row":
        band["orient"] = entry[2]
        tallest = max(d.finger for d in devices if d.row == entry[1])
        band["tallest"] = tallest
        below, above = (0.66, tallest + 1.08) if entry[2] == "R0" else (1.08, tallest + 0.66)
    elif kind == "rail":
        band["segments"] = [(net, rail_end(x1, -1), rail_end(x2, 1), row)
                             for net, x1, x2, row in RAILS[entry[1]]]
        tap = NTAP_W if entry[1].startswith("n") else PTAP_W
        margin = 0.24 if entry[1].startswith("n") else 0.03
        below, above = margin, tap + margin
        band["height"] = tap
    elif kind == "channel":
        band["tracks"] = entry[2]
        below, above = 0.0, 0.3 + PITCH * (len(entry[2]) - 1)
    else:
        below, above = 0.0, entry[1]
    band["y"] = snap(cursor + below)
    band["top"] = band["y"] + above
    cursor = band["y"] + above + GAP
    bands.append(band)
band_of = {band["name"]: index for index, band in enumerate(bands)}


def track_y(band, net):
    for index, names in enumerate(band["tracks"]):
        if net in names.split("|"):
            return band["y"] + 0.15 + PITCH * index
    return None


def rail_net(band, x):
    for net, x1, x2, _ in band["segments"]:
        if x1 <= x <= x2:
            return net
    return None


def rail_centre(band):
    return band["y"] + band["height"] / 2


# ----------------------------------------------------------------------------
# Devices and their local wiring
# ----------------------------------------------------------------------------
# In the device's own frame the active area spans (0, 0) to (span, finger).
# Every device lines up on the channel side of its row, so short devices
# take the longer wire on the rail side.
# Even contact columns join the bottom bar below it, odd columns the top bar
# above the gate bar; the gate bar joins the fingers' poly ends.

taps = []          # (net, x, y, direction, device)


def place(device):
    band = bands[band_of[device.row]]
    y0 = band["y"]
    if band["orient"] == "R0":
        y0 += band["tallest"] - device.finger
    span, finger, pitch = device.span, device.finger, device.l + 0.38

    def to_global(u, v):
        flip_x = device.orient in ("MY", "R180")
        flip_y = device.orient in ("MX", "R180")
        return (device.x + (span - u if flip_x else u),
                y0 + (finger - v if flip_y else v))

    def local_rect(layer, u1, v1, u2, v2, net=None):
        x1, y1 = to_global(u1, v1)
        x2, y2 = to_global(u2, v2)
        rect(layer, x1, y1, x2, y2, net)

    transforms = {
        "R0": pya.DTrans(pya.DTrans.R0, device.x, y0),
        "MY": pya.DTrans(pya.DTrans.M90, device.x + span, y0),
        "MX": pya.DTrans(pya.DTrans.M0, device.x, y0 + finger),
        "R180": pya.DTrans(pya.DTrans.R180, device.x + span, y0 + finger),
    }
    cell = pcell("nmos" if device.kind == "n" else "pmos",
                 w=fmt(device.w), l=fmt(device.l), ng=str(device.ng))
    top.insert(pya.DCellInstArray(cell.cell_index(), transforms[device.orient]))

    columns = [0.15 + i * pitch for i in range(device.ng + 1)]
    for i, u in enumerate(columns):
        if i % 2 == 0:
            local_rect("Metal1", u - 0.08, -0.30, u + 0.08, 0.0, device.nets["bottom"])
        else:
            local_rect("Metal1", u - 0.08, finger, u + 0.08, finger + 0.72, device.nets["top"])
    strapped = {"side": "bottom", "back": "top"}.get(device.pad)
    local_rect("Metal1", -0.55 if strapped == "bottom" else 0.07, -0.30 - BAR, span - 0.07, -0.30,
               device.nets["bottom"])
    local_rect("Metal1", -0.55 if strapped == "top" else 0.07, finger + 0.72, span - 0.07,
               finger + 0.72 + BAR, device.nets["top"])
    if strapped:
        local_rect("Metal1", -0.55, -0.30 - BAR, -0.25, finger + 0.72 + BAR, device.nets[strapped])

    # gate bar and contact
    first = 0.34
    last = 0.34 + (device.ng - 1) * pitch + device.l
    if device.pad != "mid":
        gate_u = span + 0.35
        local_rect("GatPoly", first, finger + 0.12, span + 0.55, finger + 0.48)
    else:
        gate_u = first + device.l / 2
        local_rect("GatPoly", first, finger, last, finger + 0.48)
    gate_v = finger + 0.30
    gx, gy = to_global(gate_u, gate_v)
    local_rect("Cont", gate_u - 0.08, gate_v - 0.08, gate_u + 0.08, gate_v + 0.08)
    local_rect("Metal1", gate_u - 0.2, gate_v - 0.2, gate_u + 0.2, gate_v + 0.2, device.nets["gate"])

    up = -1 if device.orient in ("MX", "R180") else 1
    top_u = {"mid": span - 0.25, "end": 0.25}.get(device.pad, span / 2)
    taps.append((device.nets["gate"], gx, gy, up, device.name))
    if strapped == "top":
        taps.append((device.nets["top"],) + to_global(-0.40, -0.30 - BAR / 2)
                    + (-up, device.name))
    else:
        taps.append((device.nets["top"],) + to_global(top_u, finger + 0.72 + BAR / 2)
                    + (up, device.name))
    if strapped == "bottom":
        taps.append((device.nets["bottom"],) + to_global(-0.40, finger + 0.72 + BAR / 2)
                    + (up, device.name))
    else:
        taps.append((device.nets["bottom"],) + to_global(span / 2, -0.30 - BAR / 2)
                    + (-up, device.name))


for device in devices:
    place(device)

# ----------------------------------------------------------------------------
# Rails: substrate and well ties
# ----------------------------------------------------------------------------

for band in bands:
    if band["kind"] != "rail":
        continue
    well = band["name"].startswith("n")
    for net, x1, x2, row in band["segments"]:
        length = snap(x2 - x1)
        cell = pcell("ntap1" if well else "ptap1",
                     w=fmt(band["height"]), l=fmt(length))
        top.insert(pya.DCellInstArray(cell.cell_index(),
                                      pya.DTrans(pya.DTrans.R90, x1 + length, band["y"])))
        centre = rail_centre(band)
        rect("Metal1", x1 + 0.2, centre - 0.18, x2 - 0.2, centre + 0.18, net)
        if row:
            members = [d for d in devices if d.row == row and d.kind == "p"
                       and x1 <= d.x and d.x + d.span <= x2]
            row_band = bands[band_of[row]]
            xs = [x1, x2] + [d.x - 0.6 for d in members] + [d.x + d.span + 0.6 for d in members]
            ys = [band["y"], band["y"] + band["height"],
                  row_band["y"] - 1.1, row_band["top"]]
            rect("NWell", min(xs) - WELL_MARGIN, min(ys) - WELL_MARGIN,
                 max(xs) + WELL_MARGIN, max(ys) + WELL_MARGIN)

# ----------------------------------------------------------------------------
# Taps to tracks and rails
# ----------------------------------------------------------------------------
# A terminal joins the first band in its direction that carries its net: a
# rail through a Metal1 strap, a channel through a Metal2 riser. A Metal1
# strap never crosses a rail of another net; a riser may. Two risers of one
# net that meet a track side by side share one via.

track_points = {}   # (channel, net) -> xs
risers = {}         # (channel, net, x) -> Metal2 extent in y


def connect(net, x, y, direction, owner):
    index = band_of[[d for d in devices if d.name == owner][0].row]
    crossed_rail = False
    while True:
        index += direction
        if index < 0 or index >= len(bands):
            raise RuntimeError(f"{owner}: no track or rail for {net}")
        band = bands[index]
        if band["kind"] == "row":
            raise RuntimeError(f"{owner}: {net} would cross row {band['name']}")
        if band["kind"] == "rail":
            if rail_net(band, x) == net and not crossed_rail:
                end = rail_centre(band)
                rect("Metal1", x - WIRE / 2, y, x + WIRE / 2, end, net)
                return
            crossed_rail = True
            continue
        if band["kind"] == "channel":
            ty = track_y(band, net)
            if ty is None:
                continue
            via("Via1", x, y)
            low, high = min(y, ty) - END, max(y, ty) + END
            rect("Metal2", x - WIRE / 2, low, x + WIRE / 2, high, net)
            points = track_points.setdefault((band["name"], net), [])
            near = [other for other in points if abs(other - x) < VIA + 0.22]
            if near:
                other_low, other_high = risers[(band["name"], net, near[0])]
                rect("Metal2", min(x, near[0]) - WIRE / 2, max(low, other_low),
                     max(x, near[0]) + WIRE / 2, min(high, other_high), net)
            else:
                via("Via2", x, ty)
                points.append(x)
                risers[(band["name"], net, x)] = (low, high)
            return


for net, x, y, direction, owner in taps:
    connect(net, x, y, direction, owner)

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

spine_ends = {}
for net, xs in SPINES.items():
    for x in xs:
        only = None
        if isinstance(x, tuple):
            x, only = x[0], x[1:]
        if isinstance(x, str):
            x = next(tx for tap_net, tx, _, _, owner in taps if owner == x and tap_net == net)
        points = []
        for band in bands:
            if only and band["name"] not in only:
                continue
            if band["kind"] == "channel" and track_y(band, net) is not None \
                    and (band["name"], net) in track_points:
                track_points[(band["name"], net)].append(x)
                ty = track_y(band, net)
                via("Via3", x, ty)
                points.append(ty)
            if band["kind"] == "rail" and rail_net(band, x) == net:
                centre = rail_centre(band)
                for layer in ("Via1", "Via2", "Via3"):
                    via(layer, x, centre)
                for layer in ("Metal2", "Metal3"):
                    rect(layer, x - STACK / 2, centre - STACK / 2,
                         x + STACK / 2, centre + STACK / 2, net)
                points.append(centre)
        if len(points) < 2:
            raise RuntimeError(f"spine {net} at {x} joins {len(points)} point(s)")
        rect("Metal4", x - WIRE / 2, min(points) - END,
             x + WIRE / 2, max(points) + END, net)
        spine_ends.setdefault(net, (x, max(points)))

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

track_boxes = {}
for band in bands:
    if band["kind"] != "channel":
        continue
    for index, names in enumerate(band["tracks"]):
        y = band["y"] + 0.15 + PITCH * index
        spans = []
        for net in filter(None, names.split("|")):
            xs = track_points.get((band["name"], net))
            if not xs:
                stub = STUBS.get(net)
                if stub and stub[0] == band["name"]:
                    xs = [stub[1], stub[2]]
                else:
                    raise RuntimeError(f"track {net} in {band['name']} is unused")
            x1, x2 = min(xs) - END - BALANCE.get((band["name"], net), 0), max(xs) + END
            if x2 - x1 < 0.75:
                x2 = x1 + 0.75
            spans.append((x1, x2, net))
            track_boxes[(band["name"], net)] = rect("Metal3", x1, y - WIRE / 2, x2, y + WIRE / 2, net)
        spans.sort()
        for (a1, a2, a), (b1, b2, b) in zip(spans, spans[1:]):
            if b1 - a2 < 2 * SPACE:
                raise RuntimeError(f"{a} and {b} overlap on one track of {band['name']}")

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

for port, where in LABELS.items():
    if where == "spine":
        x, y = spine_ends[port]
        layer = "Metal4"
    else:
        channel = STUBS[port][0] if where == "stub" else where
        box = track_boxes[(channel, port)]
        x, y = box.left + 0.2, box.center().y
        layer = "Metal3"
    number = PIN[layer]
    top.shapes(layout.layer(number, 2)).insert(
        pya.DBox(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(port, snap(x), snap(y)))

# ----------------------------------------------------------------------------
# Net checks on the drawn metal
# ----------------------------------------------------------------------------
# Shapes of two nets closer than the metal space would merge into a short
# that LVS reports far from its cause, so stop here with both names.

for layer, shapes in drawn.items():
    for i, (box, net) in enumerate(shapes):
        if net is None:
            continue
        grown = box.enlarged(SPACE - 0.001, SPACE - 0.001)
        for other, other_net in shapes[i + 1:]:
            if other_net is not None and other_net != net and grown.overlaps(other):
                raise RuntimeError(f"{layer}: {net} {box} touches {other_net} {other}")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
