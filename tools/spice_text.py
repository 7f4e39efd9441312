# ----------------------------------------------------------------------------
# spice_text.py : values and statements of an extracted SPICE netlist
# ----------------------------------------------------------------------------
import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# a value with an optional scale suffix and a trailing F of farad
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"unparsed value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(text):
    """Lines with their + continuations joined, comment lines left out."""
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


def cell_span(lines, cell):
    """Indices of a subcircuit's .subckt and .ends statements."""
    start = None
    for index, line in enumerate(lines):
        fields = line.lower().split()
        if start is None and fields[:2] == [".subckt", cell]:
            start = index
        elif start is not None and fields[0] == ".ends":
            return start, index
    if start is None:
        raise NetlistError(f"no subcircuit {cell}")
    raise NetlistError(f"subcircuit {cell} has no .ends")


def cell_body(lines, cell):
    start, end = cell_span(lines, cell)
    return lines[start + 1:end]
