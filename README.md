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
| power averaged over the pattern | at most 2.4 | 1.476 |  |  | mW | schematic with tarcol_slice extracted | met |
| code step sequence in test mode, codes right, CLK high 7.5 ns | 14 | 14 | 14 | 14 |  | schematic with tarcol_slice extracted | met |
| 64-cycle write-and-MAC pattern at 40 MS/s, CLK high 7.5 ns, extracted slice | 64 | 64 | 64 | 64 |  | schematic with tarcol_slice extracted | met |

Thresholds and trim:

| Parameter | Limit | tt | ss | ff | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| trim search converges (1) at every corner | at least 1 | 1 | 1 | 1 |  | schematic with tarcol_slice extracted | met |
| comparator-four threshold after trim | +/-0.15 | -0.01758 | -0.005862 | 0.005858 | LSB | schematic with tarcol_slice extracted | met |
| threshold 1 (2.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | -0.0094 +/- 0.0949 | 0.014 +/- 0.129 | -0.0094 +/- 0.0949 | LSB | schematic with tarcol_slice extracted | met |
| threshold 2 (3.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | 0.000 +/- 0.267 | 0.014 +/- 0.350 | 0.000 +/- 0.250 | LSB | schematic with tarcol_slice extracted | met |
| threshold 3 (4.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | -0.052 +/- 0.222 | -0.052 +/- 0.241 | -0.052 +/- 0.178 | LSB | schematic with tarcol_slice extracted | met |
| threshold 4 (5.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | -0.0094 +/- 0.0679 | 0.0094 +/- 0.0679 | 0.0000 +/- 0.0994 | LSB | schematic with tarcol_slice extracted | met |
| threshold 5 (6.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | -0.009 +/- 0.257 | -0.005 +/- 0.326 | -0.009 +/- 0.220 | LSB | schematic with tarcol_slice extracted | met |
| threshold 6 (7.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | -0.033 +/- 0.374 | -0.037 +/- 0.425 | -0.038 +/- 0.345 | LSB | schematic with tarcol_slice extracted | met |
| threshold 7 (8.5 units) error after trim, mean +/- 3 sigma | +/-0.5 | -0.009 +/- 0.257 | -0.005 +/- 0.305 | -0.005 +/- 0.212 | LSB | schematic with tarcol_slice extracted | met |
| trim codes of the mismatch samples, mean +/- 3 sigma inside the DAC's span | 1 to 14 | 6.70 +/- 2.85 | 6.70 +/- 3.75 | 6.50 +/- 2.92 |  | schematic with tarcol_slice extracted | met |
| largest threshold error after trim with no mismatch, 0.012 LSB bisection bins | +/-0.05 | -0.0293 | 0.005865 | 0.02929 | LSB | schematic with tarcol_slice extracted | met |

Comparator and blocks:

| Parameter | Limit | tt | ss | ff | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| 0.1 LSB overdrive resolved after the end of reset, both polarities | at most 8 |  | 2.257 |  | ns | schematic with tarcol_slice extracted | met |
| X and XB at the end of reset, share of VDD | at most 0.1 | 1.675e-07 | 1.956e-08 | 2.157e-06 |  | schematic | met |
| Y and YB at the end of reset, share of VDD | at least 0.9 | 1 | 1 | 1 |  | schematic | met |
| CKC and CKL edges, slice 7 against slice 1, on the wire estimate | at most 50 | 10.1 | 8.8 | 10.6 | ps | schematic with tarcol_slice extracted | met |
| unit cell current at the trim point | 7.76 to 8.24 | 7.974 |  |  | uA | schematic with tarcol_slice extracted | met |
| sink VDS - VDSAT with 9 units in the column | at least 50 | 246.3 | 194.9 | 317.9 | mV | schematic with tarcol_slice extracted | met |
| weight written and read back | at least 1 | 1 | 1 | 1 |  | schematic with tarcol_slice extracted | met |
| COL time constant at 2 units | at most 7 | 3.847 | 3.404 | 4.183 | ns | schematic with tarcol_slice extracted | met |
| COL residue 23 ns after a 9 to 2 unit step | +/-0.2 | -0.004017 | -0.002822 | -0.003908 | LSB | schematic with tarcol_slice extracted | met |
| COL residue 17.5 ns after a 9 to 2 unit step, the 40 MS/s settle phase | +/-0.2 | -0.0002923 | -0.008929 | 0.01153 | LSB | schematic with tarcol_slice extracted | met |
| reference current rises with every trim code | at least 1 | 1 | 1 | 1 |  | schematic with tarcol_slice extracted | met |
| largest DAC step | at most 1.8 | 1.422 | 1.42 | 1.421 | % | schematic with tarcol_slice extracted | met |
| VBR 200 ns after an MSB trim step | +/-0.02 | 0.005795 | 0.003177 | 0.01177 | LSB | schematic with tarcol_slice extracted | met |
| VBR at the evaluation after a 0 to 7 code step | +/-0.03 | 0.003951 | 0.005621 | 0.001592 | LSB | schematic with tarcol_slice extracted | met |
| VBR at the evaluation after a 7 to 0 code step | +/-0.03 | -0.005594 | -0.0078 | -0.002851 | LSB | schematic with tarcol_slice extracted | met |
| slice X at the end of reset, share of VDD | at most 0.1 | 2.071e-07 | 1.735e-08 | 4.384e-06 |  | schematic with tarcol_slice extracted | met |
| slice XB at the end of reset, share of VDD | at most 0.1 | 2.301e-07 | 2.578e-08 | 4.981e-06 |  | schematic with tarcol_slice extracted | met |
| slice Y at the end of reset, share of VDD | at least 0.9 | 1 | 1 | 1 |  | schematic with tarcol_slice extracted | met |
| slice YB at the end of reset, share of VDD | at least 0.9 | 1 | 1 | 1 |  | schematic with tarcol_slice extracted | met |
| wrong decisions of one slice over column codes 0 to 7 | at most 0 | 0 | 0 | 0 |  | schematic with tarcol_slice extracted | met |
| largest abs(S - COL) over column codes 0 to 7 | at most 200 | 161.4 | 191.3 | 144.1 | mV | schematic with tarcol_slice extracted | met |
| abs(S - COL) at the slice's own trip current | at most 30 | 17.22 | 19.7 | 1.53 | mV | schematic with tarcol_slice extracted | met |
| slice trip point against its reference, systematic | +/-0.05 | 0.003903 | 0.01954 | -0.003903 | LSB | schematic with tarcol_slice extracted | met |
| slice trip point spread, copy leg and comparator | at most 0.09 | 0.08179 (sigma) |  |  | LSB | schematic with tarcol_slice extracted | met |
| CKL falls t_d after CKC rises, budget 4 ns | 3 to 5 | 4.224 | 4.818 | 3.997 | ns | schematic with tarcol_slice extracted | met |
| CKL rises within 1 ns of CKC falling | at most 1 | 0.2812 | 0.373 | 0.2163 | ns | schematic with tarcol_slice extracted | met |
| Y and YB VDD/2 apart before CKC falls, 0.01 LSB from the trip, 40 MS/s with 7.5 ns high | at least 0 |  | 4.605 |  | ns | schematic with tarcol_slice extracted | met |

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
| 64-cycle pattern at 40 MS/s, extracted slice | 64 | 62 |  |  |  | schematic with tarcol_slice extracted | missed |
| threshold1_stretch | +/-0.35 | -0.0094 +/- 0.0949 | 0.014 +/- 0.129 | -0.0094 +/- 0.0949 | LSB | schematic with tarcol_slice extracted | met |
| threshold2_stretch | +/-0.35 | 0.000 +/- 0.267 | 0.014 +/- 0.350 | 0.000 +/- 0.250 | LSB | schematic with tarcol_slice extracted | missed |
| threshold3_stretch | +/-0.35 | -0.052 +/- 0.222 | -0.052 +/- 0.241 | -0.052 +/- 0.178 | LSB | schematic with tarcol_slice extracted | met |
| threshold4_stretch | +/-0.35 | -0.0094 +/- 0.0679 | 0.0094 +/- 0.0679 | 0.0000 +/- 0.0994 | LSB | schematic with tarcol_slice extracted | met |
| threshold5_stretch | +/-0.35 | -0.009 +/- 0.257 | -0.005 +/- 0.326 | -0.009 +/- 0.220 | LSB | schematic with tarcol_slice extracted | met |
| threshold6_stretch | +/-0.35 | -0.033 +/- 0.374 | -0.037 +/- 0.425 | -0.038 +/- 0.345 | LSB | schematic with tarcol_slice extracted | missed |
| threshold7_stretch | +/-0.35 | -0.009 +/- 0.257 | -0.005 +/- 0.305 | -0.005 +/- 0.212 | LSB | schematic with tarcol_slice extracted | met |
| code step sequence in test mode, codes right, 50 % clock | 14 | 14 |  |  |  | schematic with tarcol_slice extracted | met |
| power averaged over the pattern at 40 MS/s, CLK high 7.5 ns | at most 2.4 | 1.615 |  |  | mW | schematic with tarcol_slice extracted | met |
<!-- results: end -->

Every binding row is met at every corner in the CI run of section 7, on the slice drawn for 40 MS/s (design notes, sections 1.13 and 1.14), and mirror_tau and threshold_nominal, missed at ff before, are met too. Two stretch threshold rows are missed: threshold6_stretch at every corner (-0.407, -0.462 and -0.383 LSB at tt, ss and ff) and threshold2_stretch at ss (+0.364 LSB). They were met before the slice was redrawn, with other mismatch draws, and stand in `signoff/pending` (stretch_thresholds; design notes, section 1.14). slice_offset reads 0.082 LSB sigma against 0.09. The real-number model's thresholds lie within one 0.023 LSB bin of the transistor column's at code 8 at every corner (datasheet, section 7).

The column also runs at 40 MS/s with CLK high for 7.5 ns (datasheet, section 3). The project rows step_40msps (the code step sequence of `bench/step.sp` in test mode, 14 of 14), pattern_40msps_long (the 64-cycle pattern, 64 of 64) and resolve_40msps (Y and YB apart before CKC falls, 0.01 LSB from the trip point, at ss) hold it, with the slice's mirror nodes resized to settle in the 17.5 ns low phase and COL's time constant brought to 3.5 to 4.4 ns (design notes, sections 1.13 and 1.14). The planted fault slice_recovery_undone gives the mirror nodes their earlier sizes, and the step row must catch it. With the 50 % clock, the locked stretch row pattern_40msps reads 62 of 64 at tt and stays in `signoff/pending`.

The drawn slice is judged alone in `signoff/slice.toml`, extracted with its capacitances, with the output latch and the other blocks of the resolve bench as schematics around it. In the CI run of section 7 it ended SIGNOFF PASS: DRC found no error, LVS matched, the planted layout fault was caught, resolve_slice read 2.28 ns at ss, the decision came 2.12, 2.53 and 1.89 ns before CKL fell at tt, ss and ff, sinkp and sinkn differed by 0.0216 fF, and LU.b and the wide-metal spacing rules found no violation. The slice measures 16,308 um2 (135.45 by 120.40 um), 12 % more than before, because xmk's two 16 um fingers lengthen row b.

Five more patterns, seeds 1 to 5 of the pattern generator, were run at 20 MS/s by `make -k -j8 pattern_seeds` on the commit of the CI run of section 7, eight runs at a time on this machine. The table below gives the codes right of 64 in each run, or where it stopped, with the run's user CPU time.

| Seed | tt_27C_1v20 | ss_n40C_1v14 | ff_85C_1v26 |
|---|---|---|---|
| 1 | 64 of 64 (253 CPU-s) | 64 of 64 (265 CPU-s) | 64 of 64 (265 CPU-s) |
| 2 | 64 of 64 (254 CPU-s) | 64 of 64 (251 CPU-s) | 64 of 64 (270 CPU-s) |
| 3 | 64 of 64 (259 CPU-s) | stopped at 1649.4 ns, time step too small (130 CPU-s) | 64 of 64 (288 CPU-s) |
| 4 | 64 of 64 (314 CPU-s) | 64 of 64 (304 CPU-s) | 64 of 64 (311 CPU-s) |
| 5 | 64 of 64 (312 CPU-s) | 64 of 64 (320 CPU-s) | 64 of 64 (311 CPU-s) |

Every run that finished read every code right. Seed 3 at ss stopped 4.4 ns after a rising clock edge, while the comparators decide, so it is a listed miss (`signoff/pending`, pattern_seeds); ngspice named node in1, only the first node of the NaN report; the failing attempt ran away on output latch 1's stack node nt while both its devices were off (design notes, section 1.15). On the earlier slice with the output latch's longer devices all 15 runs had read 64 of 64, and with its wiring estimate alone seed 3 had stopped at tt (798.0 ns) and at ff (3196.4 ns).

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

A vector file has the format of `bench/pattern.vec`, one line a cycle: cycle number, the row written, the bit written, 1 if the cycle is scored, the expected code, then IN1 to IN7. `tools/pattern.py` refuses a file with an unparsed line or a wrong field count, a row outside 1 to 7, a level other than 0 or 1, no scored cycle, a scored cycle that reads a row before it is written, or an expected code that the written rows do not give. It writes the vectors, the deck and a signoff configuration (bench `user_pattern`) into `build/pattern/NAME` (`seed_N`, or the vector file's name), and the run goes into a folder of the corner's name beside them. The committed bench is left as it is. `make -k -j2 pattern_seeds` runs seeds 1 to 5 at tt, ss and ff, two runs at a time (`-j8` on an idle 8-core machine), and prints the table of section 2.

The tests of the project's own code (pattern generator and checker, threshold and LSB measurement, kit rule script, column model, trim controller testbench):

```
make test
```

`.ci/run` installs what it uses, builds the controller from source, runs `make test`, runs `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending`. `make layout` draws the slice into `build/layout/tarcol_slice.gds` with KLayout and the kit's PCells (`make build` does so too), and `make plots` renders `doc/tarcol_slice.png` from it. `make pex` (part of `make build`) runs `signoff extract signoff/slice.toml tarcol_slice`, which matches the drawn slice against its schematic and writes Magic's extracted netlist, then `tools/merge_parallel.py`, which leaves out the dummies and merges each device's parallel fingers back into one device with every wiring capacitor kept, into `build/pex/tarcol_slice.spice`; the column benches simulate that netlist (design notes, section 1.6). Each bench also has its own make target (`make srlatch`, `make cell`, `make mirror`, `make ladder`, `make slice`, `make clkgen`, `make resolve`, `make pattern`, `make thresholds`), run at `CORNER`, and `make wakeup` runs the pattern from a supply ramp (datasheet, section 3). `make rules` measures LU.b and the wide-metal spacing rules on the drawn slice (`build/layout/tarcol_slice.gds`) with `$PYTHON_EXE`, which has the klayout module.

The real-number model of the column (`model/tarcol_column.sv`, Icarus) reads its currents, gains, offsets and times from a parameters file given with `+params=FILE`. The model bench (`tools/model_bench.py`, a command bench of `signoff/tarcol.toml`) simulates the blocks at its corner (cells, replica and always-on sink into the input mirror; the ladder at all 32 codes and its settling after an MSB step; each slice alone on the mirror and ladder at code 8, bisected through the pad), writes the parameters, sweeps the model in Icarus through the pad as the thresholds bench does, sweeps the transistor column at code 8 in the same run, and prints the largest gap in LSB (datasheet, section 7). `make model_params` runs it at tt and writes `model/params_tt_27C_1v20.txt`, which the trim controller's testbench reads; `make model_spreads` runs its block simulations on ten mismatch samples and writes `model/spreads_tt_27C_1v20.txt` (about 700 CPU-s). `make trim_yield` runs the controller's search and a pad sweep in 0.01 LSB bins on 1,000 seeded mismatch draws of the model with those two files, and writes `build/yield/trim_yield.txt` and one row a draw in `build/yield/trim_yield_draws.csv`; `make trim_yield YIELD_FIRST=N YIELD_DRAWS=1` runs draw N again alone.

`make flow` places and routes the trim controller with the kit's stock OpenROAD flow (`flow/run.sh`, `$FLOW_HOME`, platform ihp-sg13g2) at 100 MHz with the slow and fast Liberty and a 5 % derate, into `build/flow/`; the flow bench runs it and `tools/flow_figures.py` reads the period, derate, worst setup and hold slack over both corners and the detailed-route violations from the flow's own reports. The flow's `make lvs` fails as installed and is not used.

`make plots` draws the slice's picture and the datasheet's plots (`tools/plots.py`, which needs matplotlib) from a whole signoff run's folder (`SIGNOFF_RUN`, default `build/signoff/tarcol`), and `make datasheet_tables` writes `doc/characteristics.rst` and this README's results table from it; `RUN_NAME` names the run in both.

## 4 Tools

The project needs ngspice 45 with OSDI and XSPICE (d_cosim with Icarus), Icarus Verilog 13, Python 3 with NumPy, GNU make, KLayout 0.30 (for the slice's layout; signoff also uses it with Magic and netgen), OpenROAD-flow-scripts with Yosys and OpenROAD at `$FLOW_HOME` (for the trim controller's flow), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `make plots` also needs matplotlib, which CI does not use. `signoff run signoff/tarcol.toml` judges every row of the specification and of the project's own configuration. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 5 Measurement methods

The LSB is the mean of the seven sink devices' drain currents, read directly at the column's operating point with three groups of cells selected (1 to 3, 4 to 6, then 7 with 1 and 2), each with the replica, so that COL sits at comparator four's trip current in every reading. PAD's voltage is never forced. A threshold is the PAD current at which its comparator toggles, bisected over +/-0.75 LSB about its nominal value with 2 pF on PAD, into 0.047 LSB bins in mismatch samples, 0.012 LSB bins after trim in nominal runs, and 0.023 LSB bins at code 8 in the model bench. The bisection starts in the middle half of the window and goes on into an outer quarter only when every answer pointed there, so a threshold within 0.375 LSB of nominal takes one step fewer than a bisection of the whole window, in the same bins. The sweeps run CLK at 10 MS/s. T is read and the pad set 15 ns after the rising clock edge, once the output latches hold the decision, and each step is judged on the next conversion, so COL has 93 ns to settle before the decision it is judged by, as with two conversions at 20 MS/s (design notes, section 1.9). The sweep waits two conversions after enabling the pad, which shares its charge with COL. Its error is that current over the LSB less (j - 0.5). The pad current follows its set value through a 2 ns RC, as a source meter's output slews. The decks integrate with the trapezoidal rule at reltol 1e-3, and the sweeps cap the time step at 10 ns while the co-simulated search keeps 1 ns (design notes, section 1.9). A deck that stops with "timestep too small" (one Newton attempt gone to NaN in a long step across the CKL edge) is run again with gear, then with gear at trtol 2.5, and the run prints a note naming the retry; any other simulator failure, or a stop in every retry, fails the run. A sweep that stops keeps the trips it finished before the stop, and its retries sweep only the rest; a trip printed after the transient started again (a resume after a stop before the first read does that) is not kept (design notes, section 1.9). Every trip is printed behind a guard that ends the deck, with a sweep_stopped_at line, when the last time point falls short of the read time, because a stopped ngspice deck goes on printing figures from stale vectors (design notes, section 1.4).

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

CPU times are user CPU on this machine, one ngspice process to a core (`set num_threads=1`). The table below gives each bench's CPU time in the CI run of section 7: the thresholds and model benches from their runs' own notes, the deck benches from the wall time of each run's folder, with up to eight runs side by side, so those figures are upper bounds.

| Bench | Runs | CPU time | Per run |
|---|---|---|---|
| thresholds | 30 samples and 3 nominal runs | 6,103 CPU-s | 160 to 442 CPU-s (one sample's sweep retried) |
| pattern | 7 (20 MS/s at each corner, 40 MS/s with CLK high 7.5 ns at each corner, 40 MS/s with the 50 % clock at tt) | about 1,710 CPU-s | about 245 CPU-s |
| slice | 3 corners and 10 samples at tt | about 1,010 CPU-s | about 78 CPU-s |
| step | 4 (CLK high 7.5 ns at each corner, 50 % clock at tt) | about 410 CPU-s | about 100 CPU-s |
| model | 3 | 353 CPU-s | 108 to 123 CPU-s (block decks, the model in Icarus, the column sweep at code 8) |
| ladder | 3 | about 360 CPU-s | about 120 CPU-s |
| mirror | 3 | about 290 CPU-s | about 97 CPU-s |
| clkgen | 3 | about 160 CPU-s | about 52 CPU-s |
| clkskew | 3 | about 130 CPU-s | about 42 CPU-s |
| cell, srlatch, resolve | 8 | about 190 CPU-s | resolve at ss twice (20 and 40 MS/s) |
| planted faults of the column | 4 | 192 s of wall time | the model bench again at tt for the ladder fault, the slice rebuilt and the step bench at each corner for slice_recovery_undone |
| `signoff run signoff/slice.toml` | 1 | about 100 s of wall time | |

The thresholds runs took a third less than in the CI runs before, from the sweeps' 10 ns step cap and the trapezoidal rule (design notes, section 1.9), which paid for the step bench, the six more pattern runs at 40 MS/s and the new fault. The whole signoff run took 11,530 CPU-s and 1,739 s of wall time on 8 cores, within the 12,000 CPU-s that a 2-core machine allows in CI's 120 minutes, so ci_cpu left `signoff/pending` then. The same benches took 17,991 and 16,986 CPU-s in the two later runs of section 7 on slower cores, and ci_cpu stands there again. The earlier CI runs took 13,407 and 12,463 CPU-s; the cuts made and tried are in the design notes, sections 1.6 and 1.9. `make trim_yield` took 47 CPU-s and `make model_spreads` about 700 CPU-s outside CI, both on the design before the slice was drawn for 40 MS/s.

## 7 CI

The whole of `.ci/run` was run on a clean clone of the committed design (commit "Write the model's tt parameters again from the slice drawn for 40 MS/s") with an empty HOME on this machine's 8 cores. It exited 0 after 1,791 s of wall time and 11,596 CPU-s in all; the signoff runs took 1,739 s and 11,530 CPU-s (user and system time of the children, as `.ci/run` prints them). `signoff run signoff/slice.toml` ended SIGNOFF PASS and `signoff run signoff/tarcol.toml` SIGNOFF PASS: all 53 rows passed, and the stretch rows missed (pattern_40msps, threshold2_stretch, threshold6_stretch) gate nothing and stand in `signoff/pending`. The four planted faults of the column (the trim controller reading after one edge, the SR latch's pull-up gate, the wide ladder step device, the slice's mirror nodes at their earlier sizes) and the layout fault of the slice were caught. The sweep deck of the ss sample of seed 1 stopped on a time step too small and was finished by its gear retry. The commits after it change only documents, `signoff/pending`'s reasons, the generated tables and plots of this run, one table group of `tools/datasheet_tables.py`, and `tools/plots.py`, which now needs `--run` for a folder without report.json; `make test` passed on the last of them.

A later whole run of `.ci/run`, on a clean clone of the commit "Correct the datasheet's ladder settling, wake-up time and model trim yield" with an empty HOME on this machine's 8 cores and nothing else running, exited 0 after 2,782 s of wall time. Both configurations ended SIGNOFF PASS, every row read the same value as in the tables of section 2, and the same faults were caught. Its signoff runs took 2,725 s and 17,991 CPU-s, against about 12,000, although that commit adds no bench to them. On the same machine, quiet, the tt runs of the pattern bench (`signoff sim signoff/tarcol.toml pattern --corner tt_27C_1v20`, three runs side by side) took 981 CPU-s, about 327 CPU-s a run against about 244 in the run above, so the machine's cores are slower. The last whole run, on a clean clone of the commit "Score each pattern cycle in one place and write the wake-up run as another user pattern" under the same conditions, exited 0 after 2,640 s with the same verdicts, row values and faults caught; its signoff runs took 2,577 s and 16,986 CPU-s, of which the 33 thresholds runs took about 9,100 s and the 7 pattern runs about 2,600 s (each run's first to last file time, one thread a run on 8 busy cores; longest run a thresholds sample at 633 s). ci_cpu stands in `signoff/pending` again.

One earlier whole run on this slice, on the commit before the tie rails of row b were extended, failed: DRC and rules_lub found the N+ area beyond 20 um of a tie, so the slice's layout fault could not be told apart, and the ss thresholds rows read up to 0.87 LSB because a stopped sweep kept a restarted run's trips (design notes, sections 1.9 and 1.14). Its signoff runs took 12,241 CPU-s while other simulations shared the machine.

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
