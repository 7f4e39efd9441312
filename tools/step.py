#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step.py : 40 MS/s code-step sequence in test mode, its vectors and deck
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402
from column_deck import ROWS  # noqa: E402

SEQUENCE = [0, 6, 7, 6, 7, 5, 7, 0, 7, 7, 3, 0, 6, 7]
LEAD_CYCLES = 2
HOLD_CYCLES = 4
PROBES = ["v(xcol.xslice7.nd)", "v(xcol.xslice7.cgd)", "v(xcol.col)"]
STATIC = [("test", 1), ("rep", 0), ("paden", 0), ("trim3", 1), ("trim2", 0),
          ("trim1", 0), ("trim0", 0), ("half", 0)]


def cycle(code, scored):
    inputs = [1 if row < code else 0 for row in range(ROWS)]
    return {"row": 0, "wd": 0, "inputs": inputs, "code": code, "scored": scored}


def generate():
    """Lead-in at code 0, each code of the sequence held until its nodes have
    settled, then the sequence itself, scored."""
    cycles = [cycle(0, False) for _ in range(LEAD_CYCLES)]
    for code in sorted(set(SEQUENCE)):
        cycles += [cycle(code, False) for _ in range(HOLD_CYCLES)]
    cycles += [cycle(code, True) for code in SEQUENCE]
    return cycles


def deck(cycles):
    return pattern.deck(
        cycles, title="step.sp : 40 MS/s code steps in test mode on the whole column",
        fclk=40e6, static=STATIC, source="from its code sequence", probes=PROBES,
        output="step.out", script="tools/step.py",
        note="\n* Each code is first held for four cycles, which gives slice 7's nd and cgd"
             "\n* their settled values, then the sequence runs with a new code every cycle.")


def main(argv):
    cycles = generate()
    root = Path(argv[1]) if len(argv) > 1 else Path(".")
    pattern.write_vectors(cycles, root / "bench/step.vec", script="tools/step.py")
    (root / "bench/step.sp").write_text(deck(cycles))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
