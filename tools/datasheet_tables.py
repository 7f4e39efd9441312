#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py : characteristics tables from a signoff run
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from signoff_run import (RunError, corner_label, extracted_cells, netlist_words,  # noqa: E402
                         read_config, read_report, read_values, run_name)

ROOT = Path(__file__).resolve().parents[1]

WHERE = re.compile(r"^(?P<corner>[^\s,]+)(?P<at>(?: [A-Za-z_]\w*=\S+)*)"
                   r"(?:, (?P<statistic>3sigma|sigma|mean|sigma/mean) of (?P<count>\d+) "
                   r"samples)?$")
LIMIT_TEXT = re.compile(r"\(((?:at least|at most) [^()]*)\)")

GROUPS = (
    ("Main function", {"pattern", "step"},
     "The main function is judged on the 64-cycle write-and-MAC pattern and, at 40 MS/s, on "
     "the code step sequence, as given in the following table."),
    ("Thresholds and trim", {"thresholds"},
     "The thresholds, swept through the pad, and the trim search are given in the following "
     "table."),
    ("Comparator and blocks", {"srlatch", "cell", "mirror", "ladder", "slice", "clkgen",
                               "resolve", "clkskew"},
     "The comparator and the other blocks are judged by the rows in the following table."),
    ("Model, logic and flow", {"model", "logic", "flow"},
     "The real-number model, the trim logic and its place-and-route flow are judged by the "
     "rows in the following table."),
)
STRETCH = ("Stretch", "The stretch rows, which are printed but gate nothing, are given in the "
                      "following table.")

# Benches run without a netlist of the column
CONFIGURED = {"logic": "RTL", "flow": "placed and routed"}

# Model bench figures: the model's own, or the model against the transistors
MODEL_FIGURE = re.compile(r"^model_")
MODEL_AGAINST = {"threshold_gap"}

HEADER = ["Parameter", "Limit"]
TRAILER = ["Unit", "Source", "Status"]


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"{low:g}"
        if low == -high:
            return f"+/-{high:g}"
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def check_limits(row, verdict):
    match = LIMIT_TEXT.search(verdict["text"])
    if not match:
        return
    printed = {}
    for part in match.group(1).split(", "):
        words = part.rsplit(" ", 1)
        try:
            printed["min" if words[0] == "at least" else "max"] = float(words[1])
        except (IndexError, ValueError):
            raise RunError(f"report.json: unparsed limit '{match.group(1)}' of {row['name']}") \
                from None
    for key in ("min", "max"):
        configured, run = row.get(key), printed.get(key)
        if (configured is None) != (run is None) or \
                (run is not None and abs(configured - run) > 1e-6 * max(1.0, abs(run))):
            raise RunError(f"{row['name']}: the configuration's limits ({limit_text(row)}) "
                           f"are not the run's ({match.group(1)})")


# ----------------------------------------------------------------------------
# Values of each row
# ----------------------------------------------------------------------------

def margin(row, value):
    bars = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bars, default=0.0)


def corner_values(row, records, corners):
    """Lines of values.csv for one row, gathered by corner."""
    statistic = row.get("statistic") if row.get("samples") else None
    gathered = {}
    for record in records:
        place = f"values.csv:{record['line']}"
        match = WHERE.match(record["where"])
        if not match:
            raise RunError(f"{place}: unparsed place '{record['where']}'")
        if match.group("corner") not in corners:
            raise RunError(f"{place}: corner {match.group('corner')} is not in the configuration")
        if match.group("statistic") != statistic:
            raise RunError(f"{place}: {row['name']} is given as "
                           f"{match.group('statistic') or 'a single value'}, "
                           f"not as {statistic or 'a single value'}")
        if record["unit"] != row.get("unit", ""):
            raise RunError(f"{place}: unit '{record['unit']}', not '{row.get('unit', '')}'")
        gathered.setdefault(match.group("corner"), []).append(record)

    cells = {}
    for corner, lines in gathered.items():
        values = [line["value"] for line in lines]
        count = WHERE.match(lines[0]["where"]).group("count")
        if statistic == "3sigma":
            if len(values) != 2:
                raise RunError(f"values.csv:{lines[-1]['line']}: {len(values)} values of "
                               f"{row['name']} at {corner}, not a low and a high")
            low, high = sorted(values)
            cells[corner] = {"mean": (low + high) / 2, "spread": (high - low) / 2,
                             "low": low, "high": high, "count": int(count)}
        elif statistic:
            if len(values) != 1:
                raise RunError(f"values.csv:{lines[-1]['line']}: {len(values)} values of "
                               f"{row['name']} at {corner}, not 1")
            cells[corner] = {"value": values[0], "statistic": statistic, "count": int(count),
                             "of": 1}
        else:
            # A bench may print a figure more than once, and every value is judged.
            cells[corner] = {"value": min(values, key=lambda value: margin(row, value)),
                             "statistic": None, "count": None, "of": len(values)}
    return cells


def cell_text(cell):
    if cell is None:
        return ""
    if "mean" in cell:
        # Mean and spread to the same decimal place, three figures of the spread
        places = max(0, 2 - math.floor(math.log10(cell["spread"]))) if cell["spread"] else 3
        mean = round(cell["mean"], places) + 0.0
        return f"{mean:.{places}f} +/- {cell['spread']:.{places}f}"
    if cell["statistic"]:
        return f"{cell['value']:.4g} ({cell['statistic']})"
    if cell["of"] > 1:
        return f"{cell['value']:.4g} (worst of {cell['of']})"
    return f"{cell['value']:.4g}"


def bench_extracted(run, bench):
    cells = []
    for path in sorted((Path(run) / "spec" / bench).glob("*/cells.spice")):
        for cell in extracted_cells(path):
            if cell not in cells:
                cells.append(cell)
    return cells


def source_text(run, row, records):
    bench, name = row["figure"].split(".", 1)
    kinds = []
    for record in records:
        if record["netlist"] not in kinds:
            kinds.append(record["netlist"])
    if kinds == ["configured"] and bench in CONFIGURED:
        return CONFIGURED[bench]
    if not list((Path(run) / "spec" / bench).glob("*/cells.spice")):
        raise RunError(f"{Path(run) / 'spec' / bench}: no run folder with a cells.spice, "
                       f"which names the netlists behind {row['name']}")
    try:
        label = netlist_words(kinds, bench_extracted(run, bench))
    except RunError as error:
        raise RunError(f"values.csv: {row['name']}: {error}") from None
    if bench == "model" and MODEL_FIGURE.match(name):
        return "model"
    if bench == "model" and name in MODEL_AGAINST:
        return f"model vs {label}"
    return label


def status_text(row, verdict, cells, expected):
    missing = [corner for corner in expected if corner not in cells]
    status = verdict["status"]
    if status in ("met", "measured") and missing:
        raise RunError(f"{row['name']} is {status} in report.json, but values.csv has no value "
                       f"at {', '.join(missing)}")
    if status == "not measured" and cells:
        raise RunError(f"{row['name']} is not measured in report.json, but values.csv has "
                       "values")
    if status == "missed" and missing:
        return "not measured"
    return status


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def characteristics(run, config):
    folder = Path(run)
    values = read_values(folder / "spec" / "values.csv")
    report = read_report(folder / "report.json")
    corners = config["corners"]
    rows = {row["name"]: row for row in config["rows"]}

    unknown = sorted({record["row"] for record in values} - set(rows))
    if unknown:
        raise RunError(f"values.csv: rows {', '.join(unknown)} are not in the configuration")
    absent = [name for name in rows if name not in report["rows"]]
    extra = [name for name in report["rows"] if name not in rows]
    if absent or extra:
        raise RunError("report.json and the configuration hold different rows: "
                       + "; ".join(filter(None, [
                           absent and f"not in the report: {', '.join(absent)}",
                           extra and f"not in the configuration: {', '.join(extra)}"])))

    groups = {title: [] for title, _, _ in GROUPS}
    groups[STRETCH[0]] = []
    for name, row in rows.items():
        verdict = report["rows"][name]
        bench = row["figure"].split(".")[0]
        check_limits(row, verdict)
        records = [record for record in values if record["row"] == name]
        cells = corner_values(row, records, corners)
        expected = row.get("corners", corners)
        stray = [corner for corner in cells if corner not in expected]
        if stray:
            raise RunError(f"values.csv: {name} has values at {', '.join(stray)}, "
                           "where the row is not judged")
        line = {"name": name,
                "parameter": row.get("about", name),
                "limit": limit_text(row),
                "cells": [cells.get(corner) if corner in expected else None
                          for corner in corners],
                "not_measured": [corner in expected and corner not in cells
                                 for corner in corners],
                "unit": row.get("unit", ""),
                "source": source_text(folder, row, records) if records else "",
                "status": status_text(row, verdict, cells, expected)}
        if row.get("stretch"):
            groups[STRETCH[0]].append(line)
            continue
        title = next((title for title, benches, _ in GROUPS if bench in benches), None)
        if title is None:
            raise RunError(f"{name}: bench {bench} belongs to no table")
        groups[title].append(line)
    return groups


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(cells) for cells in rows] + [rule]


def column_names(corners):
    processes = [corner.split("_")[0] for corner in corners]
    return processes if len(set(processes)) == len(processes) else list(corners)


def sample_sentence(lines):
    cells = [cell for line in lines for cell in line["cells"] if cell and cell.get("count")]
    if not cells:
        return ""
    counts = " or ".join(str(count) for count in sorted({cell["count"] for cell in cells}))
    sentence = f" Rows judged on mismatch samples are taken over {counts} samples"
    if any("mean" in cell for cell in cells):
        sentence += ", given as mean +/- 3 sigma"
    if any("mean" not in cell for cell in cells):
        sentence += ", with the statistic named beside the value"
    return sentence + "."


def document(groups, corners, run):
    names = column_names(corners)
    conditions = ", ".join(f"{name} ({corner_label(corner).split(', ', 1)[1]})"
                           for name, corner in zip(names, corners))
    comment = textwrap.wrap(f"Generated by tools/datasheet_tables.py from the {run}. "
                            "Do not edit; make datasheet_tables writes it again.", 76)
    text = [".. " + comment[0]] + ["   " + line for line in comment[1:]] + [""]
    text += textwrap.wrap(
        f"The electrical characteristics below come from the {run}. The corners are "
        f"{conditions}. A blank corner is one at which the row is not judged. The source is "
        "the netlist that the row's bench simulated, as the run gives it, and the status is "
        "the run's verdict on the row.", 79) + [""]
    introductions = {title: sentence for title, _, sentence in GROUPS}
    introductions[STRETCH[0]] = STRETCH[1]
    for title, lines in groups.items():
        if not lines:
            continue
        rows = []
        for line in lines:
            cells = ["not measured" if absent else cell_text(cell)
                     for cell, absent in zip(line["cells"], line["not_measured"])]
            rows.append([escape(line["parameter"]), line["limit"]] + cells
                        + [line["unit"], escape(line["source"]), line["status"]])
        text += textwrap.wrap(introductions[title] + sample_sentence(lines), 79) + [""]
        text += simple_table(HEADER + names + TRAILER, rows)
        text.append("")
    return "\n".join(text).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# README results
# ----------------------------------------------------------------------------

README_BEGIN = "<!-- results: begin, written by tools/datasheet_tables.py -->"
README_END = "<!-- results: end -->"


def markdown_escape(text):
    return text.replace("|", "\\|")


def markdown_document(groups, corners, run):
    """The same tables in Markdown, for the README's results section."""
    names = column_names(corners)
    text = [f"Every row of the configuration, from the {run}. A blank corner is one at "
            "which the row is not judged.", ""]
    for title, lines in groups.items():
        if not lines:
            continue
        text.append(f"{title}:")
        text.append("")
        header = HEADER + names + TRAILER
        text.append("| " + " | ".join(header) + " |")
        text.append("|" + "---|" * len(header))
        for line in lines:
            cells = ["not measured" if absent else cell_text(cell)
                     for cell, absent in zip(line["cells"], line["not_measured"])]
            row = [line["parameter"], line["limit"]] + cells + [line["unit"], line["source"],
                                                                line["status"]]
            text.append("| " + " | ".join(markdown_escape(cell) for cell in row) + " |")
        text.append("")
    return "\n".join(text).rstrip("\n") + "\n"


def replace_results(readme, block):
    """README text with the block between the results markers replaced."""
    if readme.count(README_BEGIN) != 1 or readme.count(README_END) != 1:
        raise RunError("the README must hold each results marker exactly once")
    begin = readme.index(README_BEGIN)
    end = readme.index(README_END)
    if end < begin:
        raise RunError("the README's results markers are out of order")
    return f"{readme[:begin]}{README_BEGIN}\n{block}{readme[end:]}"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Characteristics tables from a signoff run")
    parser.add_argument("run_folder", nargs="?", default=ROOT / "build" / "signoff" / "tarcol",
                        help="folder of a signoff run (default build/signoff/tarcol)")
    parser.add_argument("--run", help="name of the run for the document "
                        "(default: signoff run of the date of its report.json)")
    parser.add_argument("--config", default=ROOT / "signoff" / "tarcol.toml",
                        help="configuration that the run judged")
    parser.add_argument("--out", default=ROOT / "doc" / "characteristics.rst")
    parser.add_argument("--readme", help="also write the tables into this README's results "
                        "section, between its markers")
    arguments = parser.parse_args(argv[1:])
    try:
        config = read_config(arguments.config)
        run = run_name(arguments.run_folder, arguments.run)
        groups = characteristics(arguments.run_folder, config)
    except (RunError, OSError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    if arguments.readme:
        try:
            readme = Path(arguments.readme)
            readme.write_text(replace_results(readme.read_text(),
                                              markdown_document(groups, config["corners"], run)))
        except (RunError, OSError) as error:
            print(f"datasheet_tables: {error}", file=sys.stderr)
            return 1
    out.write_text(document(groups, config["corners"], run))
    count = sum(len(lines) for lines in groups.values())
    print(f"datasheet_tables: {out}, {count} rows in "
          f"{sum(1 for lines in groups.values() if lines)} tables, from the {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
