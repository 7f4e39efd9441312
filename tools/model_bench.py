#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py : block characterisation, model run and column sweep
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column_deck import held_low, static_line  # noqa: E402
from gen_column import GROUPS, SIZES  # noqa: E402
import thresholds  # noqa: E402
from thresholds import RunError, SIM_OPTIONS, parse_figures, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ROWS = 7
CODES = range(16)
# The ladder diode is 20 reference half-units, and slice j uses 2j + 3.
DIODE_HALF_UNITS = 20
# Slice trips are bisected over +/-0.75 LSB in 0.012 LSB bins, each step one
# conversion started from the operating point, so COL has settled.
SLICE_WINDOW_LSB = 0.75
SLICE_STEPS = 7
# Overdrives of the decision-time runs, in LSB
DECIDE_OVERDRIVES = (1.0, 0.1)
# The model and the column are swept at this code, before any trim, in
# 0.023 LSB bins.
SWEEP_CODE = 8
SWEEP_HALF = 0
SWEEP_STEPS = 6
# VBR's settling after an MSB step from code 0 to 8, with the slices' 77
# reference half-units and their cascodes as its load. The residue is read
# 100 and 200 ns after the step and against its value 350 ns after it.
LADDER_STEP_NS = 50.0
LADDER_READS_NS = (100.0, 200.0, 350.0)
REFERENCE_HALF_UNITS = 77
# Stand-in loads of the six slices that a slice deck leaves out: their copy
# legs on COL and their clock pins, as the slice bench estimates them, and
# the column's estimate for each clock wire
OTHER_SLICES = 6
CKC_LOAD_PER_SLICE_F = 11e-15
CKL_LOAD_PER_SLICE_F = 16e-15
CLOCK_WIRE_F = 110e-15


def half_units(index):
    return 2 * index + 3


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def supplies(header, netlist, title):
    return f"""* {title}
.include {header}
.include {netlist}

vdd    vdd    0      {{vdd}}
vdrv   vdrv   0      {{vdd}}
ibias  vdd    ibias  8u
ribias vdd    ibias  10meg
xbias  ibias  vbn    vbp    vdd    0      tarcol_bias
"""


def control_start(saves):
    return ["", ".control", "set num_threads=1", SIM_OPTIONS, f"save {saves}", "op",
            "let vddv = v(vdd)", 'set vddnum = "$&vddv"', "let vm = vddv / 2",
            'set vmid = "$&vm"']


def cells_deck(header, netlist):
    """Cells, replica and always-on sink into the input mirror, in test mode,
    three cells and the replica at a time, so COL sits at comparator four's
    trip point (5.5 units)."""
    text = [supplies(header, netlist, "cells, replica and always-on sink"),
            "xmir   col    pad    paden  vdd    0      tarcol_mirror\n",
            "cpad   pad    0      2p\n",
            static_line("paden", 0), static_line("test", 1), static_line("rep", 1),
            held_low(["wd"] + [f"wwl{row}" for row in range(1, ROWS + 1)])]
    for row in range(1, ROWS + 1):
        text.append(static_line(f"in{row}", 0))
        text.append(f"xcell{row} col in{row} wwl{row} wd test vbn vdd 0 tarcol_wcell\n")
    text.append("xrep   col    rep    vbn    vdd    0      tarcol_replica\n")
    text.append("xaon   col    vbn    vdd    0      tarcol_aon\n")
    text.append(".ic " + " ".join(f"v(xcell{row}.q)=0 v(xcell{row}.qb)={{vdd}}"
                                  for row in range(1, ROWS + 1)) + "\n")
    sinks = [f"@n.xcell{row}.xmsink.nsg13_lv_nmos[ids]" for row in range(1, ROWS + 1)]
    extra = ["@n.xrep.xmsnk2.nsg13_lv_nmos[ids]", "@n.xaon.xmsnk1.nsg13_lv_nmos[ids]",
             "@n.xaon.xmsnk2.nsg13_lv_nmos[ids]"]
    control = control_start("v(vdd) v(col) " + " ".join(sinks + extra))
    for number, group in enumerate(thresholds.LSB_GROUPS):
        for row in range(1, ROWS + 1):
            level = "$vddnum" if row in group else "0"
            control.append(f"alter vin{row}_src dc = {level}")
        control.append("op")
        for row in group:
            if number == 2 and row != 7:
                continue
            control.append(f"let ids = {sinks[row - 1]}")
            control.append(f'echo "cell_ua_{row} = $&ids"')
        if number == 0:
            control.append(f"let ids = {extra[0]}")
            control.append('echo "replica_ua = $&ids"')
            control.append(f"let ids = {extra[1]} + {extra[2]}")
            control.append('echo "aon_ua = $&ids"')
    control += [".endc", ".end", ""]
    return "".join(text) + "\n".join(control)


def ladder_deck(header, netlist):
    """The ladder's diode current at every code and HALF, and the supply
    current of bias and ladder."""
    text = [supplies(header, netlist, "ladder at every trim code"),
            "xlad   vbp    trim3  trim2  trim1  trim0  half   vbr    vcas   vdd    0 "
            "tarcol_ladder\n"]
    for name in ["trim3", "trim2", "trim1", "trim0", "half"]:
        text.append(static_line(name, 0))
    probe = "@n.xlad.xmdio.nsg13_lv_nmos[ids]"
    control = control_start(f"v(vdd) i(vdd) {probe}")
    for half in (0, 1):
        control.append(f"alter vhalf_src dc = {'$vddnum' if half else '0'}")
        for code in CODES:
            for bit in range(4):
                level = "$vddnum" if code >> bit & 1 else "0"
                control.append(f"alter vtrim{bit}_src dc = {level}")
            control.append("op")
            control.append(f"let idio = {probe}")
            control.append(f'echo "ladder_{code}_{half} = $&idio"')
            if (code, half) == (SWEEP_CODE, SWEEP_HALF):
                control.append("let isup = -i(vdd)")
                control.append('echo "ladder_supply = $&isup"')
    control += [".endc", ".end", ""]
    return "".join(text) + "\n".join(control)


def ladder_step_deck(header, netlist):
    """One reference half-unit's current through an MSB step of the ladder."""
    text = [supplies(header, netlist, "ladder settling after an MSB step"),
            "xlad   vbp    trim3  trim2  trim1  trim0  half   vbr    vcas   vdd    0 "
            "tarcol_ladder\n",
            f"vtrim3_src trim3_src 0 pwl(0 0 {LADDER_STEP_NS}n 0 {LADDER_STEP_NS + 0.1}n {{vdd}})\n",
            "xbtrim3 trim3 trim3_src vdrv 0 sg13g2_buf_1\n"]
    for name in ["trim2", "trim1", "trim0", "half"]:
        text.append(static_line(name, 0))
    width = 4 * REFERENCE_HALF_UNITS
    text.append(f"""
* the slices' reference half-units and cascodes, drains at mid-supply
vload  dload  0      {{vdd/2}}
xlc    dload  vcas   rload  0      sg13_lv_nmos w={width}u l=1u ng={REFERENCE_HALF_UNITS}
xlr    rload  vbr    0      0      sg13_lv_nmos w={width}u l=8u ng={REFERENCE_HALF_UNITS}

* one half-unit under its cascode, read by the zero-volt source
vprobe dprobe 0      {{vdd/2}}
xpc    dprobe vcas   rprobe 0      sg13_lv_nmos w=4u l=1u
xpr    rprobe vbr    0      0      sg13_lv_nmos w=4u l=8u
""")
    control = ["", ".control", "set num_threads=1", SIM_OPTIONS, "save i(vprobe)",
               f"tran 1n {LADDER_STEP_NS + LADDER_READS_NS[-1]}n"]
    for number, after in enumerate(LADDER_READS_NS):
        control.append(f"meas tran read{number} find i(vprobe) at={LADDER_STEP_NS + after}n")
        control.append(f'echo "probe_{number} = $&read{number}"')
    control += [".endc", ".end", ""]
    return "".join(text) + "\n".join(control)


def ladder_tau(figures):
    """Settling time constant from the residues 100 and 200 ns after the step."""
    first = figures["probe_0"] - figures["probe_2"]
    second = figures["probe_1"] - figures["probe_2"]
    if first == 0 or second == 0 or (first > 0) != (second > 0) or abs(second) >= abs(first):
        raise RunError("the ladder's residue does not decay between its reads")
    spacing = (LADDER_READS_NS[1] - LADDER_READS_NS[0]) * 1e-9
    return spacing / math.log(first / second)


def slice_ports(index):
    gates = ["vbr" if size in GROUPS[index] else "0" for size in SIZES]
    drains = ["s" if size in GROUPS[index] else "0" for size in SIZES]
    return " ".join(gates + drains)


def slice_deck(header, netlist, index, lsb_a, timing):
    """Slice INDEX alone on the input mirror, the ladder at code 8, its trip
    bisected through the pad. Each step is one conversion started from the
    operating point at that pad current."""
    text = [supplies(header, netlist, f"slice {index} at code {SWEEP_CODE}"),
            "xmir   col    pad    paden  vdd    0      tarcol_mirror\n",
            "ipad   pad    0      dc 0\n",
            "cpad   pad    0      2p\n",
            static_line("paden", 1),
            "* the always-on sink, read by the zero-volt source\n",
            "vaon   col    aon    0\n",
            "xaon   aon    vbn    vdd    0      tarcol_aon\n",
            f"xlad   vbp    trim3  trim2  trim1  trim0  half   vbr    vcas   vdd    0 "
            "tarcol_ladder\n"]
    for bit, name in zip(range(3, -1, -1), ["trim3", "trim2", "trim1", "trim0"]):
        text.append(static_line(name, SWEEP_CODE >> bit & 1))
    text.append(static_line("half", SWEEP_HALF))
    text.append(f"""
* clocks, low for settle and reset, rising at 25 ns
vclk   clk_src 0     pulse(0 {{vdd}} 25n 100p 100p 24.9n 50n)
xbclk  clk    clk_src vdrv  0      sg13g2_buf_4
xclk   clk    ckc    ckl    vdd    0      tarcol_clkgen

xs     col vbr vcas {slice_ports(index)} s ckc ckl y yb vbn vbp vdd 0 tarcol_slice
xo     y      yb     t      vdd    0      tarcol_outlatch
ct     t      0      5f
.ic v(t)=0 v(xo.tb)={{vdd}}

* the other six slices: copy legs on COL and clock loads
""")
    for other in range(OTHER_SLICES):
        text.append(f"xcp{other} stand col vdd vdd sg13_lv_pmos w=10u l=0.8u ng=3\n")
    text.append("vstand stand  0      0\n")
    text.append(f"cckc   ckc    0      "
                f"{OTHER_SLICES * CKC_LOAD_PER_SLICE_F + CLOCK_WIRE_F:.3g}\n")
    text.append(f"cckl   ckl    0      "
                f"{OTHER_SLICES * CKL_LOAD_PER_SLICE_F + CLOCK_WIRE_F:.3g}\n")
    text.append("""
* copy-leg geometry with its drain held at S, for the mirror's gain
xgain  dgain  col    vdd    vdd    sg13_lv_pmos w=10u l=0.8u ng=3
vgain  dgain  0      dc 0
""")
    nominal = (index - 0.5) * lsb_a
    window = SLICE_WINDOW_LSB * lsb_a
    control = control_start("v(vdd) v(t) v(y) v(yb) v(clk) v(ckl) v(s) v(col) i(vdd) "
                            "i(vaon) i(vgain) i(vstand)")
    control += [f"set lo = {nominal - window:.6e}", f"set hi = {nominal + window:.6e}",
                "set stuck = 0",
                f"foreach step {' '.join(str(step) for step in range(SLICE_STEPS))}",
                "  let mid = ($lo + $hi) / 2",
                '  set mid = "$&mid"',
                "  alter ipad dc = $mid",
                "  tran 1n 50n",
                "  let tv = v(t)[length(v(t)) - 1]",
                "  let yv = v(y)[length(v(y)) - 1]",
                "  let ybv = v(yb)[length(v(yb)) - 1]",
                "  let copy = (tv gt $vmid) and (yv lt $vmid) and (ybv gt $vmid)",
                "  let refw = (tv lt $vmid) and (ybv lt $vmid) and (yv gt $vmid)",
                "  if copy = 1",
                '    set hi = "$mid"',
                "  else",
                "    if refw = 1",
                '      set lo = "$mid"',
                "    else",
                "      set stuck = 1",
                "    end",
                "  end",
                "  destroy all",
                "end",
                'echo "undecided = $stuck"',
                "let trip = ($lo + $hi) / 2",
                'set trip = "$&trip"',
                'echo "trip = $trip"',
                f'echo "window_low = {nominal - window:.6e}"',
                f'echo "window_high = {nominal + window:.6e}"',
                'echo "low = $lo"',
                'echo "high = $hi"',
                "* operating point at the trip",
                "alter ipad dc = $trip",
                "op",
                "let vs = v(s)",
                'set vs = "$&vs"',
                'echo "v_s = $vs"',
                "let iaon = i(vaon)",
                'echo "iaon = $&iaon"',
                "let isup = -i(vdd)",
                'echo "supply = $&isup"',
                "let istand = i(vstand) + i(vgain)",
                'echo "stand_in = $&istand"',
                "alter vgain dc = $vs",
                "op",
                "let icopy = i(vgain)",
                'echo "copy = $&icopy"',
                "alter vgain dc = 0"]
    if timing:
        for number, overdrive in enumerate(DECIDE_OVERDRIVES):
            control += [f"let pad = $trip + {overdrive * lsb_a:.6e}",
                        "alter ipad dc = $&pad",
                        "tran 0.1n 50n",
                        "let ymin = (v(y) + v(yb) - abs(v(y) - v(yb))) / 2",
                        "meas tran t_clk when v(clk)=$vmid rise=1",
                        "meas tran t_ckl when v(ckl)=$vmid fall=1",
                        "meas tran t_dec when ymin=$vmid fall=1",
                        "meas tran t_out when v(t)=$vmid rise=1",
                        "meas tran charge integ i(vdd) from=0 to=50n",
                        "let isup0 = -i(vdd)[0]",
                        f'echo "clk_{number} = $&t_clk"',
                        f'echo "ckl_{number} = $&t_ckl"',
                        f'echo "decide_{number} = $&t_dec"',
                        f'echo "out_{number} = $&t_out"',
                        "let qconv = -charge - isup0 * 50e-9",
                        f'echo "charge_{number} = $&qconv"',
                        "destroy all"]
    control += [".endc", ".end", ""]
    return "".join(text) + "\n".join(control)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def slice_names(timing):
    names = ["undecided", "trip", "window_low", "window_high", "low", "high", "v_s", "iaon",
             "supply", "stand_in", "copy"]
    if timing:
        for number in range(len(DECIDE_OVERDRIVES)):
            names += [f"{name}_{number}" for name in ["clk", "ckl", "decide", "out", "charge"]]
    return names


def check_slice(index, figures):
    if figures["undecided"]:
        raise RunError(f"slice {index}: a bisection step left Y and YB undecided")
    if figures["low"] <= figures["window_low"] or figures["high"] >= figures["window_high"]:
        raise RunError(f"slice {index}: the trip lies outside its bisection window")
    if figures["copy"] <= 0 or figures["iaon"] <= 0:
        raise RunError(f"slice {index}: copy or always-on current is not positive")


def model_parameters(cells, ladder, slices, tau_s, vdd):
    """The model's parameters in uA, ns and pC, from the block figures in A and s."""
    params = {"vdd_v": vdd}
    for row in range(1, ROWS + 1):
        params[f"cell_ua_{row}"] = cells[f"cell_ua_{row}"] * 1e6
    params["replica_ua"] = cells["replica_ua"] * 1e6
    params["aon_ua"] = cells["aon_ua"] * 1e6
    half_8 = ladder[f"ladder_{SWEEP_CODE}_{SWEEP_HALF}"] / DIODE_HALF_UNITS
    for index in range(1, ROWS + 1):
        figures = slices[index]
        column_a = figures["trip"] + figures["iaon"]
        gain = figures["copy"] / column_a
        params[f"mirror_gain_{index}"] = gain
        params[f"slice_offset_ua_{index}"] = (gain * column_a
                                              - half_units(index) * half_8) * 1e6
    for half in (0, 1):
        for code in CODES:
            params[f"ref_half_ua_{code}_{half}"] = \
                ladder[f"ladder_{code}_{half}"] / DIODE_HALF_UNITS * 1e6
    # Decision times count from CLK rising; CKL falls t_d later, and a
    # comparator still undecided then leaves the SR latch to resolve.
    timing = slices[4]
    decide = [timing[f"decide_{n}"] - timing[f"clk_{n}"] for n in range(2)]
    params["clkgen_td_ns"] = (timing["ckl_0"] - timing["clk_0"]) * 1e9
    tau = (decide[1] - decide[0]) / math.log(DECIDE_OVERDRIVES[0] / DECIDE_OVERDRIVES[1])
    if tau <= 0:
        raise RunError("the decision at 0.1 LSB is not later than at 1 LSB")
    params["decide_t0_ns"] = decide[0] * 1e9
    params["decide_tau_ns"] = tau * 1e9
    lsb_a = sum(cells[f"cell_ua_{row}"] for row in range(1, ROWS + 1)) / ROWS
    params["decide_od_ua"] = DECIDE_OVERDRIVES[0] * lsb_a * 1e6
    params["outlatch_ns"] = (timing["out_0"] - timing["decide_0"]) * 1e9
    params["ladder_tau_ns"] = tau_s * 1e9
    # Supply: bias and ladder once, and each slice's own share at its trip,
    # beyond the mirror diode, its copy leg and the deck's stand-in legs
    static = ladder["ladder_supply"]
    for index in range(1, ROWS + 1):
        figures = slices[index]
        column_a = figures["trip"] + figures["iaon"]
        copy = params[f"mirror_gain_{index}"] * column_a
        static += (figures["supply"] - ladder["ladder_supply"] - column_a - copy
                   - figures["stand_in"])
    params["idd_static_ua"] = static * 1e6
    params["conv_charge_pc"] = ROWS * timing["charge_0"] * 1e12
    return params


def write_parameters(path, params, corner):
    lines = [f"# tarcol column model parameters at {corner}",
             "# Written by tools/model_bench.py from block simulations; do not edit."]
    width = max(len(name) for name in params)
    lines += [f"{name:<{width}}  {value:.9g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def model_thresholds_closed(params, code=SWEEP_CODE, half=SWEEP_HALF):
    """Pad thresholds of the model's equations, in LSB error; the Icarus run must agree."""
    lsb = sum(params[f"cell_ua_{row}"] for row in range(1, ROWS + 1)) / ROWS
    errors = {}
    for index in range(1, ROWS + 1):
        reference = half_units(index) * params[f"ref_half_ua_{code}_{half}"]
        column = (reference + params[f"slice_offset_ua_{index}"]) / params[f"mirror_gain_{index}"]
        errors[index] = (column - params["aon_ua"]) / lsb - (index - 0.5)
    return errors


def dac_steps(params, half=SWEEP_HALF):
    """Each code step of the half-unit reference, in % of code 8."""
    code_8 = params[f"ref_half_ua_{SWEEP_CODE}_{half}"]
    return [(params[f"ref_half_ua_{code + 1}_{half}"] - params[f"ref_half_ua_{code}_{half}"])
            / code_8 * 100 for code in range(15)]


def sweep_bin():
    return 2 * thresholds.WINDOW_LSB / 2 ** SWEEP_STEPS


def gap(model, transistors):
    """Largest |model - transistors| over the thresholds, with its threshold."""
    if set(model) != set(transistors) or not model:
        raise RunError("model and transistor thresholds do not cover the same set")
    index = max(sorted(model), key=lambda i: abs(model[i] - transistors[i]))
    return abs(model[index] - transistors[index]), index


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

MODEL_TRIP = re.compile(r"^model_error(\d) = (\S+)$")


def run_model(run_dir, params_path):
    for tool in ["iverilog", "vvp"]:
        if shutil.which(tool) is None:
            raise RunError(f"{tool} not found")
    vvp = run_dir / "model_sweep.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tarcol_model_sweep_tb",
                            str(ROOT / "model" / "tarcol_column.sv"),
                            str(ROOT / "model" / "tarcol_model_sweep_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RunError("iverilog failed on the model: " + build.stderr.strip()[:300])
    result = subprocess.run(["vvp", "-n", str(vvp), f"+params={params_path}",
                             f"+code={SWEEP_CODE}", f"+half={SWEEP_HALF}",
                             f"+steps={SWEEP_STEPS}"],
                            capture_output=True, text=True, cwd=run_dir)
    (run_dir / "model_sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "sweep complete" not in result.stdout.splitlines():
        raise RunError(f"the model sweep did not finish (exit {result.returncode}); "
                       "see model_sweep.log")
    errors = {}
    for line in result.stdout.splitlines():
        match = MODEL_TRIP.match(line.strip())
        if match:
            index = int(match.group(1))
            if index in errors:
                raise RunError(f"model_error{index} printed twice")
            errors[index] = float(match.group(2))
    if sorted(errors) != list(range(1, ROWS + 1)):
        raise RunError("the model sweep did not print all seven thresholds")
    return errors


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(run_dir, header, netlist, column, vdd, sweep_column=True):
    notes = []
    cell_names = [f"cell_ua_{row}" for row in range(1, ROWS + 1)] + ["replica_ua", "aon_ua"]
    cells = parse_figures(simulate(run_dir, "cells", cells_deck(header, netlist), notes),
                          cell_names)
    lsb_a = sum(cells[f"cell_ua_{row}"] for row in range(1, ROWS + 1)) / ROWS
    if lsb_a <= 0:
        raise RunError("the mean cell current is not positive")

    ladder_names = [f"ladder_{code}_{half}" for half in (0, 1) for code in CODES]
    ladder = parse_figures(simulate(run_dir, "ladder", ladder_deck(header, netlist), notes),
                           ladder_names + ["ladder_supply"])
    step = parse_figures(simulate(run_dir, "ladder_step", ladder_step_deck(header, netlist),
                                  notes), [f"probe_{n}" for n in range(len(LADDER_READS_NS))])

    slices = {}
    for index in range(1, ROWS + 1):
        timing = index == 4
        deck = slice_deck(header, netlist, index, lsb_a, timing)
        slices[index] = parse_figures(simulate(run_dir, f"slice{index}", deck, notes),
                                      slice_names(timing))
        check_slice(index, slices[index])

    params = model_parameters(cells, ladder, slices, ladder_tau(step), vdd)
    params_path = run_dir / "model_params.txt"
    write_parameters(params_path, params, os.environ.get("SIGNOFF_CORNER", "this corner"))

    result = {"lsb_ua": lsb_a * 1e6}
    steps = dac_steps(params)
    result["dac_step_pct_max"] = max(steps)
    result["dac_step_pct_min"] = min(steps)
    result["dac_monotonic"] = int(min(steps) > 0)
    closed = model_thresholds_closed(params)
    model = run_model(run_dir, params_path)
    worst, _ = gap(model, closed)
    if worst > sweep_bin() / 2 + 1e-6:
        raise RunError(f"the model's sweep and its equations differ by {worst:.4f} LSB, "
                       "more than half a bin")
    for index in range(1, ROWS + 1):
        result[f"model_error{index}"] = model[index]

    if sweep_column:
        names = thresholds.sweep_order()
        deck = thresholds.sweep_deck(header, netlist, column, lsb_a, SWEEP_CODE, SWEEP_HALF,
                                     SWEEP_STEPS)
        figures = parse_figures(simulate(run_dir, "sweep", deck, notes),
                                names + list(thresholds.BIAS_PROBES))
        transistors = thresholds.errors_from(figures, lsb_a)
        column_errors = {index: transistors[f"error{index}"] for index in range(1, ROWS + 1)}
        for index in range(1, ROWS + 1):
            result[f"column_error{index}"] = column_errors[index]
        worst, index = gap(model, column_errors)
        result["threshold_gap"] = worst
        notes.append(f"the model and the column differ most at threshold {index}")
    return result, notes


def main(argv):
    parser = argparse.ArgumentParser(
        description="model bench: block simulations, the model's sweep in Icarus and a "
                    "column sweep at code 8")
    parser.parse_args(argv[1:])
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print("model_bench: SIGNOFF_VDD is not a number", file=sys.stderr)
        return 2
    column = ROOT / "netlist" / "tarcol_column.spice"
    try:
        result, notes = run(run_dir, header, netlist, column, vdd)
    except (RunError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    notes.append(f"the decks and the model took {usage.ru_utime + usage.ru_stime:.0f} CPU-s")
    for note in notes:
        print(f"note {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
