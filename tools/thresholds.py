#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thresholds.py : LSB, trim search and threshold sweeps of the column
# ----------------------------------------------------------------------------
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column_deck import column_instance, held_low, initial_conditions, static_line  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UNIT_A = 8e-6
PERIOD_NS = 50.0
START_NS = 20.0
RESET_NS = 30.0
WINDOW_LSB = 0.75
STEPS = 5
# Nominal runs bisect the trimmed thresholds to 0.012 LSB bins, so a nominal
# threshold can be held within 0.05 LSB; mismatch samples keep the 0.047 LSB
# bins.
NOMINAL_STEPS = 7
# The sweeps run CLK at 10 MS/s and hold each bisection step for one
# conversion. COL then has the same 93 ns to settle before the decision that
# is judged as with two conversions at 20 MS/s, for half the clock edges; an
# ss sample gave the same seven trips to the digit (design notes, section 1.9).
SWEEP_PERIOD_NS = 100.0
HOLD = 1
# The sweeps read T and set the pad this long after the rising clock edge,
# once CKL has fallen (3 to 5 ns) and the output latches have taken the
# decision.
SWEEP_READ_NS = 15.0
# Enabling the pad shares its charge with COL, so the first step waits longer.
PAD_SETTLE_CONVERSIONS = 2
# A sweep whose last time point lies this far short of the read time has
# stopped; a finished wait ends on the read time itself.
STOP_GUARD_S = 1e-10
# The hold check sweeps the trimmed thresholds twice in 0.003 LSB bins, with
# the holds above and with twice them, and the two must agree this closely.
CHECK_STEPS = 9
HOLD_AGREEMENT_LSB = 0.01
SEARCH_POLLS = 120
# The co-simulated controller runs at 50 MHz, so SETTLE = 10 gives the same
# 200 ns wait as SETTLE = 20 at 100 MHz. Each logic event costs the analog
# solver a restart, and 50 MHz still samples the 20 MHz column clock twice in
# each phase.
LOGIC_PERIOD_NS = 20.0
SETTLE_CYCLES = 10

# Trapezoidal integration takes a quarter fewer Newton iterations than gear
# on the search and two fifths fewer on a sweep, with the same codes and trips
# (design notes, section 1.9).
SIM_OPTIONS = "option method=trap reltol=1e-3"
# The transient decks run until their control script quits. The sweeps cap
# the step at 10 ns, not at the 1 ns print step: between the clock edges the
# column moves slower than the truncation error allows, and 1 ns steps there
# were 40 % of a sweep's time points (design notes, section 1.9). The search
# keeps 1 ns. With longer steps ngspice rejected steps that crossed the
# controller's code changes after Icarus had run past them, and Icarus stops
# with a time reversal.
SEARCH_TRAN = ".tran 1n 1"
SWEEP_TRAN = ".tran 1n 1 0 10n"
# ngspice cuts trtol from 7 to 1 when XSPICE devices are present, which only
# the co-simulated search deck has. The search sets the analog default back,
# so that it integrates the column as the other decks do.
XSPICE_TRTOL = "set xtrtol=7"
# A deck that stops with "timestep too small" is run again with these, in
# turn. Such a stop is one Newton attempt that went to NaN in a long step
# across the CKL edge, after which ngspice cuts the step to delmin without
# recovering (design notes, section 1.4). Any change of the time grid moves
# it, so the first retry takes gear, and the second gear at a tighter
# truncation tolerance, which makes the long steps rarer. No method is
# immune.
RETRY_OPTIONS = ["option method=gear reltol=1e-3",
                 "option method=gear trtol=2.5 reltol=1e-3"]
# The tester's pad current follows a control voltage through a 2 ns RC, as a
# source meter's output has a finite slew.
# 1 V of control is 100 uA, so a bisection step sets the control to the
# current times 1e4.
PAD_A_PER_V = 1e-4

# Bias fingerprint of one mismatch draw, read in every deck of a run
BIAS_OPTIONS = "option reltol=1e-6"
BIAS_PROBES = {"bias_vbn": "v(xcol.vbn)", "bias_vbp": "v(xcol.vbp)"}
BIAS_PROBES.update({f"bias_ids{row}": f"@n.xcol.xcell{row}.xmsink.nsg13_lv_nmos[ids]"
                    for row in range(1, 8)})
BIAS_VOLT_TOL = 20e-6
BIAS_CURRENT_TOL = 1e-4

# LSB groups: every group sets 5.5 units, so COL sits at comparator four's trip
LSB_GROUPS = [(1, 2, 3), (4, 5, 6), (7, 1, 2)]


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def common(header, netlist, column, period_ns=PERIOD_NS):
    return f"""* thresholds run
.include {header}
.include {netlist}
.include {column}

.param tper={period_ns}n
.param tstart={START_NS}n

vdd   vdd  0 {{vdd}}
vdrv  vdrv 0 {{vdd}}
ibias vdd ibias 8u
ribias vdd ibias 10meg

* tester's pad current, ramped through a 2 ns RC, and the pad's and ESD's
* capacitance
vpadctl padctl_src 0 dc 0
rpadctl padctl_src padctl 1k
cpadctl padctl 0 2p
gpad  pad 0 padctl 0 {PAD_A_PER_V:g}
cpad  pad 0 2p

.ic {initial_conditions()}
"""


def lsb_deck(header, netlist, column):
    text = [common(header, netlist, column), column_instance()]
    text.append("vclk clk 0 0\n")
    for name, level in [("paden", 0), ("test", 1), ("rep", 1), ("trim3", 1), ("trim2", 0),
                        ("trim1", 0), ("trim0", 0), ("half", 0), ("wd", 0)]:
        text.append(static_line(name, level))
    for row in range(1, 8):
        text.append(static_line(f"in{row}", 0))
        text.append(static_line(f"wwl{row}", 0))
    control = ["", ".control", "set num_threads=1"] + bias_reading() + [SIM_OPTIONS]
    # Source levels are set in volts, so read the supply once.
    control.append("op")
    control.append("let vddv = v(vdd)")
    control.append('set vddnum = "$&vddv"')
    for number, group in enumerate(LSB_GROUPS):
        for row in range(1, 8):
            level = "$vddnum" if row in group else "0"
            control.append(f"alter vin{row}_src dc = {level}")
        control.append("op")
        for row in group:
            if number == 2 and row != 7:
                continue
            device = f"@n.xcol.xcell{row}.xmsink.nsg13_lv_nmos[ids]"
            control.append(f"let ids{row} = {device}")
            control.append(f'echo "cell_ids{row} = $&ids{row}"')
        control.append("let vcol = v(xcol.col)")
        control.append(f'echo "col_v{number} = $&vcol"')
    control += [".endc", ".end", ""]
    return "".join(text) + "\n".join(control)


def bias_reading():
    """VBN, VBP and the seven sink currents at one operating point that every
    deck shares: every IN low, so each sink runs into its dump device whatever
    TEST, REP, the trim code or the controller do. The tight tolerance keeps
    the operating point's own convergence well below a mismatch draw."""
    lines = [BIAS_OPTIONS, "op"]
    for name, probe in BIAS_PROBES.items():
        lines.append(f"let {name} = {probe}")
        lines.append(f'echo "{name} = $&{name}"')
    return lines


def bias_reading_at_start():
    """The same reading from the transient's initial solution, which holds that
    operating point. A separate operating point would restart the co-simulated
    controller, which Icarus refuses, and makes ngspice skip the stop points."""
    lines = []
    for name, probe in BIAS_PROBES.items():
        lines.append(f"let {name} = {probe}[0]")
        lines.append(f'echo "{name} = $&{name}"')
    return lines


CLOCK = """* conversion clock, low for settle and reset, high for evaluation
vclk  clk_src 0 pulse(0 {vdd} {tstart+tper/2} 100p 100p {tper/2-100p} {tper})
xbclk clk clk_src vdrv 0 sg13g2_buf_4
"""


def search_deck(header, netlist, column, cosim):
    text = [common(header, netlist, column), column_instance(), CLOCK]
    text.append(f"""
* trim logic clock, 50 MHz, digital, rising at 22 ns and every period on
vtclk_ctl tclk_ctl 0 dc 1
atclk tclk_ctl tclk logic_clock
.model logic_clock d_osc cntl_array=[0 2] freq_array=[{1e3 / LOGIC_PERIOD_NS:g}e6 {1e3 / LOGIC_PERIOD_NS:g}e6]
+ duty_cycle=0.5 init_phase=144 rise_delay=1p fall_delay=1p
vrstn rst_n 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vdd}})
vstart start 0 dc 0
vload load 0 dc 0
vhtest host_test 0 dc 0
vhrep host_rep 0 dc 0
vhhalf host_half 0 dc 0
""")
    for row in range(1, 8):
        text.append(f"vhin{row} host_in{row} 0 dc 0\n")
    for bit in range(4):
        text.append(f"vhtr{bit} host_trim{bit} 0 dc 0\n")
    text.append(static_line("paden", 0))
    text.append(held_low(["wd"] + [f"wwl{row}" for row in range(1, 8)]))
    text.append(f"""
* trim controller, co-simulated, its outputs through kit buffers
{cosim}
xtrim tclk rst_n start t4 clk
+ host_in7 host_in6 host_in5 host_in4 host_in3 host_in2 host_in1
+ host_test host_rep host_trim3 host_trim2 host_trim1 host_trim0 host_half load
+ in7 in6 in5 in4 in3 in2 in1 test rep half trim3 trim2 trim1 trim0 busy ok
+ vdrv 0 tarcol_trim_cosim
""")
    text.append(f"\n{SEARCH_TRAN}\n")
    return "".join(text) + "\n".join(search_script()) + "\n"


def sweep_deck(header, netlist, column, lsb_a, code, half, steps, hold_factor=1, only=None):
    """Sweeps with the searched code applied through kit buffers, as after a load."""
    levels = {"trim3": code >> 3 & 1, "trim2": code >> 2 & 1,
              "trim1": code >> 1 & 1, "trim0": code & 1, "half": half}
    text = [common(header, netlist, column, SWEEP_PERIOD_NS), column_instance(), CLOCK,
            static_line("paden", 0),
            held_low(["wd", "test", "rep"] + [f"in{row}" for row in range(1, 8)]
                     + [f"wwl{row}" for row in range(1, 8)])]
    for name, level in levels.items():
        text.append(static_line(name, level))
    text.append(f"\n{SWEEP_TRAN}\n")
    return "".join(text) + "\n".join(sweep_script(lsb_a, steps, hold_factor, only)) + "\n"


def opening(saves="", first_read_ns=START_NS + PERIOD_NS - 1.0, period_ns=PERIOD_NS):
    return ["", ".control", "set num_threads=1", SIM_OPTIONS,
            "save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vdd)" + saves
            + " " + " ".join(BIAS_PROBES.values()),
            # first read in conversion 1; by default just before its falling edge
            f"let tread = {first_read_ns}e-9",
            f"let tper = {period_ns}e-9",
            "stop when time = $&tread",
            "run"] + bias_reading_at_start() + [
            "let vddv = v(vdd)[length(v(vdd))-1]",
            "let vmid = vddv / 2",
            'set vddnum = "$&vddv"']


def wait(conversions):
    """Run on to just before the falling edge that ends the conversions given."""
    return [f"let tread = tread + {conversions}*tper",
            "delete all",
            "stop when time = $&tread",
            "resume"]


def search_script():
    lines = opening(" v(busy) v(ok) v(half) v(trim3) v(trim2) v(trim1) v(trim0)")
    lines.insert(lines.index(SIM_OPTIONS), XSPICE_TRTOL)
    lines += stop_guard("search")
    lines.append("alter vstart dc = $vddnum")
    lines += wait(1)
    lines += stop_guard("search")
    lines.append("alter vstart dc = 0")
    lines.append("let polls = 0")
    lines.append(f"while polls lt {SEARCH_POLLS}")
    lines += ["  " + line for line in wait(1) + stop_guard("search")]
    lines.append("  let busyv = v(busy)[length(v(busy))-1]")
    lines.append("  if busyv lt vmid")
    lines.append("    break")
    lines.append("  end")
    lines.append("  let polls = polls + 1")
    lines.append("end")
    lines.append('echo "search_polls = $&polls"')
    for name in ["busy", "ok", "half", "trim3", "trim2", "trim1", "trim0"]:
        lines.append(f"let level_{name} = v({name})[length(v({name}))-1] gt vmid")
        lines.append(f'echo "level_{name} = $&level_{name}"')
    lines += [".endc", ".end"]
    return lines


def probe(index, hold, level_lo="let lo = mid", level_hi="let hi = mid"):
    """Set the pad to mid, hold, and move lo or hi by T's answer."""
    # T high means the pad's current already exceeds the threshold
    return ([f"let control = mid / {PAD_A_PER_V:g}",
             "alter vpadctl dc = $&control"]
            + wait(hold)
            + [f"let tj = v(t{index})[length(v(t{index}))-1]",
               "if tj gt vmid", f"  {level_hi}", "else", f"  {level_lo}", "end"])


def bisect(index, steps, hold):
    out = []
    for _ in range(steps):
        out += ["let mid = (lo + hi) / 2"] + probe(index, hold)
    return out


def stop_guard(deck="sweep"):
    """After a stop on a time step too small, ngspice goes on through the
    script with the vectors it had, so a trip printed after a stop would be
    stale, and its next resume starts the transient again, which the
    co-simulated controller cannot follow. The deck ends instead when its
    last time point falls short of the read time, and says where it
    stopped."""
    return ["let tnow = time[length(time)-1]",
            f"if tnow lt tread - {STOP_GUARD_S:g}",
            f'  echo "{deck}_stopped_at = $&tnow"',
            "  quit",
            "end"]


def sweep(lsb_a, steps, hold_factor, indices=range(1, 8)):
    """Bisect each threshold over +/-WINDOW_LSB in bins of 2 WINDOW_LSB / 2^steps.
    The search starts in the middle half of the window, where a threshold lies
    unless its error passes half the window, and goes on into the outer
    quarter only when every answer pointed there. The bins are the same as a
    bisection of the whole window, for one step fewer."""
    hold = HOLD * hold_factor
    out = ["alter vpaden_src dc = $vddnum",
           f"let control = {0.5 * lsb_a / PAD_A_PER_V:.6e}",
           "alter vpadctl dc = $&control"]
    out += wait(PAD_SETTLE_CONVERSIONS)
    for index in indices:
        nominal_a = (index - 0.5) * lsb_a
        outer = WINDOW_LSB * lsb_a
        out.append(f"* threshold {index}")
        out.append(f"let lo = {nominal_a - outer / 2:.6e}")
        out.append(f"let hi = {nominal_a + outer / 2:.6e}")
        out.append("let moved_lo = 0")
        out.append("let moved_hi = 0")
        for _ in range(steps - 1):
            out += ["let mid = (lo + hi) / 2"] + probe(
                index, hold, "let lo = mid\n  let moved_lo = 1",
                "let hi = mid\n  let moved_hi = 1")
        # every answer said below: the threshold is in the last bin or above
        out.append("if moved_hi eq 0")
        out.append("let mid = hi")
        out += probe(index, hold, f"let lo = hi\n  let hi = {nominal_a + outer:.6e}\n"
                                  "  let outer = 1", "let outer = 0")
        out.append("if outer eq 1")
        out += bisect(index, steps - 2, hold)
        out.append("end")
        out.append("end")
        # every answer said above: the threshold is in the first bin or below
        out.append("if moved_lo eq 0")
        out.append("let mid = lo")
        out += probe(index, hold, "let outer = 0",
                     f"let hi = lo\n  let lo = {nominal_a - outer:.6e}\n  let outer = 1")
        out.append("if outer eq 1")
        out += bisect(index, steps - 2, hold)
        out.append("end")
        out.append("end")
        out.append("let trip = (lo + hi) / 2")
        out += stop_guard()
        out.append(f'echo "trip{index} = $&trip"')
    out.append("alter vpadctl dc = 0")
    out.append("alter vpaden_src dc = 0")
    return out


def sweep_order():
    """The trip figures of a sweep deck, in the order that it prints them."""
    return [f"trip{index}" for index in range(1, 8)]


def sweep_script(lsb_a, steps, hold_factor, only=None):
    """The sweep's control script; only, a list of trip figures, leaves out the others."""
    only = sweep_order() if only is None else only
    indices = [int(name[len("trip"):]) for name in only]
    lines = opening(first_read_ns=START_NS + SWEEP_PERIOD_NS / 2 + SWEEP_READ_NS,
                    period_ns=SWEEP_PERIOD_NS)
    lines += sweep(lsb_a, steps, hold_factor, indices)
    lines += [".endc", ".end"]
    return lines


# ngspice prints this once when a transient starts from its operating point
TRANSIENT_START = "Initial Transient Solution"


def finished_trips(log, order):
    """Figure lines of the trips that a stopped sweep printed, in order, up to
    the first one that it did not finish, the stop guard's line or a second
    start of the transient; the trips after a stop are not kept, because the
    run that printed them had lost its operating point."""
    printed = {}
    starts = 0
    for line in log.splitlines():
        if line.strip().startswith("sweep_stopped_at"):
            break
        # A resume after a stop before the first read starts the transient
        # again from the altered sources, and its clock no longer matches
        # the read times, so nothing printed after it counts.
        if line.strip() == TRANSIENT_START:
            starts += 1
            if starts > 1:
                break
        match = re.match(r"^(trip\d) = (.*)$", line.strip())
        if match and match.group(1) not in printed:
            printed[match.group(1)] = match.group(2).strip()
    kept = []
    for name in order:
        try:
            float(printed.get(name, ""))
        except ValueError:
            break
        kept.append(f"{name} = {printed[name]}")
    return kept


# ----------------------------------------------------------------------------
# Output parsing and figures
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


def parse_figures(text, expected):
    """Name = value lines of an ngspice log; every expected name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in expected:
            continue
        if name in found:
            raise RunError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise RunError(f"{name}: unparsed value {value!r}") from None
    missing = [name for name in expected if name not in found]
    if missing:
        raise RunError("missing " + " ".join(missing))
    return found


def lsb_from(figures):
    currents = [figures[f"cell_ids{row}"] for row in range(1, 8)]
    if any(current <= 0 for current in currents):
        raise RunError("a sink current is not positive")
    return sum(currents) / len(currents)


def errors_from(figures, lsb_a):
    return {f"error{index}": figures[f"trip{index}"] / lsb_a - (index - 0.5)
            for index in range(1, 8)}


def window_edges(figures, lsb_a, steps=STEPS):
    """Thresholds whose bisection ended in a window's last step, so lie outside it."""
    resolution = 2 * WINDOW_LSB / 2 ** steps
    edges = []
    for index in range(1, 8):
        offset = abs(figures[f"trip{index}"] / lsb_a - (index - 0.5))
        if offset > WINDOW_LSB - resolution:
            edges.append(index)
    return edges


def bias_difference(readings):
    """Largest difference between decks of the bias fingerprint, as
    (volts, relative current, where). READINGS maps a deck's name to its
    parsed figures; every deck must carry every probe."""
    if len(readings) < 2:
        raise RunError("the bias fingerprint needs two decks or more")
    worst_volt = (0.0, "")
    worst_current = (0.0, "")
    decks = list(readings)
    first = decks[0]
    for name in BIAS_PROBES:
        for deck in decks[1:]:
            a, b = readings[first][name], readings[deck][name]
            where = f"{name} in {first} and {deck}"
            if name.startswith("bias_ids"):
                if a <= 0 or b <= 0:
                    raise RunError(f"{where}: a sink current is not positive")
                difference = abs(a - b) / max(a, b)
                if difference > worst_current[0]:
                    worst_current = (difference, where)
            else:
                difference = abs(a - b)
                if difference > worst_volt[0]:
                    worst_volt = (difference, where)
    return worst_volt, worst_current


def check_same_draw(readings):
    """Fail when the decks of one run do not hold the same column."""
    (volt, volt_where), (current, current_where) = bias_difference(readings)
    if volt > BIAS_VOLT_TOL:
        raise RunError(f"decks hold different mismatch draws: {volt * 1e6:.1f} uV on "
                       f"{volt_where}")
    if current > BIAS_CURRENT_TOL:
        raise RunError(f"decks hold different mismatch draws: {current * 100:.3f} % on "
                       f"{current_where}")
    return volt, current


def hold_difference(single, double, lsb_a):
    """Largest difference in LSB between the trips of two sweeps, and its
    threshold."""
    worst = (-1.0, 0)
    for index in range(1, 8):
        name = f"trip{index}"
        if name not in single or name not in double:
            raise RunError(f"{name} missing from a hold-check sweep")
        difference = abs(single[name] - double[name]) / lsb_a
        if difference > worst[0]:
            worst = (difference, index)
    return worst


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise RunError("no threshold errors to judge")
    return max(errors.values(), key=abs)


def trim_from(figures):
    for name in ["busy", "ok", "half", "trim3", "trim2", "trim1", "trim0"]:
        if figures[f"level_{name}"] not in (0.0, 1.0):
            raise RunError(f"level of {name} is not a logic value")
    if figures["level_busy"]:
        raise RunError("the trim search did not end")
    code = int(8 * figures["level_trim3"] + 4 * figures["level_trim2"]
               + 2 * figures["level_trim1"] + figures["level_trim0"])
    return code, int(figures["level_ok"]), int(figures["level_half"])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def ngspice(deck_path, log_path):
    if shutil.which("ngspice") is None:
        raise RunError("ngspice not found")
    # ngspice writes its progress to stderr, which would split echoed lines
    err_path = log_path.with_suffix(".err")
    with open(log_path, "w") as log, open(err_path, "w") as err:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=err, text=True)
    output = log_path.read_text()
    fatal = [line for line in (output + err_path.read_text()).splitlines()
             if re.search(r"\berror\b|aborted|singular|too small|unable to open"
                          r"|mismatched xspice", line, re.I)]
    if result.returncode != 0 or fatal:
        raise RunError(f"ngspice failed on {deck_path.name}: "
                       + (fatal[0] if fatal else f"exit {result.returncode}"))
    return output


def build_logic(run_dir):
    if shutil.which("iverilog") is None:
        raise RunError("iverilog not found")
    target = run_dir / "tarcol_trim.vvp"
    result = subprocess.run(["iverilog", "-g2012", f"-Ptarcol_trim.SETTLE={SETTLE_CYCLES}",
                             "-s", "tarcol_trim", "-o", str(target),
                             str(ROOT / "rtl" / "tarcol_trim.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError("iverilog failed: " + result.stderr.strip())
    return target


def cosim_text(vvp):
    # ngspice lowercases the model's path, and run folders carry corner names in
    # capitals, so the controller is named relative to the deck's own folder.
    text = (ROOT / "bench" / "trim_cosim.spice").read_text()
    if "@VVP@" not in text:
        raise RunError("trim_cosim.spice has no @VVP@ token")
    if vvp.name != vvp.name.lower():
        raise RunError(f"{vvp.name}: the controller's file name must be lower case")
    return text.replace("@VVP@", vvp.name)


def simulate(run_dir, name, text, notes, run_deck=None, rest=None):
    """Run NAME.sp; after a "timestep too small" stop, run it again with each
    of RETRY_OPTIONS in turn and say so in a note. Any other failure, or a
    stop in every retry, is an error. With rest, a function of the stopped
    run's log that returns the figure lines to keep and the deck for what is
    left, the retries run that deck and their output follows the kept lines."""
    run_deck = run_deck or ngspice
    if SIM_OPTIONS not in text:
        raise RunError(f"{name}.sp does not set the simulator options")
    deck_path = run_dir / f"{name}.sp"
    log_path = run_dir / f"{name}.log"
    deck_path.write_text(text)
    try:
        return run_deck(deck_path, log_path)
    except RunError as error:
        if "too small" not in str(error).lower():
            raise
        first = error
    kept = ""
    if rest is not None:
        kept, text = rest(log_path.read_text() if log_path.exists() else "")
        if SIM_OPTIONS not in text:
            raise RunError(f"the rest of {name}.sp does not set the simulator options")
    for index, options in enumerate(RETRY_OPTIONS, start=1):
        retry_path = run_dir / f"{name}_retry{index}.sp"
        retry_path.write_text(text.replace(SIM_OPTIONS, options))
        try:
            output = run_deck(retry_path, run_dir / f"{name}_retry{index}.log")
        except RunError as error:
            if "too small" not in str(error).lower():
                raise
            continue
        # no '=' in a note, so that no reader takes it for a figure
        what = "what was left of it" if kept else "again"
        notes.append(f"{name}.sp stopped on a time step too small ({name}.err) and was run "
                     f"{what} as {retry_path.name} with {options.replace('=', ' ')}")
        return kept + output
    raise RunError(f"{first}; the {len(RETRY_OPTIONS)} retries also stopped on a time step"
                   " too small")


def run(run_dir, header, netlist, column, nominal, hold_check=False):
    notes = []
    bias_names = list(BIAS_PROBES)
    readings = {}
    lsb_names = [f"cell_ids{row}" for row in range(1, 8)] + [f"col_v{n}" for n in range(3)]
    figures = parse_figures(simulate(run_dir, "lsb", lsb_deck(header, netlist, column), notes),
                            lsb_names + bias_names)
    readings["lsb"] = figures
    lsb_a = lsb_from(figures)

    vvp = build_logic(run_dir)
    search_names = ["search_polls"] + \
        [f"level_{n}" for n in ["busy", "ok", "half", "trim3", "trim2", "trim1", "trim0"]]
    figures = parse_figures(
        simulate(run_dir, "search", search_deck(header, netlist, column, cosim_text(vvp)),
                 notes), search_names + bias_names)
    readings["search"] = figures
    code, ok, half = trim_from(figures)

    names = sweep_order()
    steps = NOMINAL_STEPS if nominal else STEPS

    def rest(log):
        kept = finished_trips(log, names)
        deck = sweep_deck(header, netlist, column, lsb_a, code, half, steps,
                          only=names[len(kept):])
        return "".join(line + "\n" for line in kept), deck

    figures = parse_figures(simulate(
        run_dir, "sweep",
        sweep_deck(header, netlist, column, lsb_a, code, half, steps), notes,
        rest=rest), names + bias_names)
    readings["sweep"] = figures
    if hold_check:
        check = {}
        for factor in [1, 2]:
            deck = sweep_deck(header, netlist, column, lsb_a, code, half, CHECK_STEPS, factor)
            check[factor] = parse_figures(simulate(run_dir, f"hold{factor}", deck, notes),
                                          sweep_order() + bias_names)
            readings[f"hold{factor}"] = check[factor]
    volt, current = check_same_draw(readings)
    notes.append(f"lsb, search and sweep decks hold one draw, VBN and VBP within "
                 f"{volt * 1e6:.2f} uV and sink currents within {current * 1e6:.2f} ppm")

    result = {"lsb_ua": lsb_a * 1e6, "trim_code": code, "trim_converged": ok,
              "trim_half": half}
    errors = errors_from(figures, lsb_a)
    result.update(errors)
    result["error_max"] = worst_error(errors)
    notes += [f"threshold {i} outside the sweep window"
              for i in window_edges(figures, lsb_a, steps=steps)]
    if hold_check:
        difference, index = hold_difference(check[1], check[2], lsb_a)
        result["hold_difference"] = difference
        notes.append(f"the hold check differs most at threshold {index}")
    return result, notes


def main(argv):
    parser = argparse.ArgumentParser(
        description="thresholds bench of the column; with hold_check = 1 among the "
                    "bench's parameters (SIGNOFF_HOLD_CHECK) it also sweeps the trimmed "
                    "thresholds with the holds and with twice them")
    parser.parse_args(argv[1:])
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"thresholds: {missing} is not set", file=sys.stderr)
        return 2
    nominal = os.environ.get("SIGNOFF_SEED", "") == ""
    try:
        hold_check = float(os.environ.get("SIGNOFF_HOLD_CHECK", "0")) != 0
    except ValueError:
        print("thresholds: SIGNOFF_HOLD_CHECK is not a number", file=sys.stderr)
        return 2
    column = ROOT / "netlist" / "tarcol_column.spice"
    try:
        result, notes = run(run_dir, header, netlist, column, nominal, hold_check)
    except (RunError, OSError) as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    notes.append(f"the decks and the controller's build took "
                 f"{usage.ru_utime + usage.ru_stime:.0f} CPU-s")
    for note in notes:
        print(f"note {note}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if hold_check and result["hold_difference"] > HOLD_AGREEMENT_LSB:
        print(f"thresholds: the sweeps with single and double hold differ by more than "
              f"{HOLD_AGREEMENT_LSB} LSB", file=sys.stderr)
        return 1
    # A sample whose search did not converge fails the run, not just its own row.
    if not nominal and not result["trim_converged"]:
        print("thresholds: the trim search did not converge in a mismatch sample",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
