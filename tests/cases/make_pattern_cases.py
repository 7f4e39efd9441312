#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_pattern_cases.py : types out the pattern checker's test cases
# ----------------------------------------------------------------------------
from pathlib import Path

HERE = Path(__file__).resolve().parent
PERIOD = 50e-9
START = 20e-9
SUPPLY = 1.2
FREF_MHZ = 20.0
TREF_NS = 20.0

# two write cycles, then four scored codes
CODES = [None, None, 3, 0, 7, 5]


def vectors():
    lines = ["# cycle row wd scored code in1..in7, pattern checker test case"]
    for index, code in enumerate(CODES):
        scored = code is not None
        inputs = [1 if j < (code or 0) else 0 for j in range(7)]
        lines.append(f"{index} {index % 7 + 1} 1 {int(scored)} {code or 0} "
                     + " ".join(map(str, inputs)))
    return "\n".join(lines) + "\n"


def waves(codes, write_current=-5e-3, scored_current=-1e-3, bubble_cycle=None):
    """T settles 3 ns after each rising edge and holds the previous code before it."""
    header = "time v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vdd) i(vdd) v(fref) v(tref)"
    rows = [header]
    previous = 0
    steps = 40
    for index, code in enumerate(codes):
        code = code or 0
        for step in range(steps):
            time = START + index * PERIOD + step * PERIOD / steps
            shown = code if step * PERIOD / steps >= PERIOD / 2 + 3e-9 else previous
            bits = [1 if j <= shown else 0 for j in range(1, 8)]
            if index == bubble_cycle and shown == code:
                bits[1] = 1 - bits[1]
            current = scored_current if CODES[index] is not None else write_current
            values = [time] + [b * SUPPLY for b in bits] + [SUPPLY, current, FREF_MHZ, TREF_NS]
            rows.append(" ".join(f"{v:.6e}" for v in values))
        previous = code
    time = START + len(codes) * PERIOD
    bits = [1 if j <= previous else 0 for j in range(1, 8)]
    rows.append(" ".join(f"{v:.6e}" for v in [time] + [b * SUPPLY for b in bits]
                         + [SUPPLY, scored_current, FREF_MHZ, TREF_NS]))
    return "\n".join(rows) + "\n"


def main():
    (HERE / "pattern_small.vec").write_text(vectors())
    (HERE / "pattern_right.out").write_text(waves(CODES))
    wrong = list(CODES)
    wrong[4] = 6
    (HERE / "pattern_one_wrong.out").write_text(waves(wrong))
    (HERE / "pattern_bubble.out").write_text(waves(CODES, bubble_cycle=5))
    good = waves(CODES).splitlines()
    good[7] = good[7].replace("e", "q", 1)
    (HERE / "pattern_garbled.out").write_text("\n".join(good) + "\n")
    cut = [" ".join(line.split()[:-1]) for line in waves(CODES).splitlines()]
    (HERE / "pattern_no_tref.out").write_text("\n".join(cut) + "\n")


if __name__ == "__main__":
    main()
