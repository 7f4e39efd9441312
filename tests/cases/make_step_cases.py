#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_step_cases.py : types out the step checker's test cases
# ----------------------------------------------------------------------------
from pathlib import Path

HERE = Path(__file__).resolve().parent
PERIOD = 25e-9
START = 20e-9
HIGH = 7.5e-9
SUPPLY = 1.2

# code 0 and code 7 held, then three scored steps
CODES = [0, 0, 7, 7, 7, 0, 7]
SCORED = [False, False, False, False, True, True, True]
SETTLED = {0: {"nd": 0.90, "cgd": 0.65}, 7: {"nd": 0.50, "cgd": 0.80}}

# deviation at each rising edge in mV (nd, cgd); the held cycles sit on
# their settled levels
DEVIATIONS = {"right": [(0, 0)] * 4 + [(0, 0), (-10, 4), (30, -12)],
              "worst_first": [(0, 0)] * 4 + [(0, 0), (-45, 4), (30, -12)]}

COLUMNS = ["time", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "v(t5)", "v(t6)", "v(t7)",
           "v(vdd)", "i(vdd)", "v(fref)", "v(tref)", "v(thighref)",
           "v(xcol.xslice7.nd)", "v(xcol.xslice7.cgd)", "v(xcol.col)"]


def vectors(codes=CODES):
    lines = ["# cycle row wd scored code in1..in7, step checker test case"]
    for index, (code, scored) in enumerate(zip(codes, SCORED)):
        inputs = [1 if j < code else 0 for j in range(7)]
        lines.append(f"{index} 0 0 {int(scored)} {code} " + " ".join(map(str, inputs)))
    return "\n".join(lines) + "\n"


def waves(deviations, shown_codes=CODES, high=HIGH, high_printed=None):
    """T shows a cycle's code from 3 ns after its rising edge. nd and cgd are
    flat over 1 ns about each rising edge and 150 mV away early in the cycle,
    so a sample at any other time reads a different level."""
    points = []
    for index, code in enumerate(CODES):
        edge = START + (index + 1) * PERIOD - high
        nd_dev, cgd_dev = (d * 1e-3 for d in deviations[index])
        nd = SETTLED[code]["nd"] + nd_dev
        cgd = SETTLED[code]["cgd"] + cgd_dev
        previous = shown_codes[index - 1] if index else 0
        for time, level_nd, level_cgd, shown in [
                (START + index * PERIOD + 2e-9, nd + 0.15, cgd - 0.15, previous),
                (edge - 0.5e-9, nd, cgd, previous),
                (edge + 0.5e-9, nd, cgd, previous),
                (edge + 3e-9, nd - 0.05, cgd + 0.05, shown_codes[index])]:
            points.append((time, level_nd, level_cgd, shown))
    points.append((START + len(CODES) * PERIOD, 0.5, 0.8, shown_codes[-1]))
    rows = [" ".join(COLUMNS)]
    for time, nd, cgd, shown in points:
        bits = [SUPPLY if j <= shown else 0.0 for j in range(1, 8)]
        values = [time] + bits + [SUPPLY, -1e-3, 1e-6 / PERIOD, START * 1e9,
                                  (high_printed or high) * 1e9, nd, cgd, 0.6]
        rows.append(" ".join(f"{v:.9e}" for v in values))
    return "\n".join(rows) + "\n"


def main():
    (HERE / "step_small.vec").write_text(vectors())
    (HERE / "step_right.out").write_text(waves(DEVIATIONS["right"]))
    (HERE / "step_worst_first.out").write_text(waves(DEVIATIONS["worst_first"]))
    wrong = list(CODES)
    wrong[6] = 6
    (HERE / "step_one_wrong.out").write_text(waves(DEVIATIONS["right"], shown_codes=wrong))
    (HERE / "step_high_too_long.out").write_text(waves(DEVIATIONS["right"], high_printed=30e-9))
    good = waves(DEVIATIONS["right"]).splitlines()
    good[9] = good[9].replace("e", "q", 1)
    (HERE / "step_garbled.out").write_text("\n".join(good) + "\n")
    cut = [" ".join(line.split()[:-3] + line.split()[-1:])
           for line in waves(DEVIATIONS["right"]).splitlines()]
    (HERE / "step_no_nd.out").write_text("\n".join(cut) + "\n")
    never_held = list(CODES)
    never_held[5] = 3
    (HERE / "step_never_held.vec").write_text(vectors(never_held))


if __name__ == "__main__":
    main()
