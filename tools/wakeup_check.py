#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wakeup_check.py : time from the supply ramp to the last run of right codes
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
import pattern_check  # noqa: E402
from pattern_check import CheckError  # noqa: E402
from step_check import rising_edge  # noqa: E402

# VDD counts as up once it reaches this share of its final level.
VDD_UP_SHARE = 0.9


def vdd_up(waves):
    """Time at which VDD first reaches VDD_UP_SHARE of its level at the end of the run."""
    supply = waves["v(vdd)"][-1]
    if supply <= 0:
        raise CheckError(f"VDD ends at {supply:g} V")
    above = np.nonzero(waves["v(vdd)"] >= VDD_UP_SHARE * supply)[0]
    return waves["time"][above[0]], supply


def wakeup(waves, cycles):
    """The conversion that opens the unbroken run of right codes to the end of the pattern."""
    if "v(thighref)" not in waves:
        raise CheckError("missing column v(thighref)")
    up, supply = vdd_up(waves)
    results = pattern_check.judge(waves, cycles, supply)
    if not results:
        raise CheckError("no scored cycle")
    if results[-1][1]:
        raise CheckError(f"the last conversion (cycle {results[-1][0]}) is wrong, "
                         "so no run of right codes reaches the end")

    first = len(results)
    while first > 0 and not results[first - 1][1]:
        first -= 1
    misses = [miss for _, miss in results if miss]
    index = results[first][0]
    return {"wakeup_us": (rising_edge(waves, index) - up) * 1e6,
            "first_cycle": index,
            "codes_right_after": len(results) - first,
            "codes_wrong": len(misses),
            "every_code_right": first == 0,
            "misses": misses}


def main(argv):
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves_path = Path(argv[1]) if len(argv) > 1 else run_dir / "pattern.out"
    if len(argv) < 3:
        print("wakeup_check: no vector file given", file=sys.stderr)
        return 1
    try:
        cycles = pattern.read_vectors(argv[2])
        result = wakeup(pattern_check.read_waves(waves_path), cycles)
    except (CheckError, ValueError, OSError) as error:
        print(f"wakeup_check: {error}", file=sys.stderr)
        return 1
    for miss in result["misses"]:
        print(f"miss {miss}")
    if result["every_code_right"]:
        print("note: every scored code was right, so the wake-up time is at most the figure")
    print(f"wakeup_us = {result['wakeup_us']:.4f}")
    print(f"first_cycle = {result['first_cycle']}")
    print(f"codes_right_after = {result['codes_right_after']}")
    print(f"codes_wrong = {result['codes_wrong']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
