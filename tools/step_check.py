#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step_check.py : scores the step run and slice 7's node recovery
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
import pattern_check  # noqa: E402
from pattern_check import CheckError  # noqa: E402

NODES = {"nd": "v(xcol.xslice7.nd)", "cgd": "v(xcol.xslice7.cgd)"}


def rising_edge(waves, index):
    """CLK rises thigh before the end of cycle index."""
    period = 1.0 / (waves["v(fref)"][0] * 1e6)
    start = waves["v(tref)"][0] * 1e-9
    high = waves["v(thighref)"][0] * 1e-9
    if not 0 < high < period:
        raise CheckError(f"high time {high * 1e9:g} ns outside the period")
    return start + (index + 1) * period - high


def settled_levels(waves, cycles):
    """Each node at the rising edge that ends the last unscored hold of each code."""
    first = next((i for i, c in enumerate(cycles) if c["scored"]), None)
    if first is None:
        raise CheckError("no scored cycle")
    levels = {}
    for index in range(first):
        code = cycles[index]["code"]
        when = rising_edge(waves, index)
        levels[code] = {name: np.interp(when, waves["time"], waves[column])
                        for name, column in NODES.items()}
    missing = sorted({c["code"] for c in cycles[first:]} - set(levels))
    if missing:
        raise CheckError(f"codes {missing} are never held before the sequence")
    return levels


def deviations(waves, cycles):
    """Each node's distance from its settled level at every scored rising edge, in volts."""
    levels = settled_levels(waves, cycles)
    rows = []
    for index, c in enumerate(cycles):
        if not c["scored"]:
            continue
        when = rising_edge(waves, index)
        if when > waves["time"][-1]:
            raise CheckError(f"the run ends before cycle {index}'s rising edge")
        row = {"cycle": index, "code": c["code"]}
        for name, column in NODES.items():
            row[name] = np.interp(when, waves["time"], waves[column]) - levels[c["code"]][name]
        rows.append(row)
    return rows


def main(argv):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves_path = Path(argv[1]) if len(argv) > 1 else run_dir / "step.out"
    vectors_path = Path(argv[2]) if len(argv) > 2 else Path("bench/step.vec")
    try:
        cycles = pattern.read_vectors(vectors_path)
        waves = pattern_check.read_waves(waves_path)
        missing = [c for c in ["v(thighref)"] + list(NODES.values()) if c not in waves]
        if missing:
            raise CheckError(f"{waves_path}: missing columns {' '.join(missing)}")
        right, _, misses = pattern_check.score(waves, cycles)
        rows = deviations(waves, cycles)
    except (CheckError, ValueError, OSError) as error:
        print(f"step_check: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"miss {miss}")
    for row in rows:
        print(f"cycle {row['cycle']}: code {row['code']}, nd {row['nd'] * 1e3:+.1f} mV,"
              f" cgd {row['cgd'] * 1e3:+.1f} mV from settled")
    print(f"codes_right = {right}")
    for name in NODES:
        worst = max((row[name] for row in rows), key=abs)
        print(f"{name}_error_mv = {worst * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
