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

The comparator slice is drawn and extracted, and every column bench simulates the extracted slice, merged to one device per schematic device (section 3); every other block is simulated on its schematic. The table below carries every row of `signoff/tarcol.toml` with its limit, its value at each corner, its source and its status, and is written by `make datasheet_tables` from the whole signoff run that it names. A row judged on mismatch samples gives the mean +/- 3 sigma of its ten samples. The datasheet (`doc/datasheet.rst`, section 4) holds the same tables.

<!-- results: begin, written by tools/datasheet_tables.py -->
Every row of the configuration, from the CI run of README section 7. A blank corner is one at which the row is not judged.

Main function:

| Parameter | Limit | tt | ss | ff | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| 64-cycle write-and-MAC pattern, codes right, extracted slice, 20 MS/s | 64 | 64 |  |  |  | schematic with tarcol_slice extracted | met |
| 64-cycle write-and-MAC pattern, codes right at every corner, 20 MS/s | 64 | 64 | 64 | 64 |  | schematic with tarcol_slice extracted | met |
| power averaged over the pattern | at most 2.4 | 1.238 |  |  | mW | schematic with tarcol_slice extracted | met |

Thresholds and trim:

| Parameter | Limit | tt | ss | ff | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| trim search converges (1) at every corner | at least 1 | 1 | 1 | 1 |  | schematic with tarcol_slice extracted | met |
| comparator-four threshold after trim | +/-0.15 | -0.0293 | -0.005861 | -0.05273 | LSB | schematic with tarcol_slice extracted | met |
| threshold 1 (2.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | 0.0094 +/- 0.0679 | 0.0234 +/- 0.0938 | -0.0281 +/- 0.0798 | LSB | schematic with tarcol_slice extracted | met |
| threshold 2 (3.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | 0.028 +/- 0.140 | 0.037 +/- 0.199 | 0.000 +/- 0.120 | LSB | schematic with tarcol_slice extracted | met |
| threshold 3 (4.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | 0.028 +/- 0.224 | 0.028 +/- 0.234 | 0.009 +/- 0.188 | LSB | schematic with tarcol_slice extracted | met |
| threshold 4 (5.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | 0.0094 +/- 0.0949 | 0.000 +/- 0.120 | -0.0187 +/- 0.0798 | LSB | schematic with tarcol_slice extracted | met |
| threshold 5 (6.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | 0.042 +/- 0.165 | 0.042 +/- 0.212 | 0.023 +/- 0.187 | LSB | schematic with tarcol_slice extracted | met |
| threshold 6 (7.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | 0.037 +/- 0.266 | 0.023 +/- 0.311 | 0.019 +/- 0.204 | LSB | schematic with tarcol_slice extracted | met |
| threshold 7 (8.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | 0.052 +/- 0.250 | 0.028 +/- 0.224 | 0.028 +/- 0.204 | LSB | schematic with tarcol_slice extracted | met |
| trim codes of the mismatch samples, mean +/- 3 sigma inside the DAC's span | 1 to 14 | 7.40 +/- 2.10 | 7.10 +/- 2.63 | 7.40 +/- 2.10 |  | schematic with tarcol_slice extracted | met |
| largest threshold error after trim with no mismatch, 0.012 LSB bisection bins | +/-0.05 | -0.0293 | -0.01758 | -0.05274 | LSB | schematic with tarcol_slice extracted | missed |

Comparator and blocks:

| Parameter | Limit | tt | ss | ff | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| 0.1 LSB overdrive resolved after the end of reset, both polarities | at most 8 |  | 3.494 |  | ns | schematic with tarcol_slice extracted | met |
| X and XB at the end of reset, share of VDD | at most 0.1 | 1.675e-07 | 1.956e-08 | 2.157e-06 |  | schematic | met |
| Y and YB at the end of reset, share of VDD | at least 0.9 | 1 | 1 | 1 |  | schematic | met |
| CKC and CKL edges, slice 7 against slice 1, on the wire estimate | at most 50 | 9.9 | 8.8 | 10.6 | ps | schematic with tarcol_slice extracted | met |
| unit cell current at the trim point | 7.76 to 8.24 | 8.019 |  |  | uA | schematic with tarcol_slice extracted | met |
| sink VDS - VDSAT with 9 units in the column | at least 50 | 288.3 | 230.6 | 364.1 | mV | schematic with tarcol_slice extracted | met |
| weight written and read back | at least 1 | 1 | 1 | 1 |  | schematic with tarcol_slice extracted | met |
| COL time constant at 2 units | at most 7 | 6.785 | 6.019 | 7.353 | ns | schematic with tarcol_slice extracted | missed |
| COL residue 23 ns after a 9 to 2 unit step | +/-0.2 | 0.1148 | 0.07743 | 0.1465 | LSB | schematic with tarcol_slice extracted | met |
| reference current rises with every trim code | at least 1 | 1 | 1 | 1 |  | schematic with tarcol_slice extracted | met |
| largest DAC step | at most 1.8 | 1.423 | 1.42 | 1.421 | % | schematic with tarcol_slice extracted | met |
| VBR 200 ns after an MSB trim step | +/-0.02 | 0.006329 | 0.003557 | 0.01246 | LSB | schematic with tarcol_slice extracted | met |
| VBR at the evaluation after a 0 to 7 code step | +/-0.03 | 0.01839 | 0.0228 | 0.01392 | LSB | schematic with tarcol_slice extracted | met |
| VBR at the evaluation after a 7 to 0 code step | +/-0.03 | -0.01954 | -0.02352 | -0.01545 | LSB | schematic with tarcol_slice extracted | met |
| slice X at the end of reset, share of VDD | at most 0.1 | 2.877e-07 | 1.666e-07 | 3.643e-06 |  | schematic with tarcol_slice extracted | met |
| slice XB at the end of reset, share of VDD | at most 0.1 | 5.592e-07 | 4.342e-07 | 3.285e-06 |  | schematic with tarcol_slice extracted | met |
| slice Y at the end of reset, share of VDD | at least 0.9 | 1 | 1 | 1 |  | schematic with tarcol_slice extracted | met |
| slice YB at the end of reset, share of VDD | at least 0.9 | 1 | 1 | 1 |  | schematic with tarcol_slice extracted | met |
| wrong decisions of one slice over column codes 0 to 7 | at most 0 | 0 | 0 | 0 |  | schematic with tarcol_slice extracted | met |
| largest abs(S - COL) over column codes 0 to 7 | at most 200 | 153.1 | 175.2 | 155.3 | mV | schematic with tarcol_slice extracted | met |
| abs(S - COL) at the slice's own trip current | at most 30 | 16.95 | 21.15 | 4.116 | mV | schematic with tarcol_slice extracted | met |
| slice trip point against its reference, systematic | +/-0.05 | 0.003913 | 0.04297 | -0.04296 | LSB | schematic with tarcol_slice extracted | met |
| slice trip point spread, copy leg and comparator | at most 0.09 | 0.05755 (sigma) |  |  | LSB | schematic with tarcol_slice extracted | met |
| CKL falls t_d after CKC rises, budget 4 ns | 3 to 5 | 4.223 | 4.817 | 3.996 | ns | schematic with tarcol_slice extracted | met |
| CKL rises within 1 ns of CKC falling | at most 1 | 0.2811 | 0.3727 | 0.2163 | ns | schematic with tarcol_slice extracted | met |

Model, logic and flow:

| Parameter | Limit | tt | ss | ff | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| largest gap between model and transistor thresholds | at most 0.1 | 0.02344 | 0.02344 | 0.02344 | LSB | model vs schematic with tarcol_slice extracted | met |
| self-checking trim bench around the model, failed checks | at most 0 | 0 |  |  |  | RTL | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  |  |  | RTL | met |
| clock period closed by the flow (100 MHz) | at most 10 | 10 |  |  | ns | placed and routed | met |
| on-chip variation derate applied, early and late | at least 5 | 5 |  |  |  | placed and routed | met |
| worst setup slack over the slow and fast corners | at least 0 | 1.717 |  |  | ns | placed and routed | met |
| worst hold slack over the slow and fast corners | at least 0 | 0.1262 |  |  | ns | placed and routed | met |
| detailed-route violations | at most 0 | 0 |  |  |  | placed and routed | met |
| largest DAC step in the model's ladder table | at most 1.8 | 1.418 |  |  | % | schematic with tarcol_slice extracted | met |
| the model's reference rises with every trim code | at least 1 | 1 |  |  |  | schematic with tarcol_slice extracted | met |

Stretch:

| Parameter | Limit | tt | ss | ff | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| 64-cycle pattern at 40 MS/s, extracted slice | 64 | 17 |  |  |  | schematic with tarcol_slice extracted | missed |
| threshold1_stretch | +/-0.35 | 0.0094 +/- 0.0679 | 0.0234 +/- 0.0938 | -0.0281 +/- 0.0798 | LSB | schematic with tarcol_slice extracted | met |
| threshold2_stretch | +/-0.35 | 0.028 +/- 0.140 | 0.037 +/- 0.199 | 0.000 +/- 0.120 | LSB | schematic with tarcol_slice extracted | met |
| threshold3_stretch | +/-0.35 | 0.028 +/- 0.224 | 0.028 +/- 0.234 | 0.009 +/- 0.188 | LSB | schematic with tarcol_slice extracted | met |
| threshold4_stretch | +/-0.35 | 0.0094 +/- 0.0949 | 0.000 +/- 0.120 | -0.0187 +/- 0.0798 | LSB | schematic with tarcol_slice extracted | met |
| threshold5_stretch | +/-0.35 | 0.042 +/- 0.165 | 0.042 +/- 0.212 | 0.023 +/- 0.187 | LSB | schematic with tarcol_slice extracted | met |
| threshold6_stretch | +/-0.35 | 0.037 +/- 0.266 | 0.023 +/- 0.311 | 0.019 +/- 0.204 | LSB | schematic with tarcol_slice extracted | met |
| threshold7_stretch | +/-0.35 | 0.052 +/- 0.250 | 0.028 +/- 0.224 | 0.028 +/- 0.204 | LSB | schematic with tarcol_slice extracted | met |
<!-- results: end -->

Every threshold row and every stretch threshold row is met at every corner, with the same mismatch samples as the CI runs before the sweeps moved to 10 MS/s and to the same digits. The rows still missed in that run, threshold_nominal and mirror_tau at ff, were in `signoff/pending` with their reasons. mirror_tau has since been met by the copy legs and followers of the design notes, section 1.13 (3.99, 3.53 and 4.32 ns at tt, ss and ff in `signoff sim` of the mirror bench on the drawn slice), and left that list. The threshold figures above predate those legs; with them, the thresholds bench's ten samples at ss (`signoff sim`) put threshold 7 at -0.266 to +0.312 LSB and met every threshold and stretch threshold row there, and tt and ff were not run with samples. The real-number model's thresholds lie within one 0.023 LSB bin of the transistor column's at code 8 at every corner (datasheet, section 7).

The column also runs at 40 MS/s with CLK high for 7.5 ns (datasheet, section 3). The project rows step_40msps (the code step sequence of `bench/step.sp` in test mode, 14 of 14), pattern_40msps_long (the 64-cycle pattern, 64 of 64) and resolve_40msps (Y and YB apart before CKC falls, 0.01 LSB from the trip point, at ss) hold it, with the slice's mirror nodes resized to settle in the 17.5 ns low phase and COL's time constant brought to 3.5 to 4.4 ns (design notes, sections 1.13 and 1.14). The planted fault slice_recovery_undone gives the mirror nodes their earlier sizes, and the step row must catch it. With the 50 % clock, the locked stretch row pattern_40msps reads 62 of 64 at tt and stays in `signoff/pending`.

The drawn slice is judged alone in `signoff/slice.toml`, extracted with its capacitances, with the output latch and the other blocks of the resolve bench as schematics around it. In the CI run of section 7 it ended SIGNOFF PASS: DRC found no error, LVS matched, the planted layout fault was caught, resolve_slice read 3.53 ns at ss, the decision came 1.00, 1.28 and 0.84 ns before CKL fell at tt, ss and ff, sinkp and sinkn differed by 0.0718 fF, and LU.b and the wide-metal spacing rules found no violation. The slice measures 14,562 um2.

Five more patterns, seeds 1 to 5 of the pattern generator, were run at 20 MS/s by `make -k -j2 pattern_seeds` on the commit "Say where the output latch's length and wiring come from, and record the seeds' table on the wiring alone", two runs at a time on this machine. The table below gives the codes right of 64 in each run with its user CPU time.

| Seed | tt_27C_1v20 | ss_n40C_1v14 | ff_85C_1v26 |
|---|---|---|---|
| 1 | 64 of 64 (266 CPU-s) | 64 of 64 (269 CPU-s) | 64 of 64 (267 CPU-s) |
| 2 | 64 of 64 (261 CPU-s) | 64 of 64 (291 CPU-s) | 64 of 64 (279 CPU-s) |
| 3 | 64 of 64 (246 CPU-s) | 64 of 64 (250 CPU-s) | 64 of 64 (228 CPU-s) |
| 4 | 64 of 64 (247 CPU-s) | 64 of 64 (262 CPU-s) | 64 of 64 (265 CPU-s) |
| 5 | 64 of 64 (319 CPU-s) | 64 of 64 (323 CPU-s) | 64 of 64 (248 CPU-s) |

Every run finished and read every code right. On the commit before the output latch's longer devices, with its wiring estimate alone, seed 3 stopped on a time step too small at tt (798.0 ns) and at ff (3196.4 ns) and the other 13 runs read 64 of 64. The cause and both attempts are in the design notes, section 1.15.

## 3 Setting up and running

The main job runs the 64-cycle pattern on the whole column at typical, with the installed kit:

```
make pattern CORNER=tt_27C_1v20
```

A user's pattern runs the same way from another seed of the generator or from a vector file:

```
make pattern SEED=3 CORNER=ss_n40C_1v14
make pattern VECTORS=my_pattern.vec
```

A vector file has the format of `bench/pattern.vec`, one line a cycle: cycle number, the row written, the bit written, 1 if the cycle is scored, the expected code, then IN1 to IN7. `tools/pattern.py` refuses a file with an unparsed line or a wrong field count, a row outside 1 to 7, a level other than 0 or 1, no scored cycle, a scored cycle that reads a row before it is written, or an expected code that the written rows do not give. It writes the vectors, the deck and a signoff configuration (bench `user_pattern`) into `build/pattern/NAME` (`seed_N`, or the vector file's name), and the run goes into a folder of the corner's name beside them. The committed bench is left as it is. `make -k -j2 pattern_seeds` runs seeds 1 to 5 at tt, ss and ff, two runs at a time, and prints the table of section 2.

The tests of the project's own code (pattern generator and checker, threshold and LSB measurement, kit rule script, column model, trim controller testbench):

```
make test
```

`.ci/run` installs what it uses, builds the controller from source, runs `make test`, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`. `make layout` draws the slice into `build/layout/tarcol_slice.gds` with KLayout and the kit's PCells (`make build` does so too), and `make plots` renders `doc/tarcol_slice.png` from it. `make pex` (part of `make build`) runs `signoff extract signoff/slice.toml tarcol_slice`, which matches the drawn slice against its schematic and writes Magic's extracted netlist, then `tools/merge_parallel.py`, which leaves out the dummies and merges each device's parallel fingers back into one device with every wiring capacitor kept, into `build/pex/tarcol_slice.spice`; the column benches simulate that netlist (design notes, section 1.6). Each bench also has its own make target (`make srlatch`, `make cell`, `make mirror`, `make ladder`, `make slice`, `make clkgen`, `make resolve`, `make pattern`, `make thresholds`), run at `CORNER`. `make rules` measures LU.b and the wide-metal spacing rules on the drawn slice (`build/layout/tarcol_slice.gds`) with `$PYTHON_EXE`, which has the klayout module.

The real-number model of the column (`model/tarcol_column.sv`, Icarus) reads its currents, gains, offsets and times from a parameters file given with `+params=FILE`. The model bench (`tools/model_bench.py`, a command bench of `signoff/tarcol.toml`) simulates the blocks at its corner (cells, replica and always-on sink into the input mirror; the ladder at all 32 codes and its settling after an MSB step; each slice alone on the mirror and ladder at code 8, bisected through the pad), writes the parameters, sweeps the model in Icarus through the pad as the thresholds bench does, sweeps the transistor column at code 8 in the same run, and prints the largest gap in LSB (datasheet, section 7). `make model_params` runs it at tt and writes `model/params_tt_27C_1v20.txt`, which the trim controller's testbench reads; `make model_spreads` runs its block simulations on ten mismatch samples and writes `model/spreads_tt_27C_1v20.txt` (about 700 CPU-s). `make trim_yield` runs the controller's search and a pad sweep in 0.01 LSB bins on 1,000 seeded mismatch draws of the model with those two files, and writes `build/yield/trim_yield.txt` and one row a draw in `build/yield/trim_yield_draws.csv`; `make trim_yield YIELD_FIRST=N YIELD_DRAWS=1` runs draw N again alone.

`make flow` places and routes the trim controller with the kit's stock OpenROAD flow (`flow/run.sh`, `$FLOW_HOME`, platform ihp-sg13g2) at 100 MHz with the slow and fast Liberty and a 5 % derate, into `build/flow/`; the flow bench runs it and `tools/flow_figures.py` reads the period, derate, worst setup and hold slack over both corners and the detailed-route violations from the flow's own reports. The flow's `make lvs` fails as installed and is not used.

`make plots` draws the slice's picture and the datasheet's plots (`tools/plots.py`, which needs matplotlib) from a whole signoff run's folder (`SIGNOFF_RUN`, default `build/signoff/tarcol`), and `make datasheet_tables` writes `doc/characteristics.rst` and this README's results table from it; `RUN_NAME` names the run in both.

## 4 Tools

The project needs ngspice 45 with OSDI and XSPICE (d_cosim with Icarus), Icarus Verilog 13, Python 3 with NumPy, GNU make, KLayout 0.30 (for the slice's layout; signoff also uses it with Magic and netgen), OpenROAD-flow-scripts with Yosys and OpenROAD at `$FLOW_HOME` (for the trim controller's flow), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make plots` also needs matplotlib, which CI does not use. `signoff run signoff/tarcol.toml` judges every row of the specification and of the project's own configuration. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 5 Measurement methods

The LSB is the mean of the seven sink devices' drain currents, read directly at the column's operating point with three groups of cells selected (1 to 3, 4 to 6, then 7 with 1 and 2), each with the replica, so that COL sits at comparator four's trip current in every reading. PAD's voltage is never forced. A threshold is the PAD current at which its comparator toggles, bisected over +/-0.75 LSB about its nominal value with 2 pF on PAD, into 0.047 LSB bins in mismatch samples, 0.012 LSB bins after trim in nominal runs, and 0.023 LSB bins at code 8 in the model bench. The bisection starts in the middle half of the window and goes on into an outer quarter only when every answer pointed there, so a threshold within 0.375 LSB of nominal takes one step fewer than a bisection of the whole window, in the same bins. The sweeps run CLK at 10 MS/s. T is read and the pad set 15 ns after the rising clock edge, once the output latches hold the decision, and each step is judged on the next conversion, so COL has 93 ns to settle before the decision it is judged by, as with two conversions at 20 MS/s (design notes, section 1.9). The sweep waits two conversions after enabling the pad, which shares its charge with COL. Its error is that current over the LSB less (j - 0.5). The pad current follows its set value through a 2 ns RC, as a source meter's output slews. The decks integrate with the trapezoidal rule at reltol 1e-3, and the sweeps cap the time step at 10 ns while the co-simulated search keeps 1 ns (design notes, section 1.9). A deck that stops with "timestep too small" (one Newton attempt gone to NaN in a long step across the CKL edge) is run again with gear, then with gear at trtol 2.5, and the run prints a note naming the retry; any other simulator failure, or a stop in every retry, fails the run. A sweep that stops keeps the trips it finished, and its retries sweep only the rest. Every trip is printed behind a guard that ends the deck, with a sweep_stopped_at line, when the last time point falls short of the read time, because a stopped ngspice deck goes on printing figures from stale vectors (design notes, section 1.4).

The three decks of a run (LSB, search, sweep) are separate ngspice processes with one seed, and the kit draws mismatch per device in netlist order, so the column is the first instance of each. Each deck prints VBN, VBP and the seven sink currents at the operating point with every IN low, and the run fails when they differ by more than 20 uV or 0.01 %; the run's note gives the largest difference. `make thresholds_double_hold CORNER=...` runs a nominal run that also sweeps the trimmed thresholds twice in nine steps (0.003 LSB bins), with one conversion a step and with two, and fails when they differ by more than 0.01 LSB.

The trim search runs the SystemVerilog controller in ngspice through d_cosim, its outputs driven into the column through kit buffers. The controller runs at 50 MHz with SETTLE = 10, which gives the same 200 ns wait for VBR as SETTLE = 20 at 100 MHz. Its clock is a digital node driven by an XSPICE oscillator, and the deck sets ngspice's time-step tolerance for XSPICE devices back to the analog default. After the search the searched code and HALF are applied through kit buffers for the sweeps, as the host's load restores them, so the sweeps run without the co-simulation. The thresholds before trim (code 8) are swept by the model bench at each corner.

Two kit rules are measured on the drawn slice by `tools/kit_rules.py`, with the layers and derived areas of the kit's KLayout deck. For LU.b an N+ area is Activ outside pSD, nSD block, NWell and PWell block, and a substrate tie is contacted P+ Activ (Activ in pSD) outside NWell and PWell block. An N+ area fails when any part of it lies more than 20 um from every tie, measured as a Euclidean distance. The kit's deck is more lenient, because it fails only an area lying wholly outside every tie grown by 20 um in 0.5 um steps with bevelled corners, and it counts P+ Activ without a contact as a tie. A wide line is what remains of a metal after shrinking and growing it by half the width limit. A gap fails when it is under the space limit and the wide line's side beside it runs past the run limit, where touching pieces of that side form one run. The limits are given in the following table.

| Rule | Layers | Space under | Width above | Run above |
|---|---|---|---|---|
| M1.e | Metal1 | 0.22 um | 0.3 um | 1 um |
| Mn.e | Metal2 to Metal5 | 0.24 um | 0.39 um | 1 um |
| M1.f, Mn.f | Metal1 to Metal5 | 0.6 um | 10 um | 10 um |
| TM2.bR | TopMetal2 (wide line outside IND) | 5 um | 5 um | 50 um |

Given the slice's netlist as extracted by signoff (`--netlist`), the script fails unless the layout's gate area (GatPoly over Activ) is within 0.5 % of the sum of w times l in that netlist, so the figures belong to the extracted slice.

## 6 Run times

CPU times are user CPU on this machine, one ngspice process to a core (`set num_threads=1`). The table below gives each bench's CPU time in the CI run of section 7: the thresholds and model benches from their runs' own notes, the deck benches from the wall time of each run's deck with one process to a core, and the flow from its log's wall time.

| Bench | Runs | CPU time | Per run |
|---|---|---|---|
| thresholds | 30 samples and 3 nominal runs | 9,111 CPU-s | 254 to 373 CPU-s a sample (one sample's search retried), 315 to 323 CPU-s a nominal run |
| pattern | 4 (20 MS/s at each corner, 40 MS/s at tt) | about 1,200 CPU-s | about 300 CPU-s |
| slice | 3 corners and 10 samples at tt | about 1,050 CPU-s | about 80 CPU-s |
| model | 3 | 542 CPU-s | 177 to 184 CPU-s (block decks, the model in Icarus, the column sweep at code 8) |
| ladder | 3 | about 360 CPU-s | about 120 CPU-s |
| mirror | 3 | about 290 CPU-s | about 95 CPU-s |
| clkgen | 3 | about 160 CPU-s | about 55 CPU-s |
| clkskew | 3 | about 130 CPU-s | about 40 CPU-s |
| cell, srlatch, resolve | 7 | about 140 CPU-s | |
| flow | 1 | 93 s of wall time | ORFS with NUM_CORES = 2 |
| planted faults of the column | 3 | 171 s of wall time | the model bench again at tt for the ladder fault |
| `signoff run signoff/slice.toml` | 1 | about 70 s of wall time | |

Every thresholds run found its code in 39 polls. The search deck of the ss sample of seed 10 stopped on a time step too small and was finished by its trapezoidal retry (design notes, section 1.9). The whole signoff run took 13,407 CPU-s and 1,928 s of wall time on 8 cores in that run, and 12,463 CPU-s and 1,763 s in the confirming run of section 7, against about 12,000 CPU-s (what a 2-core machine allows in CI's 120 minutes) and the 30 minutes aimed at; the aim is met in one run and missed by 12 % in the other, so it stays listed in `signoff/pending` (ci_cpu). The cuts made and tried are in the design notes, sections 1.6 and 1.9. `make trim_yield` took 47 CPU-s and `make model_spreads` about 700 CPU-s outside CI.

## 7 CI

The whole of `.ci/run` was run on a clean clone of the committed design (commit "Guard every poll of the co-simulated search") with an empty HOME on this machine's 8 cores. It exited 0 after 1,969 s of wall time and 13,453 CPU-s in all; the signoff runs took 1,928 s and 13,407 CPU-s (user and system time of the children, as `.ci/run` prints them). `signoff run signoff/slice.toml` ended SIGNOFF PASS and `signoff run signoff/tarcol.toml` SIGNOFF OPEN: 47 of 49 rows passed, and what failed was mirror_tau at ff (7.35 ns) and threshold_nominal at ff (-0.053 LSB), both on `signoff/pending`. The three planted faults of the column (the trim controller reading after one edge, the SR latch's pull-up gate, the wide ladder step device) and the layout fault of the slice were caught. The commits after it change only documents, the generated tables and plots of this run, the model's tt parameters written again by `make model_params` (their timing figures follow the clock wire estimate; the thresholds figures are unchanged), and one table group of `tools/datasheet_tables.py`.

A second whole `.ci/run` on a clean clone of the next commit ("Write the datasheet as numbered sections"), which changed only what the previous paragraph names, exited 0 after 1,800 s of wall time and 12,505 CPU-s in all (signoff runs 1,763 s and 12,463 CPU-s), with the same verdicts, the same two failed rows on `signoff/pending` and every planted fault caught; the same ss sample's search was finished by its trapezoidal retry. The two runs differ by 7 % in CPU time on the same benches.

The commit after that run makes the model bench take its supply from SIGNOFF_VDD or fail, where it wrote NaN before, and lets its test share one parameters parser; it changes no figure.

Two earlier whole runs are not the final figures. One, on the commit before the clock wire estimate of 110 fF, exited 0 in 2,687 s and 17,422 CPU-s with the same verdicts, while other simulations shared the machine. The next, on the commit with the estimate, failed: the search deck of the ss sample of seed 10 stopped on a time step too small and then waited on the co-simulated controller until signoff's 40-minute limit, which the search's stop guard now prevents (design notes, section 1.9).

## 8 Crossings

`make -k -j2 crossings` runs each block's shortest bench once at the crossings of the specification's ranges, outside CI, through `signoff/crossings/tarcol_crossings.toml` (the column's configuration with four more corners): slow and cold at the high supply (ss_n40C_1v26), fast and hot at the low supply (ff_85C_1v14), ss devices with bcs resistors and capacitors (ss_n40C_1v14_bcs) and ff devices with wcs (ff_85C_1v26_wcs). The logs land in `build/crossings/`. The srlatch and cell rows come from runs before the slice was redrawn, of blocks that have not changed since; the other rows come from `make -k -j3 crossing_ladder crossing_mirror crossing_clkgen crossing_resolve crossing_slice` on the committed netlists with the redrawn slice extracted (xmk at 3 uA, VBP's 7.8 pF) and every other block on its schematic. The mirror row comes from `signoff sim` of the mirror bench at each crossing with the slice drawn to the copy legs and followers of the design notes, section 1.13, and the slice row from `signoff sim` of the slice bench at each crossing, without mismatch samples, on the slice drawn to sections 1.13 and 1.14.

| Bench | ss_n40C_1v26 | ff_85C_1v14 | ss_n40C_1v14_bcs | ff_85C_1v26_wcs |
|---|---|---|---|---|
| srlatch | all rows met | all rows met | all rows met | all rows met |
| cell | all rows met | all rows met | cell_current 7.746 uA, below the tt-only 7.76 uA limit, as at ss_n40C_1v14 where the row does not apply; others met | all rows met |
| slice (no samples) | slice_trip +0.051 LSB, missed by one 0.008 LSB bin; others met (S - COL at the trip 10.2 mV) | all rows met (slice_trip -0.043 LSB, 8.5 mV) | all rows met (+0.020 LSB, 19.7 mV) | all rows met (-0.004 LSB, 1.5 mV) |
| ladder | all rows met (kick 0.0229 and -0.0237 LSB) | all rows met (0.0143 and -0.0157 LSB) | all rows met (0.0249 and -0.0256 LSB) | all rows met (0.0124 and -0.0136 LSB) |
| mirror | all rows met (mirror_tau 3.46 ns) | all rows met (4.37 ns) | all rows met (3.53 ns) | all rows met (4.31 ns) |
| clkgen | all rows met (t_d 4.20 ns) | all rows met (4.17 ns) | all rows met (4.32 ns) | all rows met (4.38 ns) |
| resolve | met, 3.47 ns; decision slack 0.70 ns | met, 2.99 ns; 1.15 ns | met, 3.52 ns; 0.76 ns | met, 3.13 ns; 1.23 ns |

The decision slack at every crossing is now over the 0.5 ns that the decision_slack row holds at the three signoff corners. The slice row of the table comes from the slice drawn for 40 MS/s (design notes, sections 1.13 and 1.14). With set E alone the slice bench had read slice_trip +0.059 LSB at ss_n40C_1v26 and -0.059 LSB at ff_85C_1v14. The missed crossing row stays listed in `signoff/pending`.
