#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_spreads.py : mismatch spreads of the model's parameters
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
from thresholds import RunError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ROWS = 7


def read_parameters(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise RunError(f"{path}: unparsed line {line!r}")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise RunError(f"{path}: unparsed value in {line!r}") from None
    return params


def mismatch_header(text, seed):
    """A nominal run's header turned into one mismatch sample's."""
    lines = []
    sections = 0
    for line in text.splitlines():
        match = re.match(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)\s*$",
                         line)
        if match and not match.group(2).endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            sections += 1
        line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    if sections == 0 or not any(f"seed={seed}" in line for line in lines):
        raise RunError("the header names no MOS section or no seed to draw from")
    return "\n".join(lines) + "\n"


def column_trip(params, index):
    """Slice INDEX's trip, in column uA, from the model's equations at code 8."""
    reference = model_bench.half_units(index) * params["ref_half_ua_8_0"]
    return (reference + params[f"slice_offset_ua_{index}"]) / params[f"mirror_gain_{index}"]


def sigma(values):
    if len(values) < 2:
        raise RunError("a spread needs two values or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def spreads(nominal, samples):
    """Relative spreads of cells, replica, always-on sink and ladder, and the
    slices' trip spread referred to the copy leg at code 8. The copy leg's
    gain mismatch is carried in that trip spread, so the gain spread is 0."""
    cells, replica, aon, half, offsets = [], [], [], [], []
    for params in samples:
        cells += [params[f"cell_ua_{row}"] / nominal[f"cell_ua_{row}"] - 1
                  for row in range(1, ROWS + 1)]
        replica.append(params["replica_ua"] / nominal["replica_ua"] - 1)
        aon.append(params["aon_ua"] / nominal["aon_ua"] - 1)
        half.append(params["ref_half_ua_8_0"] / nominal["ref_half_ua_8_0"] - 1)
        for index in range(1, ROWS + 1):
            shift = column_trip(params, index) - column_trip(nominal, index)
            ladder = model_bench.half_units(index) * (params["ref_half_ua_8_0"]
                                                      - nominal["ref_half_ua_8_0"])
            offsets.append(nominal[f"mirror_gain_{index}"] * shift - ladder)
    return {"sigma_cell_rel": sigma(cells), "sigma_replica_rel": sigma(replica),
            "sigma_aon_rel": sigma(aon), "sigma_gain_rel": 0.0,
            "sigma_offset_ua": sigma(offsets), "sigma_half_rel": sigma(half)}


def write_spreads(path, values, corner, count):
    lines = [f"# tarcol model mismatch spreads at {corner}, from {count} mismatch samples",
             "# Written by tools/model_spreads.py from the model bench's block simulations;",
             "# do not edit. The copy leg's gain mismatch is carried in sigma_offset_ua."]
    lines += [f"{name:<18} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(
        description="run the model bench's block simulations on mismatch samples of a "
                    "nominal model bench run and write the model's spreads")
    parser.add_argument("run", help="a model bench run folder (spec/model/CORNER)")
    parser.add_argument("spice_init", help="folder of the run's .spiceinit")
    parser.add_argument("out", help="spreads file to write")
    parser.add_argument("--samples", type=int, default=10)
    args = parser.parse_args(argv[1:])
    run = Path(args.run)
    try:
        nominal = read_parameters(run / "model_params.txt")
        header_text = (run / "header.spice").read_text()
        netlist = run / "cells.spice"
        if not netlist.exists():
            raise RunError(f"{netlist} is missing")
        os.environ["SPICE_USERINIT_DIR"] = str(Path(args.spice_init).resolve())
        os.environ.setdefault("SIGNOFF_CORNER", f"{run.name}, a mismatch sample")
        samples = []
        for seed in range(1, args.samples + 1):
            folder = run.parent / f"{run.name}_spread_{seed}"
            folder.mkdir(exist_ok=True)
            header = folder / "header.spice"
            header.write_text(mismatch_header(header_text, seed))
            model_bench.run(folder, header, netlist, ROOT / "netlist" / "tarcol_column.spice",
                            nominal["vdd_v"], sweep_column=False)
            samples.append(read_parameters(folder / "model_params.txt"))
            print(f"sample {seed} done", flush=True)
        write_spreads(args.out, spreads(nominal, samples), run.name, len(samples))
    except (RunError, OSError, KeyError) as error:
        print(f"model_spreads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
