# ----------------------------------------------------------------------------
# signoff_run.py : readers of a signoff run's folder
# ----------------------------------------------------------------------------
import csv
import datetime
import json
import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
EXTRACTED = re.compile(r"^\* (\S+), extracted by the project$")
CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$")
ITEM_STATUS = {"pass": "met", "fail": "missed"}
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (not measured|measured|met|missed)"
                          r"(?: on the schematic)?: (.*)$")

# Kinds of netlist in values.csv
NETLISTS = {"schematic": "schematic", "configured": "configured netlists", "layout": "extracted"}


class RunError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {text} is not a finite number")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    return path.read_text()


def corner_label(corner):
    match = CORNER.match(corner)
    if not match:
        raise RunError(f"corner {corner} is not named process_tempC_supply")
    process, minus, temp, volts, fraction = match.groups()
    return f"{process}, {float(f'{volts}.{fraction}'):g} V, {'-' if minus else ''}{temp} C"


# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------

def command_figures(path):
    """Figures of a command bench's log, which holds nothing but notes and figures."""
    figures = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("note "):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise RunError(f"{path}:{index}: unparsed line '{line.strip()}'")
        name, text = match.groups()
        if name in figures:
            raise RunError(f"{path}:{index}: {name} is printed twice")
        figures[name] = number(text, f"{path}:{index}")
    return figures


def deck_figure(path, name):
    """One figure of a deck's log, among ngspice's own output."""
    lines = [(index, line.strip())
             for index, line in enumerate(read_text(path).splitlines(), 1)
             if line.strip().split("=")[0].strip() == name]
    if not lines:
        raise RunError(f"{path}: no {name} line")
    if len(lines) > 1:
        raise RunError(f"{path}: {name} is printed {len(lines)} times")
    index, line = lines[0]
    match = FIGURE.match(line)
    if not match:
        raise RunError(f"{path}:{index}: unparsed line '{line}'")
    return number(match.group(2), f"{path}:{index}")


def extracted_cells(path):
    return [match.group(1) for match in map(EXTRACTED.match, read_text(path).splitlines())
            if match]


def netlist_words(kinds, extracted):
    unknown = [kind for kind in kinds if kind not in NETLISTS]
    if unknown or not kinds:
        raise RunError(f"netlist {', '.join(unknown) or 'missing'} is not one of "
                       f"{', '.join(NETLISTS)}")
    words = " and ".join(NETLISTS[kind] for kind in kinds)
    if extracted and kinds != ["layout"]:
        words += f" with {', '.join(extracted)} extracted"
    return words


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def config_tables(path):
    path = Path(path)
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: not TOML ({error})") from None
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows, corners = [], []
    for include in includes:
        included_rows, included_corners = config_tables(ROOT / include)
        rows += included_rows
        corners += included_corners
    rows += config.get("spec", [])
    corners += config.get("corner", [])
    for row in rows:
        if "name" not in row or "." not in row.get("figure", ""):
            raise RunError(f"{path}: a [[spec]] row without a name or a BENCH.NAME figure")
    for corner in corners:
        if "name" not in corner:
            raise RunError(f"{path}: a [[corner]] without a name")
    return rows, corners


def read_config(path):
    rows, corners = config_tables(path)
    if not corners:
        raise RunError(f"{path}: no [[corner]]")
    return {"rows": rows, "corners": [corner["name"] for corner in corners]}


# ----------------------------------------------------------------------------
# Run tables
# ----------------------------------------------------------------------------

def read_values(path):
    lines = read_text(path).splitlines()
    rows = list(csv.reader(lines))
    if not rows or rows[0] != VALUES_HEADER:
        raise RunError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    values = []
    for index, fields in enumerate(rows[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise RunError(f"{path}:{index}: unparsed line '{lines[index - 1]}'")
        row, where, text, unit, netlist = fields
        values.append({"row": row, "where": where, "value": number(text, f"{path}:{index}"),
                       "unit": unit, "netlist": netlist, "line": index})
    return values


def read_report(path):
    """Verdict on each spec row: met, missed, not measured, or measured (no limit)."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: not JSON ({error})") from None
    rows = {}
    try:
        for key in ("version", "verdict"):
            if not isinstance(report[key], str):
                raise KeyError(key)
        spec = report["checks"]["spec"]
        for item in spec["items"]:
            name = item["name"]
            if item["status"] not in ITEM_STATUS or not isinstance(item["text"], str):
                raise RunError(f"{path}: spec item {name} has status {item['status']!r}, "
                               "not pass or fail")
            if name in rows:
                raise RunError(f"{path}: spec row {name} appears twice")
            rows[name] = {"status": ITEM_STATUS[item["status"]], "text": item["text"]}
        for note in spec["notes"]:
            if not note.startswith("stretch row "):
                continue
            match = STRETCH_NOTE.match(note)
            if not match:
                raise RunError(f"{path}: unparsed note '{note}'")
            if match.group(1) in rows:
                raise RunError(f"{path}: spec row {match.group(1)} appears twice")
            rows[match.group(1)] = {"status": match.group(2), "text": match.group(3)}
    except (KeyError, TypeError) as error:
        raise RunError(f"{path}: no {error} where a signoff report holds one") from None
    return {"version": report["version"], "verdict": report["verdict"], "rows": rows}


def run_name(folder, given=None):
    if given:
        return given
    path = Path(folder) / "report.json"
    report = read_report(path)
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return (f"signoff run of {stamp:%Y-%m-%d} (signoff {report['version']}, "
            f"verdict {report['verdict']})")
