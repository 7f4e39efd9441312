# TARCOL

TARCOL is a trimmed current-mode readout column for the compute-in-memory accelerator of an IHP SG13G2 microcontroller. Seven weight cells each sink one unit (8 uA) from the column node when their input line and stored weight are both high, and an always-on sink adds two units, so the column carries 2 + k units for a multiply-accumulate result k of 0 to 7. A PMOS input diode copies the column current into seven comparator slices. Slice j compares its copy with a reference of 1.5 + j units from a trimmed ladder, and ends in the unstable-state NAND SR latch of "A 3mW, 250 MSamples/sec, 4-bit Current-Mode FLASH Analog-to-Digital Converter" (Bonan, Aboushady, Louërat), section 4, followed by a NAND output latch. The outputs T[7:1] are a thermometer code at 20 MS/s. A synthesisable trim controller searches the ladder's 4-bit DAC code in production test.

All circuits are hand-written sg13_lv transistor netlists for ngspice (one block a file in `netlist/`), the trim controller is SystemVerilog (`rtl/`), and the benches are ngspice decks or short Python drivers (`bench/`, `tools/`).

## 1 Block diagram

```
 host IN[7:1] TEST REP ----> [ tarcol_trim ] ----> IN[7:1] TEST REP HALF TRIM[3:0]
 clk rst_n start load ------>       ^ T[4]
 host WWL[7:1] WD -----------------------------------> cells
 [ tarcol_wcell x7 ] [ tarcol_replica ] [ tarcol_aon ]   sinks on COL
        |___________________|_________________|______ COL ___ [ tarcol_mirror ] -- PAD (PADEN)
 IBIAS -> [ tarcol_bias ] -VBN-> cells      -VBP-> [ tarcol_ladder ] -VBR->
 CLK ---> [ tarcol_clkgen ] -CKC, CKL->
          [ tarcol_slice x7: copy leg, reference groups, comparator, tarcol_srlatch ] -Y, YB->
          [ tarcol_outlatch x7 ] -> T[7:1]
```

`netlist/tarcol_column.spice` only connects the blocks. It is typed out by `tools/gen_column.py`.

## 2 Results

The comparator slice is drawn and extracted, and every column bench simulates the extracted slice, merged to one device per schematic device (section 3), with the reference cascodes, the clock generator, cgd's 3 uA keep-alive and VBP's 7.8 pF. The figures below come from the whole `.ci/run` of section 7 on a clean clone of that design (marked C), whose column configuration ended SIGNOFF OPEN and slice configuration SIGNOFF PASS, and from `signoff sim` runs of single benches of the same netlists (marked S).

| Figure | Limit | tt, 1.2 V, 27 C | ss, 1.14 V, -40 C | ff, 1.26 V, 85 C | Run |
|---|---|---|---|---|---|
| Pattern codes right (20 MS/s) | 64 of 64 | 64 C | 64 C | 64 C | pattern |
| Power over the pattern | at most 2.4 mW | 1.234 mW C | 1.103 mW S | 1.386 mW S | pattern |
| Pattern codes right (40 MS/s, stretch) | 64 of 64 | 17 C, missed | 17 S | 17 S | pattern |
| Trim code after search, nominal | 1 to 14 | 7 with HALF C | 7 with HALF C | 7 with HALF C | thresholds |
| Threshold 4 error after trim, nominal | +/-0.15 LSB | -0.029 LSB C | -0.006 LSB C | -0.053 LSB C | thresholds |
| Largest threshold error after trim, nominal (0.012 LSB bins) | +/-0.05 LSB | -0.029 LSB C | -0.018 LSB C | -0.053 LSB C, missed | thresholds |
| Resolve 0.1 LSB from CKC rising | at most 8 ns | | 3.52 ns C | | resolve |
| COL time constant at 2 units | at most 7 ns | 6.78 ns C | 6.02 ns C | 7.35 ns C, missed | mirror |
| COL residue 23 ns after a 9 to 2 step | +/-0.2 LSB | 0.115 LSB C | 0.077 LSB C | 0.146 LSB C | mirror |
| VBR 200 ns after an MSB trim step | +/-0.02 LSB | | | 0.012 LSB C (worst) | ladder |
| VBR after a 0 to 7 and a 7 to 0 code step | +/-0.03 LSB | 0.018, -0.020 LSB C | 0.023, -0.024 LSB C | 0.014, -0.015 LSB C | ladder |
| S - COL at the trip point | at most 30 mV | 16.9 mV C | 21.1 mV C | 4.1 mV C | slice |
| Slice trip against its reference | +/-0.05 LSB | +0.004 LSB C | +0.043 LSB C | -0.043 LSB C | slice |
| CKL falls t_d after CKC rises | 3 to 5 ns | 4.16 ns C | 4.73 ns C | 3.95 ns C | clkgen |

Mismatch samples, 10 at each corner (C), mean +/- 3 sigma of the post-trim errors in 0.047 LSB bins:

| Threshold | Limit (stretch) | tt | ss | ff |
|---|---|---|---|---|
| 1 | +/-0.5 (0.35) LSB | -0.059 to +0.077 | -0.070 to +0.117 | -0.108 to +0.052 |
| 2 | +/-0.5 (0.35) LSB | -0.112 to +0.168 | -0.152 to +0.218 | -0.120 to +0.120 |
| 3 | +/-0.5 (0.35) LSB | -0.196 to +0.252 | -0.206 to +0.262 | -0.178 to +0.178 |
| 4 | +/-0.5 (0.35) LSB | -0.086 to +0.104 | -0.120 to +0.120 | -0.099 to +0.061 |
| 5 | +/-0.5 (0.35) LSB | -0.123 to +0.207 | -0.170 to +0.254 | -0.164 to +0.211 |
| 6 | +/-0.5 (0.35) LSB | -0.228 to +0.303 | -0.287 to +0.334 | -0.185 to +0.223 |
| 7 | +/-0.5 (0.35) LSB | -0.198 to +0.301 | -0.196 to +0.252 | -0.176 to +0.232 |
| Trim code | 1 to 14 | 5.30 to 9.50 | 4.47 to 9.73 | 5.30 to 9.50 |

Every threshold row and every stretch threshold row is met at every corner; the threshold-7 budget at ss in the design notes (section 1.4) gives about 0.34 LSB against the sampled -0.196 to +0.252 LSB. The slice trip spread is 0.057 LSB sigma at tt (C, 10 samples) and 0.059 LSB at ss (S).

The drawn slice is judged alone in `signoff/slice.toml`, extracted with its capacitances, with the output latch and the other blocks of the resolve bench as schematics around it. In the CI run it ended SIGNOFF PASS: DRC found no error, LVS matched, the planted layout fault was caught, resolve_slice read 3.56 ns at ss, the decision came 0.90, 1.13 and 0.76 ns before CKL fell at tt, ss and ff, sinkp and sinkn differed by 0.0718 fF, and LU.b and the wide-metal spacing rules found no violation. The slice measures 14,562 um2.

The tables below are of the column as first built, on the schematic with estimated wire loads, before the slice was drawn. Figures marked W come from the whole `signoff run signoff/tarcol.toml` inside `.ci/run` on a clean clone of that design; that run ended SIGNOFF OPEN. Figures marked S come from earlier `signoff sim` runs of the same netlists. The full list of rows not yet met, with their figures, is `signoff/pending`.

| Figure | Limit | tt, 1.2 V, 27 C | ss, 1.14 V, -40 C | ff, 1.26 V, 85 C | Run |
|---|---|---|---|---|---|
| Pattern codes right (20 MS/s) | 64 of 64 | 64 W | 64 W | 64 W | pattern |
| Power over the pattern | at most 2.4 mW | 1.155 mW W | 1.027 mW S | 1.301 mW S | pattern |
| Pattern codes right (40 MS/s, stretch) | 64 of 64 | 21 W | 22 S | 20 S | pattern |
| LSB (mean sink current) | | 8.024 uA W | 7.751 uA W | 8.240 uA W | thresholds |
| Trim code after search | 1 to 14 | 7 with HALF W | 7 with HALF W | 7 with HALF W | thresholds |
| Threshold 4 error after trim | +/-0.15 LSB | +0.023 LSB W | -0.023 LSB W | +0.023 LSB W | thresholds |
| Thresholds 1 to 7 after trim, nominal | | -0.023 to +0.023 LSB W | -0.164 to +0.023 LSB W | -0.023 to +0.023 LSB W | thresholds |
| Thresholds 1 to 7 before trim (code 8) | printed | +0.023 to +0.070 LSB W | -0.070 to +0.023 LSB W | +0.023 to +0.117 LSB W | thresholds |
| Resolve 0.1 LSB from CKC rising | at most 8 ns | 2.97 ns S | 3.19 ns W | | resolve |
| Unit cell current at the trim point | 7.76 to 8.24 uA at tt | 8.019 uA W | 7.746 uA W | 8.235 uA W | cell |
| COL time constant at 2 units | at most 7 ns | 7.25 ns W, missed | 6.43 ns W | 7.85 ns W, missed | mirror |
| COL residue 23 ns after a 9 to 2 step | +/-0.2 LSB | 0.099 LSB W | 0.047 LSB W | 0.136 LSB W | mirror |
| VBR 200 ns after an MSB trim step | +/-0.02 LSB | 0.012 LSB W | 0.005 LSB W | 0.023 LSB W, missed | ladder |
| VBR after a 0 to 7 code step | +/-0.03 LSB | 0.028 LSB W | 0.042 LSB W, missed | 0.014 LSB W | ladder |
| S - COL at the trip point | at most 30 mV | 26 mV W | 41 mV W, missed | 8 mV W | slice |
| CKL falls after CKC rises | 3 to 5 ns | 3.51 ns W | 4.06 ns W | 3.11 ns W | clkgen |

Mismatch samples, 10 at each corner (W):

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Thresholds 1 to 5 after trim, mean +/- 3 sigma | +/-0.5 LSB | -0.493 LSB (threshold 5) | ss |
| Threshold 6 after trim, mean +/- 3 sigma | +/-0.5 LSB | -0.585 LSB, missed | ss |
| Threshold 7 after trim, mean +/- 3 sigma | +/-0.5 LSB | -0.736 LSB, missed | ss |
| Trim code, mean +/- 3 sigma | 1 to 14 | 4.30 to 10.15 | ff (codes 5 to 9 over all 30 samples) |
| Slice trip spread, sigma | at most 0.09 LSB | 0.056 LSB | tt |

Threshold errors from the bisection are quantised to 0.047 LSB (five steps over a 1.5 LSB window), so a printed error of +/-0.023 LSB means the threshold lies within 0.047 LSB of its nominal value. In that run the ss nominal post-trim sweep stopped on a time step too small and was run again with trapezoidal integration, as section 5 describes; its log names the retry.


## 3 Setting up and running

The main job runs the 64-cycle pattern on the whole column at typical, with the installed kit:

```
make pattern CORNER=tt_27C_1v20
```

The tests of the project's own code (pattern generator and checker, threshold and LSB measurement, kit rule script, column model, trim controller testbench):

```
make test
```

`.ci/run` installs what it uses, builds the controller from source, runs `make test`, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`. `make layout` draws the slice into `build/layout/tarcol_slice.gds` with KLayout and the kit's PCells (`make build` does so too), and `make plots` renders `doc/tarcol_slice.png` from it. `make pex` (part of `make build`) runs `signoff extract signoff/slice.toml tarcol_slice`, which matches the drawn slice against its schematic and writes Magic's extracted netlist, then `tools/merge_parallel.py`, which leaves out the dummies and merges each device's parallel fingers back into one device with every wiring capacitor kept, into `build/pex/tarcol_slice.spice`; the column benches simulate that netlist (design notes, section 1.6). Each bench also has its own make target (`make srlatch`, `make cell`, `make mirror`, `make ladder`, `make slice`, `make clkgen`, `make resolve`, `make pattern`, `make thresholds`), run at `CORNER`. `make rules` measures LU.b and the wide-metal spacing rules on the drawn slice (`build/layout/tarcol_slice.gds`) with `$PYTHON_EXE`, which has the klayout module.

The real-number model of the column (`model/tarcol_column.sv`, Icarus) reads its currents, gains, offsets and times from a parameters file given with `+params=FILE`. The trim controller's testbench runs the RTL around it at tt (`model/params_tt_27C_1v20.txt`), with a 20 ns time constant for VBR after each code change, which the testbench sets because the file carries none. `make trim_yield` runs the controller's search and a pad sweep in 0.01 LSB bins on 1,000 seeded mismatch draws of the model, with the spreads of `model/spreads_tt_27C_1v20.txt`, and writes `build/yield/trim_yield.txt` and one row a draw in `build/yield/trim_yield_draws.csv`; `make trim_yield YIELD_FIRST=N YIELD_DRAWS=1` runs draw N again alone. Both files in `model/` are placeholders with typed-in example values until the model bench writes them, so the yield they give is no figure of the column.

## 4 Tools

The project needs ngspice 45 with OSDI and XSPICE (d_cosim with Icarus), Icarus Verilog 13, Python 3 with NumPy, GNU make, KLayout 0.30 (for the slice's layout; signoff also uses it with Magic and netgen), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/tarcol.toml` judges every row of the specification and of the project's own configuration. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 5 Measurement methods

The LSB is the mean of the seven sink devices' drain currents, read directly at the column's operating point with three groups of cells selected (1 to 3, 4 to 6, then 7 with 1 and 2), each with the replica, so that COL sits at comparator four's trip current in every reading. PAD's voltage is never forced. A threshold is the PAD current at which its comparator toggles, bisected over +/-0.75 LSB about its nominal value with 2 pF on PAD into 0.047 LSB bins in the pre-trim sweep and in mismatch samples, and into 0.012 LSB bins after trim in nominal runs. The bisection starts in the middle half of the window and goes on into an outer quarter only when every answer pointed there, so a threshold within 0.375 LSB of nominal takes one step fewer than a bisection of the whole window, in the same bins. T is read and the pad set 15 ns after the rising clock edge, once the output latches hold the decision, and each step is held for two conversions, so COL has 93 ns to settle before the decision it is judged by. The sweep waits four conversions after enabling the pad, which shares its charge with COL. Its error is that current over the LSB less (j - 0.5). The pad current follows its set value through a 2 ns RC, as a source meter's output slews. A deck that stops with "timestep too small" (one Newton attempt gone to NaN in a long step across the CKL edge) is run again with gear at trtol 2.5, then with trapezoidal integration, and the run prints a note naming the retry; any other simulator failure, or a stop in every retry, fails the run. A sweep that stops keeps the trips it finished, and its retries sweep only the rest. Every trip is printed behind a guard that ends the deck, with a sweep_stopped_at line, when the last time point falls short of the read time, because a stopped ngspice deck goes on printing figures from stale vectors (design notes, section 1.4).

The three decks of a run (LSB, search, sweep) are separate ngspice processes with one seed, and the kit draws mismatch per device in netlist order, so the column is the first instance of each. Each deck prints VBN, VBP and the seven sink currents at the operating point with every IN low, and the run fails when they differ by more than 20 uV or 0.01 %; the run's note gives the largest difference. `make thresholds_double_hold CORNER=...` runs a nominal run that also sweeps the trimmed thresholds twice in nine steps (0.003 LSB bins), with the hold and with twice it, and fails when they differ by more than 0.01 LSB.

The trim search runs the SystemVerilog controller in ngspice through d_cosim, its outputs driven into the column through kit buffers. The controller runs at 50 MHz with SETTLE = 10, which gives the same 200 ns wait for VBR as SETTLE = 20 at 100 MHz. Its clock is a digital node driven by an XSPICE oscillator, and the deck sets ngspice's time-step tolerance for XSPICE devices back to the analog default. After the search the searched code and HALF are applied through kit buffers for the sweeps, as the host's load restores them, so the sweeps run without the co-simulation. Nominal runs also sweep the thresholds at code 8 before the search.

Two kit rules are measured on the drawn slice by `tools/kit_rules.py`, with the layers and derived areas of the kit's KLayout deck. For LU.b an N+ area is Activ outside pSD, nSD block, NWell and PWell block, and a substrate tie is contacted P+ Activ (Activ in pSD) outside NWell and PWell block. An N+ area fails when any part of it lies more than 20 um from every tie, measured as a Euclidean distance. The kit's deck is more lenient, because it fails only an area lying wholly outside every tie grown by 20 um in 0.5 um steps with bevelled corners, and it counts P+ Activ without a contact as a tie. A wide line is what remains of a metal after shrinking and growing it by half the width limit. A gap fails when it is under the space limit and the wide line's side beside it runs past the run limit, where touching pieces of that side form one run. The limits are given in the following table.

| Rule | Layers | Space under | Width above | Run above |
|---|---|---|---|---|
| M1.e | Metal1 | 0.22 um | 0.3 um | 1 um |
| Mn.e | Metal2 to Metal5 | 0.24 um | 0.39 um | 1 um |
| M1.f, Mn.f | Metal1 to Metal5 | 0.6 um | 10 um | 10 um |
| TM2.bR | TopMetal2 (wide line outside IND) | 5 um | 5 um | 50 um |

Given the slice's netlist as extracted by signoff (`--netlist`), the script fails unless the layout's gate area (GatPoly over Activ) is within 0.5 % of the sum of w times l in that netlist, so the figures belong to the extracted slice.

## 6 Run times

CPU times are user CPU of one ngspice process (`set num_threads=1`) on this machine. The first table was measured in `signoff sim` runs at tt on the schematic slice, before the pad-current ramp, the retry and the later cuts of the thresholds bench.

| Run | CPU time | Conversions | CPU-s per conversion |
|---|---|---|---|
| pattern, tt, 20 MS/s | 216 s | 71 | 3.0 |
| thresholds, tt, nominal (LSB, pre-trim sweep, search, post-trim sweep) | 656 s | about 186 | 3.5 |
| thresholds, tt, search alone (co-simulated) | 204 s | about 40 | 5.1 |
| thresholds, tt, sweeps without co-simulation | about 2.8 s per conversion | 146 | 2.8 |
| resolve, ss, extracted slice (`signoff/slice.toml`) | about 45 s | 12 | 3.8 |

The thresholds bench's decks were then timed on their own at ss, 1.14 V, -40 C, mismatch seed 2, on the schematic slice (design notes, section 1.6):

| Deck | Before | After | Change |
|---|---|---|---|
| search (co-simulated) | about 260 s | 141 s | analog default trtol for XSPICE, controller clock from a digital oscillator |
| sweep of a sample | 243 s (35 steps of two conversions) | about 200 s (28 steps, estimated from the per-step cost) | middle half of the window first |

On the extracted column as Magic writes it, a tt mismatch sample took about 1,050 CPU-s, because the extraction splits every finger into a device of its own. The column benches now simulate the merged extraction (design notes, section 1.6). CPU times of the present design, each from the run named:

| Run | CPU time | Source |
|---|---|---|
| thresholds, nominal run (LSB, pre-trim sweep, search, seven-step post-trim sweep) | 904 to 976 CPU-s at each corner | CI run of section 7, the runs' notes |
| thresholds, mismatch sample (LSB, search, five-step sweep) | 463 to 559 CPU-s in 29 samples; 1,024 CPU-s for the one whose sweep was retried | CI run of section 7, the runs' notes |
| thresholds, all 33 runs | 18,574 CPU-s | CI run of section 7, sum of the notes |
| thresholds, ss nominal and one ss sample | 819 and 418 CPU-s | `signoff sim` of two samples, the runs' notes |
| pattern, one corner, 20 and 40 MS/s | about 850 CPU-s | `signoff sim` beside other runs |
| slice bench, one corner with 10 mismatch samples | about 1,400 CPU-s | `signoff sim` beside other runs |
| ladder, one corner | about 170 CPU-s | `signoff sim` |
| mirror, one corner | about 145 CPU-s | `signoff sim` |
| `signoff run signoff/slice.toml` | about 230 CPU-s | scratch run of the redrawn slice |

In the CI run every thresholds run found its code in 39 polls, and one sample's sweep (tt, sample 7) stopped on a time step too small and was finished by its retry. The whole signoff run took 23,657 CPU-s, of which the thresholds bench took 79 %; that is about twice the 12,000 CPU-s that a 2-core machine allows in CI's 120 minutes, and stays listed in `signoff/pending` (ci_cpu).

## 7 CI

The whole of `.ci/run` was run on a clean clone of the committed design with an empty HOME on this machine's 8 cores. It exited 0 after 3298 s of wall time and 23,722 CPU-s in all; the signoff runs took 3218 s of wall time and 23,657 CPU-s (user and system time of the children, as `.ci/run` prints them). `signoff run signoff/slice.toml` ended SIGNOFF PASS and `signoff run signoff/tarcol.toml` SIGNOFF OPEN: what failed was the real-number model and the OpenROAD flow, which are not built yet, mirror_tau at ff (7.35 ns) and threshold_nominal at ff (-0.053 LSB), all on `signoff/pending`. Both planted circuit and logic faults of the column and the layout fault of the slice were caught.

A second whole `.ci/run` on a clean clone of the next commit, which changed only documents and the reasons in `signoff/pending`, exited 0 after 2864 s of wall time and 21,324 CPU-s in all (signoff runs 21,269 CPU-s), with the same verdicts and the same failed rows, all on `signoff/pending`. The first run shared the machine with the slice crossing runs of section 8 for its first minutes; the second ran alone.

## 8 Crossings

`make -k -j2 crossings` runs each block's shortest bench once at the crossings of the specification's ranges, outside CI, through `signoff/crossings/tarcol_crossings.toml` (the column's configuration with four more corners): slow and cold at the high supply (ss_n40C_1v26), fast and hot at the low supply (ff_85C_1v14), ss devices with bcs resistors and capacitors (ss_n40C_1v14_bcs) and ff devices with wcs (ff_85C_1v26_wcs). The logs land in `build/crossings/`. The srlatch and cell rows come from runs before the slice was redrawn, of blocks that have not changed since; the other rows come from `make -k -j3 crossing_ladder crossing_mirror crossing_clkgen crossing_resolve crossing_slice` on the committed netlists with the redrawn slice extracted (xmk at 3 uA, VBP's 7.8 pF) and every other block on its schematic.

| Bench | ss_n40C_1v26 | ff_85C_1v14 | ss_n40C_1v14_bcs | ff_85C_1v26_wcs |
|---|---|---|---|---|
| srlatch | all rows met | all rows met | all rows met | all rows met |
| cell | all rows met | all rows met | cell_current 7.746 uA, below the tt-only 7.76 uA limit, as at ss_n40C_1v14 where the row does not apply; others met | all rows met |
| slice (10 samples) | slice_trip +0.059 LSB, missed; others met (S - COL at the trip 11.2 mV, offset sigma 0.059 LSB) | slice_trip -0.074 LSB, missed; others met (5.9 mV, 0.056 LSB) | all rows met (slice_trip +0.043 LSB, 21.1 mV, 0.058 LSB) | all rows met (slice_trip -0.043 LSB, 4.1 mV, 0.055 LSB) |
| ladder | all rows met (kick 0.0229 and -0.0237 LSB) | all rows met (0.0143 and -0.0157 LSB) | all rows met (0.0249 and -0.0256 LSB) | all rows met (0.0124 and -0.0136 LSB) |
| mirror | all rows met (mirror_tau 5.92 ns) | mirror_tau 7.44 ns, missed; residue met | all rows met (6.02 ns) | mirror_tau 7.35 ns, missed; residue met |
| clkgen | all rows met (t_d 4.20 ns) | all rows met (4.17 ns) | all rows met (4.32 ns) | all rows met (4.38 ns) |
| resolve | met, 3.47 ns; decision slack 0.70 ns | met, 2.99 ns; 1.15 ns | met, 3.52 ns; 0.76 ns | met, 3.13 ns; 1.23 ns |

The decision slack at every crossing is now over the 0.5 ns that the decision_slack row holds at the three signoff corners. The missed crossing rows stay listed in `signoff/pending`.
