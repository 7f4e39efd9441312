#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pattern.py : write-and-MAC pattern, its vectors and its deck
# ----------------------------------------------------------------------------
import argparse
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column_deck import ROWS, column_instance, held_low, initial_conditions, static_line  # noqa: E402

WRITE_CYCLES = 7
SCORED_CYCLES = 64
MIN_HITS = 4
SEED = 20261223

# host timing inside one cycle, from the falling edge of CLK
LAUNCH_NS = 0.2
WWL_ON_NS = 0.5
WWL_OFF_NS = 4.5
EDGE_NS = 0.1
START_NS = 20.0

# bench names of another pattern's configuration and of the wake-up run
USER_BENCH = "user_pattern"
WAKEUP_BENCH = "wakeup"
RAMP_NS = 10.0


def expected_code(weights, inputs):
    return sum(w & x for w, x in zip(weights, inputs))


def target_codes(rng):
    codes = [code for code in range(8) for _ in range(SCORED_CYCLES // 8)]
    rng.shuffle(codes)
    # Force both full-scale steps, which stress COL and VBR the most.
    position = rng.randrange(1, SCORED_CYCLES - 3)
    for offset, code in enumerate((0, 7, 0)):
        swap = codes.index(code, position + offset) if code in codes[position + offset:] \
            else codes.index(code)
        codes[position + offset], codes[swap] = codes[swap], codes[position + offset]
    return codes


def generate(seed=SEED):
    rng = random.Random(seed)
    cycles = []
    weights = [0] * ROWS

    # initial writes, all inputs low, one row cleared
    cleared = rng.randrange(ROWS)
    for row in range(ROWS):
        value = 0 if row == cleared else 1
        weights[row] = value
        cycles.append({"row": row + 1, "wd": value, "inputs": [0] * ROWS,
                       "code": 0, "scored": False})

    # Weights stay at six or seven ones, so any code is one write away.
    for target in target_codes(rng):
        ones = sum(weights)
        zero_rows = [row for row in range(ROWS) if not weights[row]]
        if ones < target:
            row = rng.choice(zero_rows)
            value = 1
        else:
            row = rng.randrange(ROWS)
            value = rng.randrange(2)
            if weights[row] and (ones - 1 < max(target, 6)):
                value = 1
        weights[row] = value
        set_rows = [r for r in range(ROWS) if weights[r]]
        chosen = set(rng.sample(set_rows, min(target, len(set_rows))))
        inputs = [1 if r in chosen else (rng.randrange(2) if not weights[r] else 0)
                  for r in range(ROWS)]
        cycles.append({"row": row + 1, "wd": value, "inputs": inputs,
                       "code": expected_code(weights, inputs), "scored": True})
    return cycles


def check_properties(cycles):
    """Raise ValueError where the pattern misses a property the pattern rows rely on."""
    written = set()
    weights = [None] * ROWS
    scored = [c for c in cycles if c["scored"]]
    if len(scored) != SCORED_CYCLES:
        raise ValueError(f"{len(scored)} scored cycles, not {SCORED_CYCLES}")
    for index, cycle in enumerate(cycles):
        weights[cycle["row"] - 1] = cycle["wd"]
        written.add(cycle["row"])
        if not cycle["scored"]:
            if any(cycle["inputs"]):
                raise ValueError(f"write cycle {index} has an input high")
            continue
        if len(written) != ROWS:
            raise ValueError(f"scored cycle {index} depends on a row not yet written")
        if expected_code(weights, cycle["inputs"]) != cycle["code"]:
            raise ValueError(f"cycle {index} expects a code its rows do not give")
    codes = [c["code"] for c in scored]
    for code in range(8):
        if codes.count(code) < MIN_HITS:
            raise ValueError(f"code {code} reached {codes.count(code)} times")
    steps = set(zip(codes, codes[1:]))
    if (7, 0) not in steps or (0, 7) not in steps:
        raise ValueError("the steps 7 to 0 and 0 to 7 are not both present")


def check_codes(cycles):
    """Raise ValueError where a cycle of another pattern cannot be scored as written."""
    weights = [None] * ROWS
    for index, cycle in enumerate(cycles):
        if not 1 <= cycle["row"] <= ROWS:
            raise ValueError(f"cycle {index} writes row {cycle['row']}, not 1 to {ROWS}")
        if any(bit not in (0, 1) for bit in [cycle["wd"]] + cycle["inputs"]):
            raise ValueError(f"cycle {index} holds a level other than 0 or 1")
        weights[cycle["row"] - 1] = cycle["wd"]
        if not cycle["scored"]:
            continue
        unwritten = [row + 1 for row in range(ROWS)
                     if cycle["inputs"][row] and weights[row] is None]
        if unwritten:
            raise ValueError(f"scored cycle {index} reads row {unwritten[0]} before it is written")
        if expected_code([w or 0 for w in weights], cycle["inputs"]) != cycle["code"]:
            raise ValueError(f"cycle {index} expects a code its rows do not give")
    if not any(c["scored"] for c in cycles):
        raise ValueError("no scored cycle")


def write_vectors(cycles, path, script="tools/pattern.py"):
    with open(path, "w") as handle:
        handle.write(f"# cycle row wd scored code in1..in7, typed out by {script}\n")
        for index, c in enumerate(cycles):
            bits = " ".join(str(b) for b in c["inputs"])
            handle.write(f"{index} {c['row']} {c['wd']} {int(c['scored'])} {c['code']} {bits}\n")


def read_vectors(path):
    cycles = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5 + ROWS:
            raise ValueError(f"{path}:{number}: expected {5 + ROWS} fields")
        try:
            values = [int(f) for f in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line") from None
        cycles.append({"row": values[1], "wd": values[2], "scored": bool(values[3]),
                       "code": values[4], "inputs": values[5:]})
    if not cycles:
        raise ValueError(f"{path}: no cycles")
    return cycles


def point(cycle, time_ns, high):
    return f"{{tstart+{cycle}*tper+{time_ns:g}n}} {{{high}*vdd}}"


def wrap(points):
    """PWL text, four points to a continuation line."""
    rows = [" ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def pwl(levels, on_ns=LAUNCH_NS):
    """PWL for a line that takes levels[c] from cycle c's falling edge on."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            points.append(point(cycle, on_ns, levels[cycle - 1]))
            points.append(point(cycle, on_ns + EDGE_NS, levels[cycle]))
    return wrap(points)


def pulses(cycles_high):
    points = ["0 0"]
    for cycle in cycles_high:
        for time_ns, high in ((WWL_ON_NS, 0), (WWL_ON_NS + EDGE_NS, 1),
                              (WWL_OFF_NS, 1), (WWL_OFF_NS + EDGE_NS, 0)):
            points.append(point(cycle, time_ns, high))
    return wrap(points)


STATIC = [("test", 0), ("rep", 0), ("paden", 0), ("trim3", 1), ("trim2", 0),
          ("trim1", 0), ("trim0", 0), ("half", 0)]


def static_comment(static):
    test = dict(static).get("test", 0)
    return ("test mode, trim at the nominal code 8 with HALF off" if test
            else "test lines idle, trim at the nominal code 8 with HALF off")


def static_lines(static=STATIC):
    return "".join(static_line(name, level) for name, level in static).rstrip("\n")


SUPPLIES = """* supplies, the column's and the host drivers'
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}

* bias current through 10 MOhm of source resistance, drawn from the column supply
ibias vdd ibias 8u
ribias vdd ibias 10meg"""

# VDD, the host's supply and IBIAS rise together from zero, and no node is
# given a start, so the bias filters and the weights start where power-up
# leaves them.
RAMPED_SUPPLIES = f"""* supplies, the column's and the host drivers', ramped from zero in {RAMP_NS:g} ns
vdd   vdd  0 pwl(0 0 {RAMP_NS:g}n {{vdd}})
vdrv  vdrv 0 pwl(0 0 {RAMP_NS:g}n {{vdd}})

* bias current through 10 MOhm of source resistance, ramped with VDD
ibias vdd ibias pwl(0 0 {RAMP_NS:g}n 8u)
ribias vdd ibias 10meg"""


def deck(cycles, title=None, fclk=20e6, static=STATIC, seed=SEED, source=None,
         probes=(), output="pattern.out", note="", script="tools/pattern.py", wakeup=False):
    total = len(cycles)
    title = title or f"pattern.sp : {SCORED_CYCLES}-cycle write-and-MAC pattern on the whole column"
    source = source or f"from seed {seed}"
    saves = " ".join(["v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vdd) i(vdd) v(fref) v(tref)",
                      "v(thighref)"] + list(probes))
    text = [f"""* {title}
* ----------------------------------------------------------------------------
* Typed out by {script} {source}; edit the script, not this file.{note}

.param vdd=1.2
.param fclk={fclk / 1e6:g}e6
.param tper={{1/fclk}}
.param thigh={{tper/2}}
.param tstart={START_NS}n
.param tstop={{tstart+{total}*tper}}

{RAMPED_SUPPLIES if wakeup else SUPPLIES}

* conversion clock, low for settle and reset, high for evaluation
* A cycle starts on the falling edge, where the host launches its lines.
vclk  clk_src 0 pulse(0 {{vdd}} {{tstart+tper-thigh}} 100p 100p {{thigh-100p}} {{tper}})
xbclk clk clk_src vdrv 0 sg13g2_buf_4

* host lines through kit buffers"""]
    for row in range(ROWS):
        levels = [c["inputs"][row] for c in cycles]
        text.append(f"vin{row + 1}  in{row + 1}_src 0 {pwl(levels)}")
        text.append(f"xbin{row + 1} in{row + 1} in{row + 1}_src vdrv 0 sg13g2_buf_1")
    unused = []
    for row in range(ROWS):
        high = [index for index, c in enumerate(cycles) if c["row"] == row + 1]
        if not high:
            unused.append(f"wwl{row + 1}")
            continue
        text.append(f"vwwl{row + 1} wwl{row + 1}_src 0 {pulses(high)}")
        text.append(f"xbwwl{row + 1} wwl{row + 1} wwl{row + 1}_src vdrv 0 sg13g2_buf_1")
    if any(c["wd"] for c in cycles):
        text.append(f"vwd   wd_src 0 {pwl([c['wd'] for c in cycles], on_ns=0.1)}")
        text.append("xbwd  wd wd_src vdrv 0 sg13g2_buf_1")
    else:
        unused.append("wd")
    if unused:
        text.append("\n* write lines unused\n" + held_low(unused).rstrip("\n"))
    start = ("* no initial condition" if wakeup else
             f"* defined start for the storage and output latches\n.ic {initial_conditions()}")
    text.append(f"""
* {static_comment(static)}
{static_lines(static)}
* pad and ESD capacitance
cpad  pad 0 2p

{column_instance()}
{start}

* reference levels for the checker
vfref fref 0 {{fclk/1e6}}
vtref tref 0 {{tstart/1n}}
vthighref thighref 0 {{thigh/1n}}

.include $ROOT/netlist/tarcol_column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.tran 1n {{tstop}}

.control
set num_threads=1
option method=gear reltol=1e-3
save {saves} v(clk)
run
set wr_singlescale
set wr_vecnames
wrdata {output} {saves}
.endc

.end
""")
    return "\n".join(text)


def config(folder, bench=USER_BENCH, check="tools/pattern_check.py"):
    """signoff configuration that runs the deck in folder with the column's own."""
    folder = Path(folder).as_posix()
    if "'" in folder or '"' in folder:
        raise ValueError(f"{folder}: no quotes allowed in the folder's name")
    return f"""# pattern.toml : another pattern through signoff sim, beside its deck
# Written by tools/pattern.py with the deck and vectors beside it.

include = "signoff/tarcol.toml"

[[bench]]
name = "{bench}"
deck = "{folder}/pattern.sp"
post = 'python3 {check} "$SIGNOFF_DIR/pattern.out" {folder}/pattern.vec'
"""


def write_user_pattern(cycles, folder, source, wakeup=False):
    scored = sum(1 for c in cycles if c["scored"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_vectors(cycles, folder / "pattern.vec")
    ramp = f" from a {RAMP_NS:g} ns supply ramp" if wakeup else ""
    title = f"pattern.sp : {scored}-cycle write-and-MAC pattern {source}{ramp}, whole column"
    (folder / "pattern.sp").write_text(deck(cycles, title=title, source=source, wakeup=wakeup))
    (folder / "pattern.toml").write_text(
        config(folder, WAKEUP_BENCH, "tools/wakeup_check.py") if wakeup else config(folder))


def main(argv):
    parser = argparse.ArgumentParser(
        description="Write the committed pattern bench, or another pattern into a folder.")
    parser.add_argument("root", nargs="?", default=".", help="project root (committed bench)")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--seed", type=int, help="another seed of the generator")
    source.add_argument("--vectors", help="a vector file in the format of bench/pattern.vec")
    source.add_argument("--wakeup", action="store_true",
                        help="the committed pattern twice over from a supply ramp")
    parser.add_argument("--out", help="folder for another pattern's vectors, deck and configuration")
    args = parser.parse_args(argv[1:])

    # committed bench
    if args.seed is None and args.vectors is None and not args.wakeup:
        cycles = generate()
        check_properties(cycles)
        root = Path(args.root)
        write_vectors(cycles, root / "bench/pattern.vec")
        (root / "bench/pattern.sp").write_text(deck(cycles))
        return 0

    # another pattern, kept out of bench/
    if not args.out:
        parser.error("--seed, --vectors and --wakeup need --out")
    try:
        if args.wakeup:
            # the committed pattern twice over, so a slow wake-up still ends in right codes
            cycles = generate() + generate()
            check_codes(cycles)
            write_user_pattern(cycles, args.out, f"from seed {SEED}, twice over", wakeup=True)
        elif args.seed is not None:
            cycles = generate(args.seed)
            check_properties(cycles)
            write_user_pattern(cycles, args.out, f"from seed {args.seed}")
        else:
            cycles = read_vectors(args.vectors)
            check_codes(cycles)
            write_user_pattern(cycles, args.out, f"from {args.vectors}")
    except (ValueError, OSError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
