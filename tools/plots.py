#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py : datasheet plots from a signoff run
# ----------------------------------------------------------------------------
import argparse
import re
import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern_check  # noqa: E402
import step  # noqa: E402
import step_check  # noqa: E402
from pattern_check import CheckError  # noqa: E402
from signoff_run import (RunError, command_figures, corner_label, deck_figure,  # noqa: E402
                         extracted_cells, netlist_words, number, read_config, read_text,
                         read_values, run_name)

ROOT = Path(__file__).resolve().parents[1]

CORNERS = ("tt_27C_1v20", "ss_n40C_1v14", "ff_85C_1v26")
RESOLVE_CORNER = "ss_n40C_1v14"
THRESHOLDS = range(1, 8)
THRESHOLD_FIGURE = re.compile(r"^thresholds\.error[1-7]$")
NOMINAL_FIGURE = "thresholds.error_max"
DECISION_FILES = {"plus": "resolve_plus.dat", "minus": "resolve_minus.dat"}
WAVES = ("time", "v(ckc)", "v(ckl)", "v(y7)", "v(yb7)")
SAMPLE_WHERE = re.compile(r"^(\S+), 3sigma of (\d+) samples$")
STEP_ROW = "step_40msps"
STEP_CORNER = "tt_27C_1v20"
STEP_WAVES = ("v(fref)", "v(thighref)", "v(xcol.col)", "v(xcol.xslice7.nd)",
              "v(xcol.xslice7.cgd)")

# 800 x 500 px
SIZE_IN = (8.0, 5.0)
DPI = 100
MARKERS = {"tt_27C_1v20": "o", "ss_n40C_1v14": "v", "ff_85C_1v26": "^"}
COLOURS = {"tt_27C_1v20": "tab:green", "ss_n40C_1v14": "tab:blue", "ff_85C_1v26": "tab:red"}
OFFSETS = {"tt_27C_1v20": -0.18, "ss_n40C_1v14": 0.0, "ff_85C_1v26": 0.18}


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def bench_folder(run, bench, corner):
    return Path(run) / "spec" / bench / corner


def errors(figures, prefix, path):
    missing = [f"{prefix}{index}" for index in THRESHOLDS if f"{prefix}{index}" not in figures]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return [figures[f"{prefix}{index}"] for index in THRESHOLDS]


def whole(figures, name, path, lowest, highest):
    if name not in figures:
        raise RunError(f"{path}: no {name}")
    value = figures[name]
    if value != int(value) or not lowest <= value <= highest:
        raise RunError(f"{path}: {name} = {value:g} is not a whole number from "
                       f"{lowest} to {highest}")
    return int(value)


def pre_trim(run, corner):
    path = bench_folder(run, "model", corner) / "command.log"
    return errors(command_figures(path), "column_error", path)


def model_thresholds(run, corner):
    path = bench_folder(run, "model", corner) / "command.log"
    return errors(command_figures(path), "model_error", path)


def post_trim(run, corner):
    path = bench_folder(run, "thresholds", corner) / "command.log"
    figures = command_figures(path)
    return {"errors": errors(figures, "error", path),
            "trim_code": whole(figures, "trim_code", path, 0, 15),
            "trim_half": whole(figures, "trim_half", path, 0, 1)}


def sample_counts(values):
    counts = {}
    for record in values:
        if record["row"] != "threshold1":
            continue
        match = SAMPLE_WHERE.match(record["where"])
        if not match:
            raise RunError(f"values.csv:{record['line']}: threshold1 at '{record['where']}' "
                           "is not a 3sigma figure")
        counts[match.group(1)] = int(match.group(2))
    return counts


def samples(run, corner, count):
    folder = Path(run) / "spec" / "thresholds"
    numbers = []
    for path in folder.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match:
            numbers.append(int(match.group(1)))
    if sorted(numbers) != list(range(1, count + 1)):
        raise RunError(f"{folder}: {len(numbers)} sample folders at {corner}, "
                       f"but the run judged samples 1 to {count}")
    logs = [folder / f"{corner}_sample_{index}" / "command.log" for index in range(1, count + 1)]
    return [errors(command_figures(log), "error", log) for log in logs]


# Mean and 3 sigma of each threshold, sigma with n - 1 as in the run's own figures
def spread(sampled):
    if len(sampled) < 2:
        raise RunError(f"{len(sampled)} sample, at least 2 needed for a sigma")
    columns = list(zip(*sampled))
    return [(statistics.mean(column), 3 * statistics.stdev(column)) for column in columns]


def waveforms(path):
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != list(WAVES):
        raise RunError(f"{path}:1: header is not {' '.join(WAVES)}")
    columns = {name: [] for name in WAVES}
    for index, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(WAVES):
            raise RunError(f"{path}:{index}: unparsed line '{line.strip()}'")
        for name, field in zip(WAVES, fields):
            columns[name].append(number(field, f"{path}:{index}"))
    times = columns["time"]
    if len(times) < 2:
        raise RunError(f"{path}: {len(times)} time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RunError(f"{path}: time does not rise from point to point")
    return columns


def crossing(times, wave, level, rising):
    for index in range(1, len(times)):
        before, after = wave[index - 1], wave[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def decision(run):
    folder = bench_folder(run, "resolve", RESOLVE_CORNER)
    runs = {polarity: waveforms(folder / name) for polarity, name in DECISION_FILES.items()}

    # Window from CKC rising to CKL falling, both through half the supply
    window = []
    for polarity, columns in runs.items():
        half = max(columns["v(ckl)"]) / 2
        start = crossing(columns["time"], columns["v(ckc)"], half, rising=True)
        end = crossing(columns["time"], columns["v(ckl)"], half, rising=False)
        if start is None or end is None or end <= start:
            raise RunError(f"{folder / DECISION_FILES[polarity]}: no CKC rising edge "
                           "followed by CKL falling")
        window.append((start, end))
    return {"runs": runs,
            "window": (min(start for start, _ in window), max(end for _, end in window)),
            "time_ns": deck_figure(folder / "run.log", "time_ns"),
            "slack_ns": deck_figure(folder / "run.log", "slack_ns")}


def step_point(run, values):
    """The step row's value at its corner, and the bench folder named after its where."""
    records = [record for record in values
               if record["row"] == STEP_ROW and record["where"].split()[:1] == [STEP_CORNER]]
    if len(records) != 1:
        raise RunError(f"{Path(run) / 'spec' / 'values.csv'}: {len(records)} values of "
                       f"{STEP_ROW} at {STEP_CORNER}, not one")
    record = records[0]
    return "_".join(part.replace("=", "_") for part in record["where"].split()), record


def step_waves(path):
    try:
        waves = pattern_check.read_waves(path)
    except CheckError as error:
        raise RunError(str(error)) from None
    missing = [name for name in STEP_WAVES if name not in waves]
    if missing:
        raise RunError(f"{path}: no column {' '.join(missing)}")
    for name, wave in waves.items():
        if not np.all(np.isfinite(wave)):
            raise RunError(f"{path}: {name} is not a finite number throughout")
    return waves


def step_sequence(run, values):
    name, record = step_point(run, values)
    folder = bench_folder(run, "step", name)
    path = folder / "step.out"
    waves = step_waves(path)
    cycles = step.generate()
    first = next(index for index, cycle in enumerate(cycles) if cycle["scored"])

    # Rising edges from the one that ends the last hold to the last cycle's
    try:
        edges = [step_check.rising_edge(waves, index) for index in range(first - 1, len(cycles))]
    except CheckError as error:
        raise RunError(f"{path}: {error}") from None
    high = waves["v(thighref)"][0] * 1e-9
    begin, end = edges[0] + high, edges[-1] + high

    # The deck stops at the end of its last cycle, so any other end means other vectors.
    times = waves["time"]
    if abs(times[-1] - end) > 1e-12:
        raise RunError(f"{path}: the run ends at {times[-1] * 1e9:.3f} ns, but the "
                       f"{len(cycles)} cycles of the step sequence end at {end * 1e9:.3f} ns")

    inside = (times >= begin) & (times <= end)
    return {"time": times[inside], "col": waves["v(xcol.col)"][inside],
            "nd": waves["v(xcol.xslice7.nd)"][inside],
            "cgd": waves["v(xcol.xslice7.cgd)"][inside],
            "window": (begin, end), "edges": edges[1:], "high": high,
            "rate": waves["v(fref)"][0],
            "codes": [cycle["code"] for cycle in cycles[first:]],
            "codes_right": whole({STEP_ROW: record["value"]}, STEP_ROW,
                                 f"values.csv:{record['line']}", 0, len(cycles) - first),
            "nd_error_mv": deck_figure(folder / "post.log", "nd_error_mv"),
            "cgd_error_mv": deck_figure(folder / "post.log", "cgd_error_mv"),
            "folder": name}


def symmetric(rows, what):
    bars = {(row.get("min"), row.get("max")) for row in rows}
    if len(bars) != 1:
        raise RunError(f"the configuration gives {len(bars)} different limits for {what}")
    low, high = bars.pop()
    if low is None or high is None or low != -high:
        raise RunError(f"the configuration's limit for {what} is not +/- one value")
    return high


def threshold_limits(config):
    spread = [row for row in config["rows"]
              if THRESHOLD_FIGURE.match(row["figure"]) and row.get("statistic") == "3sigma"]
    nominal = [row for row in config["rows"] if row["figure"] == NOMINAL_FIGURE]
    return {"samples": symmetric([row for row in spread if not row.get("stretch")],
                                 "the thresholds' mismatch samples"),
            "stretch": symmetric([row for row in spread if row.get("stretch")],
                                 "the thresholds' stretch rows"),
            "nominal": symmetric(nominal, "the thresholds after trim with no mismatch")}


# ----------------------------------------------------------------------------
# Netlists behind the figures
# ----------------------------------------------------------------------------

def netlist_label(run, values, row, bench, corners):
    kinds = []
    for record in values:
        if record["row"] == row and record["netlist"] not in kinds:
            kinds.append(record["netlist"])
    if not kinds:
        raise RunError(f"{Path(run) / 'spec' / 'values.csv'}: no {row} row")
    extracted = []
    for corner in corners:
        for cell in extracted_cells(bench_folder(run, bench, corner) / "cells.spice"):
            if cell not in extracted:
                extracted.append(cell)
    try:
        return netlist_words(kinds, extracted)
    except RunError as error:
        raise RunError(f"{Path(run) / 'spec' / 'values.csv'}: {row}: {error}") from None


# ----------------------------------------------------------------------------
# Inputs of each plot
# ----------------------------------------------------------------------------

def trim_inputs(run, values, config):
    before = {corner: pre_trim(run, corner) for corner in CORNERS}
    model = {corner: model_thresholds(run, corner) for corner in CORNERS}
    after = {corner: post_trim(run, corner) for corner in CORNERS}
    before_label = netlist_label(run, values, "model_thresholds", "model", CORNERS)
    after_label = netlist_label(run, values, "threshold_nominal", "thresholds", CORNERS)
    if before_label == after_label:
        source = f"transistor column, {before_label}"
    else:
        source = (f"transistor column, before trim {before_label}, "
                  f"after trim {after_label}")
    return {"before": before, "model": model, "after": after, "source": source,
            "limits": threshold_limits(config)}


def sample_inputs(run, values, config):
    counts = sample_counts(values)
    sampled = {}
    for corner in CORNERS:
        if corner not in counts:
            raise RunError(f"{Path(run) / 'spec' / 'values.csv'}: no threshold1 at {corner}")
        sampled[corner] = samples(run, corner, counts[corner])
    return {"samples": sampled,
            "spread": {corner: spread(sampled[corner]) for corner in CORNERS},
            "limits": threshold_limits(config),
            "source": "transistor column, "
                      + netlist_label(run, values, "threshold1", "thresholds",
                                      [f"{corner}_sample_1" for corner in CORNERS])}


def decision_inputs(run, values, config):
    inputs = decision(run)
    inputs["source"] = "transistors, " + netlist_label(run, values, "resolve", "resolve",
                                                       [RESOLVE_CORNER])
    return inputs


def step_inputs(run, values, config):
    inputs = step_sequence(run, values)
    inputs["source"] = "transistor column, " + netlist_label(run, values, STEP_ROW, "step",
                                                             [inputs["folder"]])
    return inputs


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def figure(title, captions):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 9})
    drawing = pyplot.figure(figsize=SIZE_IN, dpi=DPI)
    drawing.suptitle(title, fontsize=11, y=0.985)
    for row, caption in enumerate(captions):
        drawing.text(0.5, 0.93 - 0.032 * row, caption, ha="center", fontsize=8)
    drawing.text(0.995, 0.005, "made by tools/plots.py", ha="right", va="bottom",
                 fontsize=6, color="0.4")
    return pyplot, drawing


def limit_lines(axes, level, style, label):
    axes.axhline(level, color="0.3", linestyle=style, linewidth=0.9,
                 label=f"{label}, +/-{level:g} LSB")
    axes.axhline(-level, color="0.3", linestyle=style, linewidth=0.9)


def save(pyplot, drawing, path):
    drawing.savefig(path, dpi=DPI, metadata={"Software": "tools/plots.py"})
    pyplot.close(drawing)


def draw_thresholds_trim(inputs, run, path):
    pyplot, drawing = figure("Threshold errors before trim (code 8) and after trim, no mismatch",
                             [run, inputs["source"]])
    axes = drawing.add_axes([0.08, 0.1, 0.57, 0.74])
    for corner in CORNERS:
        x = [index + OFFSETS[corner] for index in THRESHOLDS]
        after = inputs["after"][corner]
        code = f"code {after['trim_code']}{', HALF' if after['trim_half'] else ''}"
        axes.plot(x, inputs["before"][corner], linestyle=":", marker=MARKERS[corner],
                  markerfacecolor="none", color=COLOURS[corner],
                  label=f"{corner_label(corner)}, before trim")
        axes.plot(x, inputs["model"][corner], linestyle="none", marker="x", markersize=5,
                  color=COLOURS[corner], label=f"{corner_label(corner)}, model before trim")
        axes.plot(x, after["errors"], linestyle="-", marker=MARKERS[corner],
                  color=COLOURS[corner], label=f"{corner_label(corner)}, after trim ({code})")
    limits = inputs["limits"]
    limit_lines(axes, limits["samples"], "--", "limit with mismatch")
    axes.axhspan(-limits["nominal"], limits["nominal"], color="0.85", zorder=0,
                 label=f"after trim, no mismatch, +/-{limits['nominal']:g} LSB")
    axes.set_xticks(list(THRESHOLDS))
    axes.set_xlabel("threshold (comparator j trips at 1.5 + j units)")
    axes.set_ylabel("error (LSB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7, frameon=False)
    save(pyplot, drawing, path)


def draw_thresholds_samples(inputs, run, path):
    counts = sorted({len(sampled) for sampled in inputs["samples"].values()})
    count = " or ".join(str(number) for number in counts)
    pyplot, drawing = figure(f"Threshold errors after trim, {count} mismatch samples per corner",
                             [run, inputs["source"]])
    axes = drawing.add_axes([0.08, 0.1, 0.57, 0.74])
    for corner in CORNERS:
        for sample in inputs["samples"][corner]:
            axes.plot([index + OFFSETS[corner] for index in THRESHOLDS], sample,
                      linestyle="none", marker=MARKERS[corner], markersize=3, alpha=0.45,
                      color=COLOURS[corner])
        means, widths = zip(*inputs["spread"][corner])
        axes.errorbar([index + OFFSETS[corner] + 0.07 for index in THRESHOLDS], means,
                      yerr=widths, linestyle="none", marker="_", markersize=8, capsize=3,
                      color=COLOURS[corner],
                      label=corner_label(corner))
    limit_lines(axes, inputs["limits"]["samples"], "--", "limit")
    limit_lines(axes, inputs["limits"]["stretch"], ":", "stretch")
    axes.set_xticks(list(THRESHOLDS))
    axes.set_xlabel("threshold (comparator j trips at 1.5 + j units)")
    axes.set_ylabel("error (LSB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7, frameon=False,
                title="dots: samples\nbars: mean +/- 3 sigma", title_fontsize=7)
    save(pyplot, drawing, path)


def draw_resolve_decision(inputs, run, path):
    pyplot, drawing = figure(
        f"Comparator decision at 0.1 LSB overdrive, slice 7, {corner_label(RESOLVE_CORNER)}",
        [run, f"{inputs['source']}; the run printed time_ns = {inputs['time_ns']:.3g} ns, "
              f"slack_ns = {inputs['slack_ns']:.3g} ns"])
    start, end = inputs["window"]
    low, high = (start - 3e-9) * 1e9, (end + 4e-9) * 1e9
    titles = {"plus": "pad current 0.1 LSB above the trip point (Y falls)",
              "minus": "pad current 0.1 LSB below the trip point (YB falls)"}
    for row, polarity in enumerate(("plus", "minus")):
        columns = inputs["runs"][polarity]
        axes = drawing.add_axes([0.08, 0.5 - 0.4 * row, 0.76, 0.32])
        times = [time * 1e9 for time in columns["time"]]
        axes.plot(times, columns["v(ckc)"], color="0.65", linewidth=0.9, label="CKC")
        axes.plot(times, columns["v(ckl)"], color="0.2", linewidth=0.9, linestyle="--",
                  label="CKL")
        axes.plot(times, columns["v(y7)"], color="tab:blue", linewidth=1.3, label="Y")
        axes.plot(times, columns["v(yb7)"], color="tab:orange", linewidth=1.3, label="YB")
        axes.set_xlim(low, high)
        axes.set_title(titles[polarity], fontsize=8, loc="left")
        axes.set_ylabel("V")
        axes.grid(True, linewidth=0.3)
        if row == 0:
            axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7,
                        frameon=False)
            axes.tick_params(labelbottom=False)
        else:
            axes.set_xlabel("time (ns)")
    save(pyplot, drawing, path)


def draw_step_40msps(inputs, run, path):
    high_ns = inputs["high"] * 1e9
    pyplot, drawing = figure(
        f"Code steps at {inputs['rate']:g} MS/s in test mode, CLK high {high_ns:g} ns, "
        f"{corner_label(STEP_CORNER)}",
        [run, f"{inputs['source']}; {inputs['codes_right']} of {len(inputs['codes'])} codes "
              "right",
         f"worst at a rising edge: nd {inputs['nd_error_mv']:+.2f} mV and cgd "
         f"{inputs['cgd_error_mv']:+.2f} mV from their settled levels"])
    begin, end = (time * 1e9 for time in inputs["window"])
    times = inputs["time"] * 1e9
    edges = [edge * 1e9 for edge in inputs["edges"]]
    top = drawing.add_axes([0.08, 0.49, 0.72, 0.3])
    bottom = drawing.add_axes([0.08, 0.1, 0.72, 0.35], sharex=top)

    # CLK high and the rising edges, behind the traces
    for axes in (top, bottom):
        for index, edge in enumerate(edges):
            first = index == 0 and axes is top
            axes.axvspan(edge, edge + high_ns, color="0.9", linewidth=0, zorder=0,
                         label="CLK high" if first else None)
            axes.axvline(edge, color="0.45", linestyle="--", linewidth=0.7, zorder=1,
                         label="CLK rising (decision)" if first else None)

    top.plot(times, inputs["col"], color="tab:blue", linewidth=1.3, label="COL")
    bottom.plot(times, inputs["nd"], color="tab:orange", linewidth=1.3, label="nd")
    bottom.plot(times, inputs["cgd"], color="tab:purple", linewidth=1.3, label="cgd")

    # Code of each cycle over its span, which starts on the falling edge
    starts = [begin] + [edge + high_ns for edge in edges[:-1]]
    above = top.get_xaxis_transform()
    for start, edge, code in zip(starts, edges, inputs["codes"]):
        top.text((start + edge + high_ns) / 2, 1.03, str(code), transform=above,
                 ha="center", va="bottom", fontsize=9)
    top.text(begin, 1.03, "code ", transform=above, ha="right", va="bottom", fontsize=8)

    top.set_xlim(begin, end)
    top.set_ylabel("COL (V)")
    top.tick_params(labelbottom=False)
    bottom.set_ylabel("slice 7 (V)")
    bottom.set_xlabel("time (ns)")
    for axes in (top, bottom):
        axes.grid(True, axis="y", linewidth=0.3)
        axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    save(pyplot, drawing, path)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

PLOTS = {
    "thresholds_trim": (trim_inputs, draw_thresholds_trim,
                        "threshold errors before and after trim"),
    "thresholds_samples": (sample_inputs, draw_thresholds_samples,
                           "post-trim threshold errors of the mismatch samples"),
    "resolve_decision": (decision_inputs, draw_resolve_decision,
                         "comparator decision at 0.1 LSB overdrive"),
    "step_40msps": (step_inputs, draw_step_40msps,
                    "COL and slice 7's nd and cgd through the 40 MS/s code steps"),
}


def read_inputs(run, config, names):
    values = read_values(Path(run) / "spec" / "values.csv")
    return {name: PLOTS[name][0](run, values, config) for name in names}


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run")
    parser.add_argument("run_folder", nargs="?", default=ROOT / "build" / "signoff" / "tarcol",
                        help="folder of a signoff run (default build/signoff/tarcol)")
    parser.add_argument("--run", help="name of the run for the plots' captions "
                        "(default: signoff run of the date of its report.json)")
    parser.add_argument("--config", default=ROOT / "signoff" / "tarcol.toml",
                        help="configuration that the run judged, for the limits")
    parser.add_argument("--out", default=ROOT / "doc", help="folder for the PNGs")
    parser.add_argument("--leave-out", action="append", default=[], choices=sorted(PLOTS),
                        help="do not draw this plot (its PNG is left as it is)")
    arguments = parser.parse_args(argv[1:])

    names = [name for name in PLOTS if name not in arguments.leave_out]
    try:
        title = run_name(arguments.run_folder, arguments.run)
        config = read_config(arguments.config)
        inputs = read_inputs(arguments.run_folder, config, names)
    except (RunError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (_, draw, about) in PLOTS.items():
        path = out / f"{name}.png"
        if name not in names:
            print(f"plots: {path} left out on the command line, not redrawn ({about})")
            continue
        draw(inputs[name], title, path)
        print(f"plots: {path} ({about}, {path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
