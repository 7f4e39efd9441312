#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_parallel.py : the extracted slice with its fingers merged
# ----------------------------------------------------------------------------
# Magic extracts every drawn finger of the slice as its own transistor, 198 in
# all, where the schematic has 56 after its ng and m. The column benches
# simulate the slice seven times, and their cost grows with the number of
# devices, so this script writes the same extraction with:
#
#   - each set of parallel fingers (same model, l, finger w, gate, bulk and
#     the same two channel nets, in either order) as one device with
#     w = sum w, ng = sum ng, and the sums of as, ad, ps and pd, the source
#     and drain areas of a finger drawn the other way round swapped;
#   - a dummy whose four terminals are on one net left out (it carries no
#     current and its junctions have no voltage);
#   - every capacitor and any other line as Magic wrote it.
#
# The kit scales a device's mismatch by 1/sqrt(m*l*w), so one device of the
# summed width draws the same threshold spread as the sum of its fingers.
#
# Usage: merge_parallel.py MAGIC.spice OUT.spice CELL
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_text import NetlistError, cell_span, number, statements  # noqa: E402,F401

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")


def mos(line):
    """Fields of a kit transistor line, or None for any other line."""
    fields = line.split()
    if not fields[0][0] in "xX" or len(fields) < 6 or fields[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unparsed parameter {field!r} in {fields[0]}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in SUMMED + ("l",):
        if key not in params:
            raise NetlistError(f"{fields[0]} has no {key}")
        number(params[key])
    if "m" in params and number(params["m"]) != 1:
        raise NetlistError(f"{fields[0]} has m={params['m']}; Magic writes fingers, not m")
    return {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3],
            "b": fields[4], "model": fields[5], "params": params}


def value(x):
    return f"{x:.6g}"


def merged_line(group):
    first = group[0]
    sums = dict.fromkeys(SUMMED, 0.0)
    ng = 0
    for dev in group:
        p = dev["params"]
        swapped = dev["d"] != first["d"]
        sums["w"] += number(p["w"])
        sums["as"] += number(p["ad" if swapped else "as"])
        sums["ad"] += number(p["as" if swapped else "ad"])
        sums["ps"] += number(p["pd" if swapped else "ps"])
        sums["pd"] += number(p["ps" if swapped else "pd"])
        ng += int(number(p.get("ng", "1")))
    params = dict(first["params"])
    params.update({k: value(v) for k, v in sums.items()})
    params["ng"] = str(ng)
    names = "+".join(dev["name"] for dev in group)
    text = " ".join(f"{k}={v}" for k, v in params.items())
    return (f"* {names}\n{first['name']} {first['d']} {first['g']} {first['s']} "
            f"{first['b']} {first['model']} {text}")


def merge(text, cell):
    lines = statements(text)
    start, end = cell_span(lines, cell)

    groups = {}
    order = []
    others = []
    dummies = 0
    for line in lines[start + 1:end]:
        dev = mos(line)
        if dev is None:
            others.append(line)
            continue
        if dev["d"] == dev["g"] == dev["s"] == dev["b"]:
            dummies += 1
            continue
        p = dev["params"]
        key = (dev["model"].lower(), frozenset((dev["d"], dev["s"])), dev["g"], dev["b"],
               number(p["l"]), number(p["w"]) / number(p.get("ng", "1")))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(dev)

    fingers = sum(len(g) for g in groups.values())
    out = [f"* {cell}: Magic's extraction with parallel fingers merged,",
           "* written by tools/merge_parallel.py; do not edit",
           f"* {fingers + dummies} transistors read: {dummies} dummies on one net left out, "
           f"{fingers} fingers merged into {len(order)} devices, "
           f"{len(others)} other lines kept",
           lines[start]]
    out += [merged_line(groups[key]) for key in order]
    out += others
    out.append(lines[end])
    return "\n".join(out) + "\n", {"read": fingers + dummies, "dummies": dummies,
                                   "devices": len(order), "others": len(others)}


def main(argv):
    if len(argv) != 4:
        print("usage: merge_parallel.py MAGIC.spice OUT.spice CELL", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        netlist, counts = merge(text, argv[3])
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    if counts["devices"] == 0:
        print("merge_parallel: no transistors in the extraction", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(netlist)
    print(f"merge_parallel: {counts['read']} transistors read, {counts['dummies']} dummies "
          f"left out, {counts['devices']} devices written, {counts['others']} other lines kept")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
