#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pattern_seeds.py : table of codes right per seed and corner
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern  # noqa: E402

RESULT = re.compile(r"codes_right=(\d+)\b")
STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


class SeedError(Exception):
    pass


def read_cpu(path):
    try:
        return float(Path(path).read_text().split()[0])
    except (OSError, IndexError, ValueError):
        raise SeedError(f"{path}: no CPU time") from None


def read_run(folder, corner, bench=pattern.USER_BENCH):
    """(codes right or None, words for the table) of one run's signoff log."""
    log = Path(folder) / f"{corner}.log"
    if not log.is_file():
        raise SeedError(f"{log}: no such file")
    lines = [line for line in log.read_text().splitlines()
             if line.startswith(f"{bench} {corner}") and ":" in line]
    if len(lines) != 1:
        raise SeedError(f"{log}: {len(lines)} result lines for {bench} at {corner}, not 1")
    result = lines[0].split(":", 1)[1]
    match = RESULT.search(result)
    if match:
        return int(match.group(1)), None
    stop = STOP.search(result)
    if stop:
        return None, f"stopped at {float(stop.group(1)) * 1e9:.1f} ns, time step too small"
    return None, "failed: " + result.strip()[:60]


def table(root, seeds, corners):
    """Markdown rows and the count of runs that missed a code or stopped."""
    rows = ["| Seed | " + " | ".join(corners) + " |",
            "|---" * (len(corners) + 1) + "|"]
    missed = 0
    for seed in seeds:
        folder = Path(root) / f"seed_{seed}"
        scored = sum(1 for c in pattern.read_vectors(folder / "pattern.vec") if c["scored"])
        cells = []
        for corner in corners:
            right, words = read_run(folder, corner)
            cpu = read_cpu(folder / f"{corner}.cpu")
            if right is not None:
                words = f"{right} of {scored}"
            if right != scored:
                missed += 1
            cells.append(f"{words} ({cpu:.0f} CPU-s)")
        rows.append(f"| {seed} | " + " | ".join(cells) + " |")
    return rows, missed


def main(argv):
    parser = argparse.ArgumentParser(description="Print the seeds' codes right per corner.")
    parser.add_argument("root", help="folder holding seed_N/CORNER.log and seed_N/CORNER.cpu")
    parser.add_argument("--seeds", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv[1:])
    try:
        rows, missed = table(args.root, args.seeds, args.corners)
    except (SeedError, ValueError, OSError) as error:
        print(f"pattern_seeds: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    if missed:
        print(f"pattern_seeds: {missed} runs missed a code or stopped", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
