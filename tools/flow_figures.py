#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_figures.py : figures of the trim controller's ORFS run
# ----------------------------------------------------------------------------
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "tarcol_trim" / "base"

CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"

RULE = re.compile(r"^=+$")
DASHES = re.compile(r"^-+$")
CORNER_TITLE = re.compile(
    r"^finish report_checks -path_delay (max|min) -scenes (\S+) -format slack_only$")
GROUP_HEADER = re.compile(r"^Group\s+Slack$")
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")
READ_SDC = re.compile(r"^read_sdc\s+(\S+)\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d*)?([eE][-+]?\d+)?$")

DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-cell_check", "-net_delay",
                "-data", "-clock", "-rise", "-fall"}


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Finish report
# ----------------------------------------------------------------------------

def report_sections(text, path):
    sections = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if not RULE.match(lines[index].strip()):
            index += 1
            continue
        if index + 2 >= len(lines) or not DASHES.match(lines[index + 2].strip()):
            raise FlowError(f"{path}:{index + 1}: section rule without a title")
        title = lines[index + 1].strip()
        body = []
        index += 3
        while index < len(lines) and not RULE.match(lines[index].strip()):
            body.append((index + 1, lines[index].strip()))
            index += 1
        sections.append((title, body))
    return sections


def group_slacks(body, path, title):
    slacks = []
    for number, line in body:
        if not line or GROUP_HEADER.match(line) or DASHES.match(line):
            continue
        row = GROUP_ROW.match(line)
        if not row:
            raise FlowError(f"{path}:{number}: unparsed line in '{title}'")
        slacks.append(float(row.group(2)))
    if not slacks:
        raise FlowError(f"{path}: '{title}' has no path group")
    return slacks


def corner_slacks(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    worst = {}
    for title, body in report_sections(path.read_text(), path):
        match = CORNER_TITLE.match(title)
        if not match:
            continue
        key = ("setup" if match.group(1) == "max" else "hold", match.group(2))
        if key in worst:
            raise FlowError(f"{path}: '{title}' appears twice")
        worst[key] = min(group_slacks(body, path, title))

    slacks = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in CORNERS if (check, corner) not in worst]
        if missing:
            raise FlowError(f"{path}: no {check} slack section for {', '.join(missing)}")
        slacks[check] = min(worst[(check, corner)] for corner in CORNERS)
    return slacks


# ----------------------------------------------------------------------------
# Constraints the final stage read
# ----------------------------------------------------------------------------

def final_sdc(log_path):
    log_path = Path(log_path)
    if not log_path.is_file():
        raise FlowError(f"{log_path}: no such file")
    read = [READ_SDC.match(line.strip()) for line in log_path.read_text().splitlines()]
    read = [match.group(1) for match in read if match]
    if len(read) != 1:
        raise FlowError(f"{log_path}: {len(read)} read_sdc lines, not 1")
    # The log names an absolute path; a relative one counts from the log's folder.
    sdc_path = log_path.parent / read[0]
    if not sdc_path.is_file():
        raise FlowError(f"{sdc_path}: no such file (read by {log_path})")
    return sdc_path


def sdc_commands(path):
    commands = []
    pending = ""
    first = 0
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not pending:
            first = number
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
            continue
        command = (pending + line).strip()
        pending = ""
        if command and not command.startswith("#"):
            commands.append((first, command))
    if pending:
        raise FlowError(f"{path}:{first}: continued line runs past the end")
    return commands


def clock_period(commands, path):
    periods = []
    for number, command in commands:
        if command.split()[0] != "create_clock":
            continue
        match = re.search(r"-period\s+(\S+)", command)
        if not match or not NUMBER.match(match.group(1)):
            raise FlowError(f"{path}:{number}: create_clock without a numeric period")
        periods.append(float(match.group(1)))
    if len(periods) != 1:
        raise FlowError(f"{path}: {len(periods)} clocks, not 1")
    return periods[0]


def check_units(commands, path):
    for number, command in commands:
        words = command.split()
        if words[0] not in ("set_units", "set_cmd_units"):
            continue
        if "-time" in words:
            unit = words[words.index("-time") + 1] if words.index("-time") + 1 < len(words) else ""
            if unit not in ("ns", "1ns", "1.0ns"):
                raise FlowError(f"{path}:{number}: time unit {unit or 'missing'}, not ns")


def derate_percent(commands, path):
    keys = [(when, kind, route, edge)
            for when in ("early", "late")
            for kind in ("cell_delay", "net_delay")
            for route in ("clock", "data")
            for edge in ("rise", "fall")]
    factors = dict.fromkeys(keys, 1.0)
    object_margins = []
    seen = 0

    for number, command in commands:
        words = command.split()
        if words[0] == "unset_timing_derate":
            factors = dict.fromkeys(keys, 1.0)
            continue
        if words[0] != "set_timing_derate":
            continue
        seen += 1

        # An object list ([get_cells ...] or {...}) makes the derate local.
        rest = command[len("set_timing_derate"):]
        local = bool(re.search(r"[\[{]", rest))
        rest = re.split(r"[\[{]", rest, maxsplit=1)[0]
        tokens = rest.split()
        values = [token for token in tokens if NUMBER.match(token)]
        unknown = [token for token in tokens if token not in DERATE_FLAGS and token not in values]
        if unknown or len(values) != 1:
            raise FlowError(f"{path}:{number}: unparsed set_timing_derate")
        factor = float(values[0])

        whens = [w for w in ("early", "late") if f"-{w}" in tokens] or ["early", "late"]
        kinds = [k for k in ("cell_delay", "net_delay", "cell_check") if f"-{k}" in tokens] \
            or ["cell_delay", "net_delay"]
        routes = [r for r in ("clock", "data") if f"-{r}" in tokens] or ["clock", "data"]
        edges = [e for e in ("rise", "fall") if f"-{e}" in tokens] or ["rise", "fall"]

        for when in whens:
            margin = 1.0 - factor if when == "early" else factor - 1.0
            for kind in kinds:
                if kind == "cell_check":
                    continue
                for route in routes:
                    for edge in edges:
                        if local:
                            object_margins.append(margin)
                        else:
                            factors[(when, kind, route, edge)] = factor

    if not seen:
        raise FlowError(f"{path}: no set_timing_derate")
    margins = [1.0 - factors[key] if key[0] == "early" else factors[key] - 1.0 for key in keys]
    return 100.0 * min(margins + object_margins)


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def route_violations(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"{path}: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: {ROUTE_METRIC} is {count!r}, not a count")
    return count


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def figures(report, log, route):
    sdc = final_sdc(log)
    commands = sdc_commands(sdc)
    check_units(commands, sdc)
    slacks = corner_slacks(report)
    return {
        "period_ns": clock_period(commands, sdc),
        "derate_percent": round(derate_percent(commands, sdc), 6),
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "route_violations": route_violations(route),
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Figures of the trim controller's flow run")
    parser.add_argument("--report", default=RUN / "reports" / STAGE / "6_finish.rpt",
                        help="finish report with the slack of each corner")
    parser.add_argument("--log", default=RUN / "logs" / STAGE / "6_report.log",
                        help="log of the final report stage, which names its SDC")
    parser.add_argument("--route", default=RUN / "logs" / STAGE / "5_2_route.json",
                        help="metrics of the detailed-route stage")
    arguments = parser.parse_args(argv[1:])
    try:
        values = figures(arguments.report, arguments.log, arguments.route)
    except (FlowError, OSError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
