#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sink_caps.py : extracted capacitance of the latch sink nodes
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_text import NetlistError, cell_body, number, statements  # noqa: E402,F401

CELL = "tarcol_slice"
NETS = ("sinkp", "sinkn")


# ----------------------------------------------------------------------------
# Capacitance on each net
# ----------------------------------------------------------------------------
# Every capacitor counts towards each of its two nets, so a coupling
# capacitor between sinkp and sinkn loads both alike.

def net_caps(body, nets):
    totals = {net: 0.0 for net in nets}
    found = {net: 0 for net in nets}
    for line in body:
        fields = line.split()
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise NetlistError(f"short capacitor line: {line}")
        value = number(fields[3].split("=")[-1])
        if value < 0:
            raise NetlistError(f"negative capacitor: {line}")
        ends = [fields[1].lower(), fields[2].lower()]
        for net in nets:
            if net in ends:
                totals[net] += value
                found[net] += 1
    missing = [net for net in nets if found[net] == 0]
    if missing:
        raise NetlistError(f"no capacitor on {', '.join(missing)}")
    return totals


def measure(text):
    caps = net_caps(cell_body(statements(text), CELL), NETS)
    sinkp, sinkn = (caps[net] * 1e15 for net in NETS)
    return {"sinkp_ff": sinkp, "sinkn_ff": sinkn, "difference_ff": sinkp - sinkn}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("sink_caps: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(Path(path).read_text())
    except (OSError, NetlistError) as error:
        print(f"sink_caps: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
