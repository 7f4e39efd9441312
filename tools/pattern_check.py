#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pattern_check.py : scores the pattern run and its mean power
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402

COLUMNS = [f"v(t{j})" for j in range(1, 8)] + ["v(vdd)", "i(vdd)", "v(fref)", "v(tref)"]
SAMPLE_BEFORE_NS = 1.0


class CheckError(Exception):
    pass


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CheckError(f"{path}: too short")
    names = lines[0].split()
    missing = [name for name in ["time"] + COLUMNS if name not in names]
    if missing:
        raise CheckError(f"{path}: missing columns {' '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise CheckError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise CheckError(f"{path}:{number}: unparsed line") from None
    data = np.array(rows)
    time = data[:, names.index("time")]
    if np.any(np.diff(time) < 0):
        raise CheckError(f"{path}: time runs backwards")
    return {name: data[:, names.index(name)] for name in names}


def level(value, supply):
    if value >= 0.9 * supply:
        return 1
    if value <= 0.1 * supply:
        return 0
    return None


def captured(waves, when, supply):
    """T1 to T7 at time when, 1, 0 or None between the levels."""
    return [level(np.interp(when, waves["time"], waves[f"v(t{j})"]), supply) for j in range(1, 8)]


def thermometer(code):
    return [1 if j <= code else 0 for j in range(1, 8)]


def shown(bits):
    return "".join("x" if b is None else str(b) for b in bits)


def judge(waves, cycles, supply):
    """(index, miss) for each scored cycle, miss None where T reads the cycle's code."""
    period = 1.0 / (waves["v(fref)"][0] * 1e6)
    start = waves["v(tref)"][0] * 1e-9
    results = []
    for index, cycle in enumerate(cycles):
        if not cycle["scored"]:
            continue
        when = start + (index + 1) * period - SAMPLE_BEFORE_NS * 1e-9
        if when > waves["time"][-1]:
            raise CheckError(f"the run ends before cycle {index} is captured")
        bits = captured(waves, when, supply)
        miss = None if bits == thermometer(cycle["code"]) else \
            f"cycle {index}: code {cycle['code']}, T1..T7 read {shown(bits)}"
        results.append((index, miss))
    return results


def score(waves, cycles):
    time = waves["time"]
    period = 1.0 / (waves["v(fref)"][0] * 1e6)
    start = waves["v(tref)"][0] * 1e-9
    results = judge(waves, cycles, waves["v(vdd)"][0])
    if not results:
        raise CheckError("no scored cycle")
    misses = [miss for _, miss in results if miss]
    right = len(results) - len(misses)
    scored = [index for index, _ in results]

    begin = start + scored[0] * period
    end = start + (scored[-1] + 1) * period
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise CheckError("no samples over the scored cycles")
    # The supply's branch current is negative while it delivers power.
    power = -waves["v(vdd)"][inside] * waves["i(vdd)"][inside]
    mean_power = np.trapezoid(power, time[inside]) / (time[inside][-1] - time[inside][0])
    return right, mean_power, misses


def main(argv):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves_path = Path(argv[1]) if len(argv) > 1 else run_dir / "pattern.out"
    vectors_path = Path(argv[2]) if len(argv) > 2 else Path("bench/pattern.vec")
    try:
        cycles = pattern.read_vectors(vectors_path)
        waves = read_waves(waves_path)
        right, mean_power, misses = score(waves, cycles)
    except (CheckError, ValueError, OSError) as error:
        print(f"pattern_check: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"miss {miss}")
    print(f"codes_right = {right}")
    print(f"power_mw = {mean_power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
