#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots_step_case.py : types out the step plot's case run
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import step  # noqa: E402

FOLDER = HERE / "plots_step_run" / "spec" / "step" / "tt_27C_1v20_thigh_7.5e-09"
PERIOD = 25e-9
START = 20e-9
HIGH = 7.5e-9
SUPPLY = 1.2

COLUMNS = ["time", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "v(t5)", "v(t6)", "v(t7)",
           "v(vdd)", "i(vdd)", "v(fref)", "v(tref)", "v(thighref)",
           "v(xcol.xslice7.nd)", "v(xcol.xslice7.cgd)", "v(xcol.col)"]

# deviation from settled at a scored rising edge in mV (nd, cgd), by cycle
DEVIATIONS = {23: (-12, 5), 30: (-20, 8)}


def settled(code):
    return {"nd": 0.90 - 0.05 * code, "cgd": 0.65 + 0.02 * code, "col": 0.70 - 0.03 * code}


def waves(cycles):
    """Levels are flat over 1 ns about each rising edge and away from them early in
    the cycle. T shows a cycle's code from 3 ns after its rising edge."""
    points = []
    for index, cycle in enumerate(cycles):
        edge = START + (index + 1) * PERIOD - HIGH
        nd_mv, cgd_mv = DEVIATIONS.get(index, (0, 0))
        level = settled(cycle["code"])
        nd, cgd, col = level["nd"] + nd_mv * 1e-3, level["cgd"] + cgd_mv * 1e-3, level["col"]
        previous = cycles[index - 1]["code"] if index else 0
        for time, nd_at, cgd_at, col_at, shown in [
                (START + index * PERIOD + 2e-9, nd + 0.15, cgd - 0.15, col + 0.1, previous),
                (edge - 0.5e-9, nd, cgd, col, previous),
                (edge + 0.5e-9, nd, cgd, col, previous),
                (edge + 3e-9, nd - 0.05, cgd + 0.05, col, cycle["code"])]:
            points.append((time, nd_at, cgd_at, col_at, shown))
    last = settled(cycles[-1]["code"])
    points.insert(0, (0.0, 0.9, 0.65, 0.7, 0))
    points.append((START + len(cycles) * PERIOD, last["nd"], last["cgd"], last["col"],
                   cycles[-1]["code"]))

    rows = [" ".join(COLUMNS)]
    for time, nd, cgd, col, shown in points:
        bits = [SUPPLY if j <= shown else 0.0 for j in range(1, 8)]
        values = [time] + bits + [SUPPLY, -1e-3, 1e-6 / PERIOD, START * 1e9, HIGH * 1e9,
                                  nd, cgd, col]
        rows.append(" ".join(f"{value:.6g}" for value in values))
    return "\n".join(rows) + "\n"


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "step.out").write_text(waves(step.generate()))

    # post.log is what the bench's own checker prints for that step.out
    checked = subprocess.run([sys.executable, str(ROOT / "tools" / "step_check.py"),
                              str(FOLDER / "step.out"), str(ROOT / "bench" / "step.vec")],
                             capture_output=True, text=True, check=True)
    (FOLDER / "post.log").write_text(checked.stdout)


if __name__ == "__main__":
    main()
