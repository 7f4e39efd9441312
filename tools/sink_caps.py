#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sink_caps.py : extracted capacitance of the latch sink nodes
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

CELL = "tarcol_slice"
NETS = ("sinkp", "sinkn")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"unparsed value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_body(lines, cell):
    start = None
    for index, line in enumerate(lines):
        fields = line.lower().split()
        if start is None and fields[:2] == [".subckt", cell]:
            start = index + 1
        elif start is not None and fields[0] == ".ends":
            return lines[start:index]
    if start is None:
        raise NetlistError(f"no subcircuit {cell}")
    raise NetlistError(f"subcircuit {cell} has no .ends")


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
