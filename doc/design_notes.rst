.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

====================
TARCOL design notes
====================

1 Failures and fixes
====================

Each entry records a failure met in simulation, its cause and the fix taken.
Figures name the bench and corner of the run that showed them. All runs are
on the schematic.

1.1 Weight cell
---------------

Switching the sink off kicked VBN
   Turning the unit sink fully off moved VBN by about 1 mV through the sink's
   gate charge, and VBN took about 150 ns to recover. The mirror bench at tt
   read -0.24 LSB after a 9 to 2 step and +1.26 LSB after a 2 to 9 step.
   The cell now steers its sink current to a VDD dump when it is off, so the
   sink always conducts.

A smaller kick remained through the sink's overlap capacitance
   About 2.4 fF of gate-drain overlap per cell coupled a 0.16 V drain swing
   into VBN, a 0.35 % reference shift 180 ns later. A 0.5u/0.5u dump device
   now parks the sink drain near COL's trim-point voltage, and the VBN
   filter capacitance was raised from 1.35 pF to 9.6 pF. The kick is now
   0.2 mV.

Cells ran 3.7 % high at the trim point
   The bias diode sits at a VDS of 0.42 V and the sinks near 0.58 V, and the
   long sink's output conductance is 0.22 of its current per volt. The bias
   diode was widened to 4.13u, giving 8.02 uA per cell at tt (cell bench).

The series switch dropped too much
   A 1u switch dropped 33 to 39 mV. It was widened to 2u, which drops 15 to
   17 mV over the corners.

1.2 Ladder
----------

The 25 pF MIM capacitor on VBR slowed trim settling
   With 25 pF of cap_cmim added, VBR was still 0.12 LSB off 200 ns after an
   MSB step (ladder bench, tt). The plan had not counted the reference gates,
   which already put about 22 pF on VBR (77 half-units and the diode). The
   MIM capacitor was left out, and VBR settles to 0.012 LSB at tt. This
   departs from the plan's 25 pF; the plan's settling target is kept.

The summing nodes' swing kicked the reference through VBP
   ladder_kick_up and ladder_kick_down read 0.042 and -0.039 LSB at ss,
   1.14 V, -40 C when the reference drains followed S. Attempt 1, the
   reference and ladder-diode cascodes, brought them to 0.031 and
   -0.033 LSB on the extracted column (ladder bench, ``signoff sim`` at ss),
   still over the 0.03 LSB rows. Saving VBR, VBP, VCAS and VBN through the
   0 to 7 step showed VBR rising by 0.34 mV over the 29 ns to the reading
   and VBP falling by 0.72 mV at once, then recovering over some 200 ns:
   each slice's follower output (node up) moves with COL, and its current
   source's gate-drain capacitance pulls VBP, whose change the ladder's
   sources pass into VBR. Attempt 2, 4 pF more on VCAS in a copy of the
   column, gave 0.0306 and -0.0324 LSB, so VCAS is not the path. Attempt 3,
   4 pF more from VBP to VDD in a copy, gave 0.0238 and -0.0250 LSB. The
   bias block's VBP capacitor is now 72 by 72 um of MIM (7.8 pF, 3.75 pF
   before): 0.0232 and -0.0243 LSB at ss (ladder bench, ``signoff sim``).

1.3 Comparator slice
--------------------

Wide single fingers
   The kit's model gives per-width currents that depend on finger width: an
   8u single-finger NMOS carries 13 % more than two 4u fingers at the same
   bias. Every wide device of the slice, and the reference groups and ladder
   diode, is split into fingers of at most 4 um, so ratios hold.

Unequal sink-node capacitance gave a 0.45 LSB offset
   The latch integrates the sink currents while both nodes fall, so the two
   sink nodes must carry equal capacitance. A dummy device matches the clamp
   mirror's output on the other side.

Mirror gates collapsed after large steps
   When a branch cut off, its mirror gate collapsed and took longer than the
   settle phase to recover, so one conversion after a large step decided
   wrongly even at 0.5 LSB overdrive. Small keep-alive currents now flow
   through every mirror diode, the mirrors are smaller and the followers run
   at 3 uA.

cgd had not recovered at ff after a step from code 7 to code 0
   The pattern at ff, 1.26 V, 85 C on the extracted column read T1 high in
   cycles 46 and 66, code 0 right after code 7 (62 of 64 codes right). With
   slice 1's nodes saved, both code-0 decisions after a code of 7 began
   with OUTP and OUTN within 0.04 V of each other 2 ns into evaluation, at
   tt as well (0.07 to 0.10 V, right). At code 7 the common-gate branch is
   off and xmk's 2 uA alone held cgd, 1.004 V; it had come down only to
   0.919 V of its 0.913 V by the decision. Doubling xmkn and xmkc alone (in
   a copy of the extracted netlist) did not help; doubling xmk did, with
   OUTP and OUTN 0.44 to 0.69 V apart at that time, but each microampere
   through xmd moves the trip, and more at ss than at ff. Balancing it
   with xmpr (I0 plus xmk's current), or with an equal sink on nd or on
   sinkp, left slice_trip spread 0.11 LSB or more over the corners, too
   wide for the +/-0.05 LSB row. xmk is now 6u/16u (3 uA) and xmpr 7.1u:
   slice_trip +0.004, +0.043 and -0.043 LSB at tt, ss and ff (slice bench
   on the redrawn slice, ``signoff sim``), the code-0 decisions of the ff
   copy 0.13 to 0.21 V apart 2 ns into evaluation, resolve_slice 3.56 ns
   and decision_slack 0.76 ns at least (``signoff run signoff/slice.toml``).

The clamp leaked at the trip point
   An early clamp design leaked 7 to 12 uA at the trip point, which with a
   12 % mirror gain error gave -0.46 LSB at ff. The clamp's onset was moved
   later, and its drain current is mirrored into OUTP so that its leakage
   reaches both latch nodes.

S follows COL only to about 40 mV at ss
   S - COL at the slice's own trip point is 26 mV at tt, 41 mV at ss and
   8 mV at ff (slice bench), against the plan's 30 mV. The PMOS follower
   that shifts COL up and the NMOS common-gate device drift apart over the
   corners, and width changes only move the whole window. A shift made from
   a device of the common-gate device's type is the next attempt. This is
   the first attempt at this figure.

Long-channel output conductance
   The 4u/8u half-unit gains about 16 % per volt of drain voltage. The
   reference legs sit at S, near COL, and the ladder diode at VBR, so a
   code-dependent error of about -0.1 LSB at threshold 7 after trim is
   expected. The thresholds bench at ss, 1.14 V, -40 C reads -0.12 LSB at
   threshold 6 and -0.16 LSB at threshold 7 after trim; with 10 mismatch
   samples at ss, mean - 3 sigma is -0.58 LSB and -0.74 LSB against the
   specification's 0.5 LSB (whole signoff run of the committed design).
   No change has been tried yet; a cascode on the reference legs, or a
   ladder diode biased at S's voltage, is the first attempt.

COL's time constant at ff
   mirror_tau (COL's time constant at 2 units, at most 7 ns) is missed at
   ff, 1.26 V, 85 C, where the diode's gm/ID is lowest. Attempt 1, shorter
   followers in the slice, took it from 7.85 to 7.35 ns (mirror bench, CI
   run of README section 7). COL's load is mostly the seven copy legs'
   gates (16u/1u each) beside the diode's own. Attempt 2, copy legs and
   input diode at l = 0.75 um in a copy of the netlists and of the merged
   extraction: 5.26 ns at ff and 4.32 ns at ss, but slice_trip at ff read
   -0.0508 LSB, one bisection bin past the row, with tt and ss unchanged
   at +0.004 and +0.043 LSB. Attempt 3, l = 0.85 um: 6.06 ns at ff, and
   slice_trip again -0.0508 LSB at ff (``signoff sim``, slice and mirror
   benches, no mismatch). The slice's trip spans 0.086 LSB over the corners
   against the row's 0.1, so the shorter copy leg waits for a slice whose
   trip moves less between ss and ff; mirror_tau stayed in signoff/pending
   with 7.35 ns. Section 1.13 gives the legs and followers that met it
   later, 4.32 ns at ff, with every slice row met.

1.4 Measurement
---------------

Bisection brackets must be checked
   A bisection whose range missed the trip reported a wrong trip point. The
   slice and resolve benches check both ends of the range and fail
   otherwise; the thresholds bench reports a threshold whose search ended in
   the window's last step.

The pad's capacitance needs the two-conversion hold
   Without the pad capacitance, the trip measured at the first conversion
   after a 3-unit step moved by less than 0.09 uA. With 2 pF on PAD it moved
   by 1.3 uA (0.16 LSB), which is COL settling through the pad. Each
   bisection step is therefore held for two conversions.

A planted controller fault gave no value instead of a failed row
   The logic bench exited 1 when a check failed, so signoff read the planted
   one-edge synchroniser fault as a bench that could not run, not as a row
   that went from pass to fail. The bench now runs as
   ``tests/trim/run.sh --figures`` under signoff: a complete log exits 0 and
   its counts of failed checks and unknown outputs are the rows' figures; a
   log that can't be read still exits 2. ``make test`` keeps the exit 1.

Post-trim sweeps stopped on a time step too small at PAD
   In three whole signoff runs, one post-trim sweep stopped with "timestep
   too small" at PAD: ff, 1.26 V, 85 C, sample 5, in threshold 7's
   bisection, and ss, 1.14 V, -40 C, nominal, in threshold 6's, twice. Each
   stop came 2 to 4 ns after a rising clock edge, with a time step of
   1.25e-21 s. First fix: a 1 Tohm shunt on every node; the ff deck then
   finished, the ss deck did not. Second fix: the pad current follows a
   control voltage through a 2 ns RC instead of stepping between two time
   points; the ss deck of the second run then finished in a repeat, but the
   third run stopped at ss again, 0.2 us later. All three stopped decks
   finished with trapezoidal integration, with the same thresholds as gear
   where both finished. The ramp stays, as a source meter slews.

   The stop is one Newton attempt whose solution became NaN. A nine-step
   sweep of the ss sample of seed 2 at trtol 20 stopped at 3.299 us, 4 ns
   after a rising clock edge, where CKL begins to fall and the last accepted
   steps were 0.25 to 0.34 ns long; it stopped at the same point in five
   runs, and one more stop point, which moves the time grid, let it through.
   With ngdebug set, ngspice reports every node as NaN from that attempt on,
   and each later attempt fails as well, so the step is cut by 8 until it
   reaches delmin, which is 1e-11 of the 1 ns maximum step. The printed
   1.25e-21 s is delmin/8, and the node named is the last one that failed an
   ordinary convergence test, so neither points at the cause. The kit's PSP
   model has no voltage limiting, and a single device gives no finite
   current with a terminal near 1e5 V, which a Newton iterate on a weakly
   held node can reach in a long step; the device was not found, as PSP
   raises thousands of invalid-operation flags in normal running.
   Trapezoidal integration stopped the same way on that deck at 3.849 us.
   The deck finished with gear at the default trtol (396 CPU-s), with a
   1 Tohm shunt (378 CPU-s) and at trtol 2.5 (519 CPU-s), all with the same
   seven thresholds. A deck that stops is now run again with gear at trtol
   2.5, then with trapezoidal integration, and the run prints a note naming
   the retry and fails when every retry stops. A stopped deck's log goes on
   printing trip figures from stale vectors, which the bench never reads,
   because it fails on the stop message first.

A retried sweep ran again from the start
   The whole-deck retry of a stopped post-trim sweep ran every threshold
   again, and in the CI run of README section 7 the ss sample 1, whose sweep
   stopped in threshold 5's bisection, ran out of the bench's time in its
   retries. A stopped sweep now keeps the trips it
   finished, and its retries sweep only the rest, with the searched code
   applied as in the first deck. The first version took the trips to keep
   from the log alone, but a stopped deck goes on printing trips from the
   vectors it had: on the same ss sample (``signoff sim``) the sweep stopped at
   2.999 us in threshold 7's bisection, went on to print a stale trip 7, and
   the retry was given nothing to sweep. Each trip is
   now preceded by a guard that ends the deck with a sweep_stopped_at line
   when the last time point falls short of the read time, and no trip after
   that line is kept. tests/test_thresholds.py runs the guard in ngspice on
   a deck whose transient ends before its second read.

The three decks of a thresholds run held three different columns
   The LSB, search and sweep decks of one sample ran as three ngspice
   processes with one seed, but placed 23, 26 and 24 kit buffers ahead of
   the column. The kit draws mismatch per device in netlist order, so each
   deck held another draw: in one ss sample VBN and VBP read 0.457781 V and
   0.525867 V in the search deck and 0.457045 V and 0.527220 V in the sweep
   deck. Every sampled threshold figure before this fix trimmed one column
   and swept another, which is most of what had been put down to the
   reference half-units' output conductance at thresholds 6 and 7. The
   column is now the first instance of every deck. Each deck prints VBN,
   VBP and the seven sink currents at the operating point with every IN low
   (the LSB deck from an operating point at reltol 1e-6, the transient decks
   from their initial solution), and the run fails when they differ by more
   than 20 uV or 0.01 %. On ss, seed 2, the three decks then agreed to the
   printed digit (VBN 0.458913 V, VBP 0.524595 V). An operating point ahead
   of the transient could not be used: Icarus refuses to restart the
   co-simulated controller, and ngspice then skipped the run's stop points.

One conversion per later bisection step was not enough
   With the pad set just after each decision, two conversions for a
   threshold's first step and one for each later step moved thresholds 2, 3
   and 6 of the ss sample of seed 2 by one 0.047 LSB bin against two
   conversions for every step, while four and two conversions agreed with
   two for every step. The cost of a sweep is not in proportion to its
   conversions either: 42 conversions took 209 CPU-s against 243 CPU-s for
   70. Every step holds two conversions, now counted from just after the
   decision, which gives COL 93 ns instead of 79 ns before the next one.
   Nine-step sweeps (0.003 LSB bins) of the same sample with two and with
   four conversions a step gave all seven thresholds equal to the printed
   digit (standalone sweep decks at ss, 1.14 V, -40 C, seed 2, code 7 with
   HALF).

Enabling the pad moved threshold 1
   With PADEN high the pad, idle near 0.82 V with 2 pF, shares its charge
   with COL at the start of threshold 1's bisection. On the ss sample of
   seed 2 the sweep that set the pad just before the falling edge read
   threshold 1 at 4.086 uA, and the sweep that waits four conversions after
   enabling the pad, with its current at threshold 1's nominal value, read
   3.343 uA in 0.003 LSB bins: 0.095 LSB apart. Thresholds 2 to 7 of the two
   sweeps agreed within the older sweep's 0.047 LSB bins. Every sampled
   threshold-1 figure before this fix carries that error.

Threshold-7 error budget at ss
   Threshold 7 sits at 8.5 units; the trim scales every reference by the
   error it finds at comparator four (5.5 units), so an error of comparator
   four reaches threshold 7 times 8.5/5.5 = 1.55, and an additive error of
   the always-on sinks times 8.5/5.5 - 1 = 0.55. The kit draws VT with
   sigma 3.9 mV um (NMOS) and 2.2 mV um (PMOS) over the square root of WL,
   and the current factor with 0.5 % um and 0.33 % um. gm/ID at ss, 1.14 V,
   -40 C, code 6, from an operating point of the column deck (merged
   extraction): 10.8 per volt for a cell sink (4u/4u, 7.67 uA), 6.9 for the
   copy leg and the input diode (16u/1u, 65 uA), 10.7 for a reference
   half-unit (4u/8u). The comparator's own term is what the slice bench's
   trip spread (0.059 LSB sigma at ss, 10 samples, ``signoff sim``) leaves
   after its copy leg and reference group.

   The copy-leg row is counted again for the 10u/0.8u legs of section 1.13.
   A scratch ngspice deck holds one leg, diode-connected, at the kit's ss
   models, 1.14 V and -40 C, and copies of it at the same gate voltage
   with 4 nm more width and 2 nm more length. Slice 7's leg at 68 uA
   (gm/ID 6.00 per volt) gives 0.045 LSB at threshold 7, and slice 4's at
   44 uA (gm/ID 7.43 per volt), times 8.5/5.5, gives 0.053 LSB, so the row
   is 0.070 LSB. The same count gives 0.056 LSB for 16u/1u legs. The
   earlier 0.046 took slice 4's leg at slice 7's gm/ID and left out the
   length and width terms.

   ==================================================  =================
   Source                                              Sigma at T7 (LSB)
   ==================================================  =================
   Systematic (nominal run at ss, mean, not a sigma)   -0.018
   Copy legs, slice 7 and slice 4 scaled (10u/0.8u)    0.070
   Comparator four scaled (latch and class-AB stage)   0.072
   Comparator seven (latch and class-AB stage)         0.047
   DAC residue scaled (1.42 % step, HALF, uniform)     0.035
   Cells 1 to 3 with the replica against the mean      0.022
   Always-on sinks                                     0.008
   Reference ratio, 17 half-units against 11           0.024
   Root sum of squares                                 0.121
   ==================================================  =================

   Mean plus 3 sigma is then about 0.38 LSB, under the 0.5 LSB row and
   over the 0.35 LSB stretch row. With the 16u/1u legs and the earlier
   count it was 0.34 LSB. The largest term is comparator four's
   own offset scaled by 1.55; a smaller slice offset is the way to the
   stretch row, and it stays at 0.057 to 0.059 LSB sigma on the extracted
   slice against the 0.035 LSB aimed at. Beside it, the 10 ss samples of
   the CI run of README section 7 put threshold 7 at -0.196 to +0.252 LSB
   (mean +/- 3 sigma, 0.047 LSB bins), a sigma of about 0.075 LSB.

The SR latch's race at 40 MS/s
   With CLK high for 6.25 ns at 40 MS/s, CKL is low for only about 1.8 ns
   at ss before CKC falls, because t_d is 4.82 ns there. An input too close
   to its threshold to decide before CKL falls is left to the SR latch's
   race, and a race still open when CKC falls leaves Y = YB = 1, so the
   output latch keeps the previous T. The clock taken for 40 MS/s is high
   for 7.5 ns, which leaves the race about 2.7 ns before CKC falls at ss.

   The resolve bench takes CLK's period and high time as parameters (tper
   and thigh, 50 ns and half of it by default). After the trip point it
   bisects three more steps, to 1/1024 of a unit, and runs one conversion
   0.08 uA (0.01 LSB) either side of it, each from the operating point with
   the output latch holding the opposite T. Its figure y_split_margin_ns is
   the lesser time from Y and YB first standing VDD/2 apart to CKC falling
   through VDD/2, and is printed only when T has taken the decision. Row
   resolve_40msps holds it at zero or more at ss with tper = 25 ns and
   thigh = 7.5 ns.

   The following table gives the bench's figures at ss, 1.14 V, -40 C on
   the merged extraction (``signoff sim signoff/tarcol.toml resolve``).

   ==============================  =========  ==========  ==================
   Clock                           time_ns    slack_ns    y_split_margin_ns
   ==============================  =========  ==========  ==================
   25 ns, 7.5 ns high              3.494      1.314       3.265
   25 ns, 6.25 ns high             3.494      1.314       2.031
   ==============================  =========  ==========  ==================

   At 0.01 LSB the comparator itself decided 4.22 ns after CKC rose, 0.59 ns
   before CKL fell, so at ss only inputs closer still are left to the race.
   Placed at the trip point itself (a copy of the deck), both conversions
   raced after CKL fell and settled the same way, 0.69 and 0.83 ns after it.
   At the default clock the bench's other figures are those of the deck
   before the change, to every printed digit: 3.18371 ns, 1.03103 ns and
   8.02439 uA at tt (``signoff sim signoff/tarcol.toml resolve``), and
   3.53188 ns and 1.27627 ns at ss in the slice's configuration (``signoff
   sim signoff/slice.toml resolve``). The five added conversions take a run
   at tt from 26 to about 33 CPU-s.

1.5 Trim controller and co-simulation
-------------------------------------

ngspice lowercases the controller's path
   A path with capitals in the d_cosim model line is lowercased, the
   controller never loads, ngspice prints two warnings and exits 0. The
   thresholds bench names the compiled controller relative to the run folder
   and fails the run on either warning.

The synchroniser test was not sensitive at first
   With the column clock at a fixed phase to the code changes, reading after
   one conversion edge gave right answers in steady state. The controller's
   testbench now sweeps the column clock's period, so that an early read
   gives wrong codes.

1.6 Simulation time
-------------------

The first pattern run took 13 CPU-minutes
   A pattern run at tt took about 11 CPU-s per conversion with 31 separate
   reference half-units per slice, a 0.1 ns maximum step and reltol 1e-4.
   The reference groups and the ladder diode are now one multi-finger device
   each, the column benches step at most 1 ns, and the column decks run at
   reltol 1e-3 where their measurements were shown to agree with 1e-4.

Logic events restart the analog step
   Each event of the co-simulated controller restarts the analog time step.
   At 100 MHz the trim search cost about 9.5 CPU-s per conversion. The
   thresholds bench runs the controller at 50 MHz with SETTLE = 10 (the same
   200 ns wait) and applies the searched code through kit buffers for the
   sweeps, as the host's load does, so the sweeps run without the
   co-simulation.

Ways tried to cut a thresholds sample's CPU time
   A mismatch sample costs one search deck and one five-step sweep deck,
   about 240 CPU-s each at ss on this machine. Measured on the ss sample of
   seed 2: a 5 ns maximum step took the sweep from 243 to 230 CPU-s, and
   trapezoidal integration to 229 CPU-s, with the same thresholds; neither
   is taken for so little. trtol 20 took it to 203 CPU-s with the same
   thresholds, but a nine-step sweep with it stopped on a time step too
   small that the same deck at the default trtol did not meet, and the
   search with trtol 20 ended on code 8 where the default ends on code 7,
   so it is not taken either. The search deck, in which ngspice cuts trtol
   to 1 for the co-simulated controller, now sets it back to the analog
   default of 7 (xtrtol): 237 CPU-s against about 260 CPU-s, with the same
   polls and code. Static lines held low share one kit buffer. Holding one
   conversion at the later bisection steps is described in section 1.4.

The controller's analog clock cost the search 40 % of its time
   The 50 MHz controller clock came from a pulse source through the input
   bridge, so the analog solver restarted at four breakpoints a period
   besides the column's own edges. With the clock a digital node from an
   XSPICE oscillator, the search deck of the ss sample of seed 2 took
   141 CPU-s against 237 CPU-s, with the same 39 polls. That search ended on
   code 8 with HALF against code 7 with HALF before, and so did the search
   with trtol 20. Both codes passed the controller's final check, which
   reads half a step to either side, so this sample's comparator-four
   threshold at code 8 lies close to the target and either code is a right
   answer within the DAC's resolution.

A sweep step bought nothing for most thresholds
   A bisection over the whole +/-0.75 LSB window spends its first step on
   telling the middle half from the outer quarters, while a sampled
   threshold lies within 0.375 LSB of nominal at more than 3 sigma. The
   sweep now bisects the middle half and goes on into an outer quarter, with
   one probe at the edge and the outer quarter's own bisection, only when
   every answer pointed there. The bins are those of the whole window. A
   sample's sweep takes 28 bisection steps instead of 35 when every
   threshold lies inside. tests/test_sweep.py holds thresholds inside, in the
   edge bin, in both outer quarters and beyond the window.

1.7 Slice layout
----------------

The slice is drawn by ``layout/tarcol_slice.py`` from the kit's PCells. Its
figures below come from ``signoff sim signoff/slice.toml resolve --corner
CORNER`` and ``signoff extract signoff/slice.toml tarcol_slice`` on the
extracted slice, unless a run is named.

The schematic's wire loads broke LVS
   LVS refuses capacitors that no layout draws. The slice's own estimates
   (cws, cwc, cwd, cwp, cwn) were removed from its schematic. The SR latch's
   schematic still holds cwx, cwxb, cwy and cwyb, so the slice's LVS stays
   open; with those four lines removed in a copy of the project, LVS
   matched.

The latch nodes carried 16 fF of wiring
   The first drawing put the latch in the sink and mirror rows and the SR
   latch two rows higher, joined by Metal4 spines across the slice. OUTP
   and OUTN carried 15.8 and 17.2 fF of wiring, 4.9 fF of it between them,
   and the decision at 0.1 LSB came 0.31 ns after CKL fell at ss and
   0.27 ns after at tt. Removing the OUTP and OUTN capacitors from that
   extracted netlist gave 1.15 ns of slack at ss, so those two nodes set the
   decision time, at about 0.12 ns per fF.

   Attempt 1: the latch and the SR latch moved into two rows of their own
   around one channel, in slots of one pitch so that the two rows' risers
   never meet, with 0.2 um wires. OUTP fell to 10.0 fF; the slack was
   -0.08 ns at ss and -0.10 ns at tt.

   Attempt 2: OUTP and OUTN on the channel's lowest tracks with a free track
   between them, the SR latch's VSS taps strapped to the tie rail so the
   channel lost a track, the facing rows offset by half a slot, and every
   top tap at the far end of its bar from the gate pad. OUTP fell to
   8.2 fF. A 6 um extension of OUTP's track then matched OUTN (8.63 against
   8.61 fF), because OUTP's risers are the shorter. The slack is 0.31 ns at
   ss, 0.15 ns at tt and -0.09 ns at ff; resolve is 3.75 ns at ss.

   The schematic alone, with no wire load on the slice, gives 1.07 ns at ss,
   0.72 ns at tt and 0.38 ns at ff (``--schematic``), so the row misses at ff
   whatever the layout adds. In a copy of the project the clock generator's
   three delay capacitors were grown from 3.6 um to 4.1 um and then to
   4.3 um square. At 4.1 um t_d reads 3.63 ns at ff and 4.81 ns at ss
   (clkgen bench) and the slack at ff 0.38 ns. At 4.3 um the slack is
   0.61 ns at ff and 1.03 ns at tt, resolve is unchanged (3.24 ns at ff,
   3.37 ns at tt), but t_d reads 5.13 ns at ss against clkgen_delay's 5 ns.
   A longer t_d that grows less from ff to ss is needed; the clock generator
   is unchanged here.

The sink nodes differed by 0.2 fF
   With the sink spines on the latch pair's own terminals, sinkp read
   0.196 fF above sinkn (sink_caps). The spines of S, COL, VSS and VDD
   cross the sinkp track left of the axis and nothing crossed the sinkn
   track. The sink spines now run 0.4 um either side of the axis, where
   every track they cross spans both, and each of those other spines has a
   twin across the axis, which reads 0.066 fF.

   With the sink mirrors at 3u/6u the sink mirror row grew by 8 um on each
   side, and the sinkp track reached the spines of S and down, which have no
   twin. sinkp read 0.122 fF above sinkn. The down spine was moved left of
   the sink tracks, which reads 0.072 fF. Moving the S spine as well gave
   0.042 fF but added 1.7 fF to S, so S still crosses the sinkp track.
   The drain areas and perimeters that the extracted netlist gives the two
   nodes' devices are equal (4.08 um2 and 27.4 um each), and so are OUTP's
   and OUTN's (1.70 um2 and 13.4 um).

The reference cascodes
   Each half-unit has a cascode of 4u/1u in one row between the reference
   rows and the bias row, and every reference dummy has a dummy cascode
   there. Slot 4i + j of that row holds the cascode of slot i in reference
   row j, so each group's cascodes share the references' centroid along the
   row. The half-units' drains (r1 to r16) now carry the reference rows'
   tracks and spines, and the ports D1 to D16 and VCAS are one channel above
   the cascodes. D16 carries 32.9 fF of wiring and r16 96.3 fF.

xmpr was off the 5 nm grid
   At 5.75u in three fingers each finger is 1.917 um wide, and the PCell's
   active, poly, contacts and Metal1 fell off the grid (DRC). xmpr is drawn
   as three single fingers of 1.915, 1.92 and 1.915 um, which netgen merges
   into 5.75u.

CKC coupled more into OUTN than into OUTP
   With CKC on the third track above OUTN's and the fifth above OUTP's, the
   extraction gave 1.196 fF from CKC to OUTN against 0.787 fF to OUTP.
   CKC's rising edge at the start of evaluation kicks OUTN the higher, and
   slice_trip read -0.082 LSB at ff against -0.043 LSB on the schematic
   (slice bench, ff, 1.26 V, 85 C, on both). A 0.409 fF capacitor from CKC
   to OUTP added to a copy of the extracted netlist moved it to -0.012 LSB.
   CKC now shares the track between OUTP's and OUTN's with clamp, and
   OUTP's balancing extension is 3.5 um instead of 6 um. CKC couples 1.754
   and 1.807 fF into OUTP and OUTN, which carry 9.105 and 9.101 fF, and
   slice_trip reads +0.004, +0.027 and -0.035 LSB at tt, ss and ff (slice
   bench on the merged extraction of section 1.6, no mismatch). The larger
   load on both latch nodes costs decision time: decision_slack reads
   0.504 ns at ff against 0.54 ns before, and resolve_slice 4.01 ns at ss
   against 3.87 ns (``signoff run signoff/slice.toml``).

The redrawn slice measures 120.95 by 118.40 um (14320 um2, 13150 um2
before). OUTP and OUTN keep 8.63 and 8.61 fF of wiring, because the latch
rows and their channel did not change. DRC, LVS and PEX pass, sink_balance
reads 0.072 fF and rules_lub and rules_wide_spacing read 0 (``signoff run
signoff/slice.toml --only drc,lvs,pex,faults``, ``signoff sim
signoff/slice.toml sink_caps`` and ``signoff sim signoff/slice.toml rules
--corner tt_27C_1v20``). The planted fault latch_tie_left_out is still
caught by LU.b. The schematic's wire loads (cws, cwc, cwd, cwp and cwn)
were left out of the netlist matched here. Resolve and decision_slack were
not run on the redrawn slice, because the resolve bench needs the changed
benches and ladder of the new circuit, so the slack figures above belong to
the earlier drawing.

1.8 Clock generator delay
-------------------------

The decision came too close to the fall of CKL
   With the drawn slice the decision at 0.1 LSB came 0.15 ns before CKL
   fell at tt, 0.31 ns at ss and 0.09 ns after it at ff (resolve bench,
   extracted slice). The clock generator then gave t_d of 3.51 ns at tt,
   4.06 ns at ss and 3.11 ns at ff (clkgen bench), a spread of 1.31 from ff
   to ss, while the decision spreads about 1.16. Its delay line was three
   long-channel inverters loaded by MIM capacitors. The MIM capacitors'
   corner is wcs at ss and bcs at ff, so a delay set by them gains about
   20 % from ff to ss beyond what the transistors add, and a longer line
   of the same kind passed 5 ns at ss before it reached enough slack at ff.

   The crossings of the range showed the same weakness in another form
   (resolve bench, crossings configuration, extracted slice). The slack was
   -0.17 ns at ss, 1.26 V, -40 C, where t_d falls with the higher supply
   while the decision hardly moves, -0.12 ns at ss with the bcs resistor
   and capacitor corners, and 0.40 ns at ff, 1.14 V, 85 C. A decision still
   open when CKL falls is cut short, so those negative readings understate
   the decision time. With CKL later the decision reads 3.70 ns at ss,
   1.26 V and 3.75 ns at ss with the bcs corners.

   A delay of a poly resistor and MIM capacitor alone would spread further,
   because both of their corners are wcs at ss. The column's bias lines are
   not ports of the clock generator, so a stage starved from VBP or VBN
   would have changed the column's ports. The delay is now shared between
   two kinds of stage whose corner errors partly offset each other. Two long-channel inverters carry
   MOS gate loads of both types, which follow the transistor corner alone
   and take nearly the same time at ss and ff, but lose about 15 % from
   1.14 to 1.26 V. An rppd resistor into MOS gates at the far end hardly
   moves with the supply, but follows the resistor's corner. No MIM
   capacitor is used.

   Attempt 1: gate loads of 0.8 um2 on the long-channel stages and a
   0.5 um by 56 um resistor. t_d read 4.20 ns at tt, 4.72 ns at ss and
   4.02 ns at ff (clkgen bench), and the slack 0.80, 0.93 and 0.75 ns
   (resolve bench, slice configuration). At the crossings t_d read 4.13,
   4.30, 4.40 and 4.35 ns (clkgen bench at ss 1.26 V, ff 1.14 V, ss with
   bcs, ff with wcs) and the slack 0.40, 1.17, 0.60 and 1.08 ns.

   Attempt 2, kept: gate loads of 0.5 um2 and a 0.5 um by 70 um resistor
   (about 36 kOhm), which gives the resistor a larger share, about half of
   t_d. The figures below come from signoff sim runs of the committed
   netlist, the resolve bench on the extracted slice.

   The following table gives t_d and the decision figures at the row's
   corners.

   ======================  =======  =======  =======
   Figure                  tt       ss       ff
   ======================  =======  =======  =======
   t_d (clkgen)            4.16 ns  4.73 ns  3.95 ns
   Reset lead (clkgen)     0.22 ns  0.29 ns  0.17 ns
   Resolve time            3.37 ns  3.75 ns  3.24 ns
   Decision slack          0.77 ns  0.94 ns  0.68 ns
   ======================  =======  =======  =======

   The following table gives the same figures at the crossings of the
   range, from the crossings configuration.

   =====================  ===========  ==========  ===========  ===========
   Figure                 ss, 1.26 V   ff, 1.14 V  ss, bcs      ff, wcs
   =====================  ===========  ==========  ===========  ===========
   t_d (clkgen)           4.20 ns      4.17 ns     4.32 ns      4.38 ns
   Reset lead (clkgen)    0.23 ns      0.20 ns     0.29 ns      0.17 ns
   Resolve time           3.70 ns      3.11 ns     3.75 ns      3.24 ns
   Decision slack         0.47 ns      1.03 ns     0.53 ns      1.11 ns
   =====================  ===========  ==========  ===========  ===========

   decision_slack is met at its three corners, and a whole signoff run of
   the slice's configuration passed with 0.68 ns at ff as its least slack.
   At ss, 1.26 V and -40 C the slack is 0.47 ns, under the 0.5 ns that
   the row asks at its own corners.
   The two ss crossings pull the resistor's share in opposite directions.
   A deck of the clock generator alone with the resolve bench's clock loads
   put t_d at both near 0.9 of its value at ss, 1.14 V, -40 C at the best
   share, so with t_d at ss held near 4.7 ns, under the 5 ns limit, neither
   crossing can gain much more.

The extracted slice tripled the cost of a thresholds sample
   The extraction splits every multi-finger device into its fingers, so the
   extracted slice carries 198 transistors and 266 capacitors against the
   schematic's 56 transistors (slice and SR latch), and the column about
   1,700 transistors against about 700. In the whole CI run started on the
   cascoded, extracted column, a tt mismatch sample of the thresholds bench
   took about 1,050 CPU-s (its note), against about 350 CPU-s for an ss
   sample on the schematic slice after the cuts above. At that rate the 33
   thresholds runs alone cost about 35,000 CPU-s, three times the 12,000
   CPU-s that a 2-core machine allows in CI's 120 minutes. Merging the
   extracted fingers back into one device per schematic device, with their
   wiring capacitance kept, is the next attempt; the figure stays in
   signoff/pending until then.

Merging the extracted fingers
   ``make pex`` now writes build/pex/tarcol_slice.spice from Magic's
   netlist through tools/merge_parallel.py: dummies with all four terminals
   on one net are left out, and fingers of one model, length and finger
   width that share gate, bulk and the two other nets (either way round)
   become one device with w, ng and the four diffusion figures summed. Every
   capacitor is kept. The extracted slice goes from 198 transistors to 57
   (22 dummies left out), the schematic's count. On the slice bench at ff,
   1.26 V, 85 C, before CKC was moved, slice_trip read -0.0820235 LSB on the
   merged netlist and -0.0820236 LSB on Magic's, in 99 CPU-s against about
   158 CPU-s. tests/test_merge_parallel.py holds a known netlist with
   reversed fingers, a dummy, and fingers that must not merge (another
   gate, another length).

Solver options do not cut the cost of a conversion
   A copy of the pattern deck at ff, 1.26 V, 85 C, cut to 12 conversions
   on the merged extraction, took 60 CPU-s: 2,757 equations, 1,959
   accepted and 423 rejected time points, 9,337 Newton iterations, and
   52.5 s of its 57.9 s of transient in loading the devices (``rusage
   all``), so the kit's PSP model, not the matrix, sets the cost. Each
   conversion holds about 40 time points in the nanosecond after the
   falling clock edge, about 60 around the rising edge and its decisions,
   and about 37 at the 1 ns maximum step. KLU as the linear solver took
   68 CPU-s; abstol 1e-10 took 62.7 s and with vntol 1e-5 59.5 s, with
   the same iteration count within 2 %; trtol 2 took 94 s and chgtol
   1e-15 106 s. None is taken. The thresholds bench's own figures with the
   merged extraction (``signoff sim`` at ss, 1.14 V, -40 C, its CPU notes):
   819 CPU-s for the nominal run (LSB, pre-trim sweep, search, seven-step
   post-trim sweep), 418 CPU-s for a mismatch sample, and 542 CPU-s for a
   sample whose sweep stopped and was finished by a retry. The search is
   about 41 conversions and a sample's sweep about 66, at about 4.5 CPU-s
   each.

1.9 Simulation time of the sweeps and the search
------------------------------------------------

The figures below were measured on copies of the thresholds bench's decks of
the CI run of the README, section 7 (ss, 1.14 V, -40 C, mismatch sample of
seed 3, merged extraction), three decks at a time on this machine, unless a
run is named.

Sweeps at 10 MS/s
   A sweep holds each bisection step until COL has settled (section 1.4).
   The deck with two conversions a step at 20 MS/s took 270 CPU-s. With
   CLK at 10 MS/s and one conversion a step, which leaves COL the same
   93 ns before the decision that is judged, it took 157 CPU-s and gave the
   same seven trips to the digit. One conversion a step at 20 MS/s took
   167 CPU-s but moved trips 1 and 4 by one 0.047 LSB bin, so it is not
   taken. The thresholds bench and the model bench now sweep at 10 MS/s.
   In a ``signoff sim`` of the thresholds bench at ss with two samples,
   beside three other runs, the nominal run read the same errors to the
   digit as the CI run, in 442 CPU-s against 706 CPU-s (the pre-trim sweep
   now runs in the model bench), and the samples took 379 and 367 CPU-s
   against 366 CPU-s in the CI run. The samples' sweep decks took 175 s of
   wall time against 202 s, while their search decks, which did not change,
   took 195 s against 161 s, so the machine ran about a fifth slower than
   in CI and a sample's sweep saves about a quarter.

A bisection step from the operating point costs more
   Each step as its own transient from the operating point at the pad's
   current (``tran`` after ``alter``), as the slice bench bisects, gives a
   settled COL without a hold. The seven trips agreed with the sweep's
   within a bin, but the 35 steps took 229 CPU-s, 6.5 CPU-s a step, because
   the column's operating point with gmin stepping costs more than a
   conversion.

The maximum step and the logic clock do not set the cost
   A 5 ns or 12 ns maximum time step took the sweep deck to 275 and
   276 CPU-s against 270 CPU-s. A 40 MHz controller clock whose edges come
   1 ns after the column clock's (SETTLE = 8) took the search to 197 CPU-s
   in 44 polls against 175 CPU-s in 39 polls, the same cost a poll. The
   search at 10 MS/s with a 25 MHz controller clock (SETTLE = 5) took
   162 CPU-s in 26 polls and found the same code; the 8 % is not taken,
   because it halves the controller's sampling of CLK's phases.

The settle wait cannot be shortened
   The search spends 1.4 us of its 2 us in the controller's 200 ns settle
   waits. The ladder bench, with the residue also read 100 ns after each
   MSB step, gave -0.034, -0.063 and -0.101 LSB at ss, tt and ff at
   threshold 7 against the 0.02 LSB that the 200 ns wait meets, so SETTLE
   stays at 200 ns.

Where a thresholds run spends its time
   The entries below come from ``signoff sim`` runs of the thresholds
   bench at tt and ss with two samples each, before and after the changes,
   and from their decks run again alone with ngspice's ``rusage``. Loading
   the devices, nearly all of it the PSP models' evaluation, took 85 to
   90 % of every deck's time, so a deck costs in proportion to its Newton
   iterations. The LSB deck took 7 to 8 CPU-s. In the tt sample of seed 1
   the search took 31,107 iterations over 6,345 accepted and 1,650
   rejected time points, and the five-step sweep 26,329 over 6,169 and
   1,240. About 110 of a conversion's points
   lie within 7 ns after its rising clock edge and 5 ns after its falling
   one, where the comparators decide and reset.

The 1 ns step cap filled the sweeps' quiet stretches
   ``.tran 1n 1`` caps the step at the 1 ns print step. Between the edges,
   80 ns of each 100 ns conversion, a sweep took 1 ns steps throughout,
   2,598 of the 6,169 points above. A sweep of thresholds 4 and 7 in
   0.012 LSB bins on the decks of that sample took 12,776 iterations with
   the 1 ns cap, 11,062 with 5 ns, 10,961 with 10 ns and 10,826 with
   20 ns, with equal trips. The sweeps now cap the step at 10 ns. The 5 ns
   and 12 ns caps above were judged by CPU time on the 20 MS/s deck, whose
   quiet stretches are half as long, with three decks at a time.

   With the 10 ns cap and gear, five of the six runs gave every figure
   equal to the printed digit. Threshold 4 of the tt sample of seed 1 moved
   by one 0.047 LSB bin, from +0.023 to -0.023 LSB. A twelve-step
   bisection of that threshold (0.0004 LSB bins) read 28.2483 uA, 0.0002 LSB
   above its nominal value, with the 1 ns and the 10 ns cap and with either
   cap under trapezoidal integration. A five-step sweep decides this
   threshold at its nominal value, so its bin is set by COL's settling
   residue from the step before, which any change of the time grid moves.
   Trapezoidal integration (below) put it back in its first bin.

The search keeps the 1 ns cap
   With a 10 ns cap and gear, the searches of both tt samples failed.
   Icarus printed a time reversal at each of the controller's code changes
   (from 382 ns back to 380.48 ns in the sample of seed 1), because ngspice
   rejected an analog step across a change after the controller had been
   called at its end, and the bench fails on the message. A 5 ns cap gave
   14 such messages on the same deck and 3 % fewer iterations.

Trapezoidal integration
   On the decks of the tt sample of seed 1, trapezoidal integration took
   the search from 31,107 to 23,432 iterations (1 ns cap), with the same
   39 polls and code 8 with HALF, and the two-threshold sweep from 10,961
   to 7,260 (10 ns cap), with 305 rejected points against 632 and the same
   trips. The search of the ss sample of seed 1 ended on code 7 with HALF
   under both methods. With the 10 ns cap in the sweeps and trapezoidal
   integration in every deck, the six runs gave every figure (LSB, trim
   code, HALF and the seven errors) equal to the printed digit of the runs
   before both changes, with no retry and no time reversal. A deck that
   stops on a time step too small is now run again with gear, then with
   gear at trtol 2.5. The trapezoidal rule stops too (section 1.4), and the
   ss search of seed 10, which stopped twice under gear, finished under it
   (section 1.12).

Solver options not taken
   ngspice's KLU solver took the search's factor time from 3.2 s to 1.8 s
   of about 65 s, with equal polls and code, and left the sweep's
   iterations as they were; the 2 % is not taken. A gear maximum order of
   3 changed no iteration count. A search with trapezoidal integration and
   a 10 ns cap took 20,116 iterations, 14 % fewer than with 1 ns, but gear
   at that cap reversed Icarus's time, so the search keeps 1 ns.

The CPU time of the whole signoff run is given in the README, section 6.
It stayed over the 12,000 CPU-s that a 2-core machine allows in both CI
runs before the step cap and trapezoidal integration. With both, the CI
run of README section 7 took 11,530 CPU-s, the thresholds runs 6,103 of
them against 9,111, with the step bench and six more pattern runs added.

A sweep that stopped before its first read kept a restarted run's trips
   In the first whole run on the slice drawn for 40 MS/s, the sweep deck of
   the ss sample of seed 1 stopped on a time step too small at 74.7 ns,
   before its first read at 85 ns. The stop guard only compares the last
   time point with the read time, and the next resume started the
   transient again from the altered pad sources, so the run went on and
   printed all seven trips at the window's edge. The retry kept them as
   finished and swept nothing, and the sample read +0.727 LSB at every
   threshold, which took every threshold row at ss past +/-0.5 LSB. A
   stopped sweep now keeps no trip printed after a second start of the
   transient (ngspice's "Initial Transient Solution" banner), so that
   sample's retry sweeps all seven again. tests/test_thresholds.py holds a
   log with the restart before the trips and one with it between them.

1.10 Real-number model
----------------------

The model's figures below come from ``signoff sim`` of the model bench at
each corner on the merged extraction, unless a run is named.

The decision comes before CKL falls
   The model first took its decision times from CKL falling, as the SR
   latch's timing suggests, but the slice bench's waveforms at ss put Y's
   fall 2.2 ns before CKL falls at 1 LSB of overdrive and 1.2 ns before at
   0.1 LSB. While CKL is high the SR latch's input NANDs follow OUTP and
   OUTN, so the decision passes through at once, and CKL's fall only
   freezes it. The model now counts the decision time from CLK rising, and
   a comparator still undecided when CKL falls leaves the SR latch to
   resolve by the overdrive's sign.

The evaluation draws less than the reset
   The charge per conversion came out negative (-1.35 pC at tt), because
   the precharge and equalising switches of the reset phase draw a static
   current that stops during evaluation. The model's supply current allows
   a negative charge.

The slice deck's stand-in legs are in its supply
   The slice deck puts six stand-in copy legs and a copy-leg device for the
   gain on COL, and their currents were first counted as the slice's own,
   which gave a static supply of 2.66 mA at ss. Their drain currents are
   now read through zero-volt sources and taken out; the static supply is
   544 uA at tt.

Slice 7's deck stopped on a time step too small
   At tt one bisection step of slice 7 stopped as the thresholds decks do
   (section 1.4), and the retry with trtol 2.5 finished it. The model bench
   uses the thresholds bench's retry.

The bins set the agreement
   The model and the column are both swept in 0.023 LSB bins at code 8, and
   every threshold landed in the same bin or the next one: the largest gap
   was 0.023 LSB at tt, ss and ff. The slice decks' own trips, bisected in
   0.012 LSB bins, lay within 0.03 LSB of the column's at ss.

1.11 Clock wires
----------------

The column's clock wires were estimated at 30 fF each
   The column's schematic carried 30 fF on CKC and on CKL, about 300 um of
   wire, while seven drawn slices of 121 um pitch need about 850 um from
   the clock generator to slice 7. The estimate is now 110 fF each, about
   0.13 fF/um of 1 um Metal3 with its neighbours. The clock generator bench
   at ss, 1.14 V, -40 C then gave t_d 4.82 ns against 4.73 ns and the
   reset lead 0.37 ns against 0.29 ns (``signoff sim`` on a copy of the
   column netlist).

Skew along the wires
   The clock skew bench (bench/clkskew.sp) wires the seven slices to the
   clock generator through seven segments of 12.5 Ohm (121 um of 1 um
   Metal3 at its wcs sheet resistance of 0.103 Ohm/sq) and 16 fF. At ss,
   1.14 V, -40 C, slice 7's edges trailed slice 1's by 5.8 ps (CKC rising)
   to 8.8 ps (CKL rising), against the plan's 50 ps (row clkgen_skew).
   The figure holds only as long as the drawn column's wires are no worse
   than that estimate.

1.12 Trim residue at ff
-----------------------

Comparator four's threshold at code 8 lies on the search's target at ff
   In the CI run of the README, section 7, the ff search ended on code 7
   with HALF and left every threshold at -0.053 LSB, past the +/-0.05 LSB of
   row threshold_nominal. The model bench's figures at ff explain it. The
   search's target, cells 1 to 3, the replica and the always-on sink, is
   5.4895 LSB, because the replica carries 0.4895 of a unit, and comparator
   four's threshold at code 8 lies 0.007 LSB below it, so the decision at
   code 8 is a near tie. Code 8 with HALF would leave comparator four at
   +0.022 LSB by the model. A DAC step is 1.35 % of the reference, 0.074 LSB
   at comparator four and 0.115 LSB at threshold 7, so half a step at
   threshold 7 (0.057 LSB) already passes the row's 0.05 LSB wherever a
   corner's threshold falls midway between two codes.

Centring the replica on half a unit (first attempt)
   The replica's two series devices widened from 4u to 4.07u carried 0.4995
   to 0.5017 of a unit in the model bench's cell deck. The thresholds bench
   at ff then ended on code 8 with HALF: comparator four read +0.029 LSB,
   but the thresholds rose from -0.018 LSB (threshold 1) to +0.076 LSB
   (threshold 7), because the slices' offsets at ff grow with the
   threshold. The row's worst figure got worse, so the replica stays at 4u.
   The hold check at ss (make thresholds_double_hold, one and two
   conversions a step at 10 MS/s in 0.003 LSB bins) differed by 0.0029 LSB
   at most, against the 0.01 LSB it allows.

A stopped search deck hung the whole run
   In a whole signoff run, the search deck of the ss sample of seed 10
   stopped on a time step too small at 849 ns. ngspice went on through the
   script, and the next poll's resume started the transient again, which
   Icarus refused ("This VVP simulation has already run"), so the deck
   waited on the co-simulated controller until signoff's 40-minute limit
   failed the bench. The search now carries the sweeps' stop guard after
   every wait: a deck whose last time point falls short of the poll quits
   with a search_stopped_at line, and the run's retries take it from there.
   Run alone with the guard, that search stopped at 849.42 ns again, its
   first retry (gear, trtol 2.5) at the same time point, 4.4 ns after CLK
   rose and just before CKL fell, and the trapezoidal retry finished: 39
   polls, code 6 with HALF, ok.
   tests/test_thresholds.py ends a co-simulated search deck's transient at
   400 ns and checks that it quits there.

1.13 COL's time constant for the 40 MS/s clock
----------------------------------------------

The 40 MS/s clock of the column architecture (section 7.1), high for
7.5 ns and low for 17.5 ns, needs COL's time constant at 2 units at most
4.9 ns at tt, ss, ff and at the crossing ff, 1.14 V, 85 C, and COL's residue
17.5 ns after a 9 to 2 unit step within 0.2 LSB. The mirror bench prints
that residue as residue17_lsb beside residue_lsb. The copy leg's share of
threshold 7 must stay within 0.05 LSB sigma. It is 8.5 times the copy leg's
sigma(dI/I) at 68 uA, from an operating point of the device alone at each
corner: gm/ID times 2.2 mV/sqrt(W L), the current's change for 2 nm of
length and 4 nm of width, and the kit's mobility term of 0.33 %/sqrt(W L).

At a fixed share the gate area can fall as gm/ID falls, and the time
constant with it. The same device sweep, with COL's other load fitted to
the committed column, put the optimum near 8u to 10u wide at 0.8 um at a
share of 0.045 LSB. Shorter legs gain little, because the 2 nm of length
is already 0.22 % of the current at 0.8 um. A smaller W/L lowers COL by
the diode's extra VSG, 80 mV at 9 units at ss for 8u/0.8u, and that
moves the followers' operating points.

The following table gives the copy leg's share of threshold 7 for the sizes
tried, in LSB, with the mobility term and without it.

   ================  ===============  ===============  ========

   Copy leg, diode   tt               ss               ff
   ================  ===============  ===============  ===============
   16u/1u, ng = 4    0.033 (0.032)    0.036 (0.035)    0.031 (0.030)
   8u/0.8u, ng = 2   0.041 (0.040)    0.045 (0.044)    0.039 (0.038)
   10u/0.8u, ng = 3  0.041 (0.040)    0.045 (0.044)    0.039 (0.038)
   ================  ===============  ===============  ===============

Each set below was run with ``signoff sim`` on the slice's schematic, on
the mirror bench at tt, 1.2 V, 27 C, ss, 1.14 V, -40 C, ff, 1.26 V, 85 C and
ff, 1.14 V, 85 C (crossings configuration) and on the slice bench at the
three signoff corners without mismatch samples, unless its entry names
fewer. Sets D and E were also run on a copy of the merged extraction in
which the resized devices take the kit's own junction estimate, so that
today's drawn COL wiring is kept.

Attempt A, copy legs and diode 8u/0.8u (ng = 2), followers unchanged
   mirror_tau 3.71, 3.31, 4.00 and 4.05 ns (tt, ss, ff, ff at 1.14 V),
   residue17_lsb 0.032 LSB at most. The slice failed at ss: abs(S - COL) at
   the trip point 33.2 mV (row 30 mV) and over the codes 206.3 mV (row
   200 mV, slice 1 at code 7), with COL at 0.348 V at 9 units. slice_trip
   at ff moved from -0.059 to -0.066 LSB on the schematic, as the shorter
   legs of section 1.3 did. Signed S - COL, echoed from a copy of the slice
   bench, was +33 mV at the ss trip and +206 mV for slice 1 at code 7, where
   the down follower's sink has no headroom left and the clamp's source
   sits a full VSG above a down node near VSS.

Attempt B, A with xmdf 6u/0.5u (ng = 2), with and without xmf at 2 uA
   Slice bench at ss and ff only. The larger shift took the ss figures to
   198.6 mV over the codes, but the trip at ff fell to -0.160 LSB (xmf at 3
   uA) and -0.113 LSB (2 uA). The clamp's gate is lower, and its leakage at
   the trip point grows with its VSG at ff, 85 C, where it moves the trip
   by about -0.003 LSB per mV. At ss the clamp does not leak, and the trip
   stayed at +0.035 LSB.

Attempt C, A with xmf 16u/0.6u (ng = 4) at 1 uA, xmdf 8u or 12u
   Slice bench at ss and ff only. xmf at half the current density of 32u at
   3 uA lowers S by about 8 mV. With xmdf 12u/0.5u unchanged the trip read
   +0.035 LSB at ss and -0.043 LSB at ff, 0.016 LSB better than the
   committed sizes on the schematic, but slice 1's S - COL at code 7 stayed
   at 206.3 mV at ss. xmdf 8u/0.5u (ng = 2) gave 202.5 mV and -0.082 LSB at
   ff.

Attempt D, copy legs and diode 10u/0.8u (ng = 3), xmf 16u/0.6u at 1 uA
   The wider legs put COL 40 mV higher at 9 units at ss (0.386 V) for the
   same share. On the schematic mirror_tau read 3.64, 3.22, 3.94 and
   3.99 ns, residue17_lsb -0.012 LSB at worst, and every slice row was met:
   slice_trip +0.004, +0.035 and -0.043 LSB, S - COL at the trip 15.7,
   19.6 and 4.8 mV, over the codes 159, 188 and 153 mV. On the extracted
   copy the trip read +0.012, +0.035 and -0.035 LSB, but mirror_tau at
   ff, 1.14 V was 5.11 ns. Today's drawn COL wiring adds about 1.1 ns
   at that corner. The pattern at tt read 64 of 64 at 20 MS/s, 46 of 64 at
   40 MS/s with CLK high for 7.5 ns (31 of 64 with the committed sizes, same
   run conditions) and 20 of 64 with the 50 % clock.

Attempt E, D with lighter followers
   xmdf 8u/0.5u (ng = 2) at 2 uA (xmdfb 2u/8u) keeps the committed
   follower's current density, so its shift, and xmf 12u/0.6u (ng = 3) at
   0.75 uA (xmfb 0.75u/2u) keeps D's. On the extracted copy at ff, 1.14 V
   mirror_tau read 5.00 ns with the new xmdf alone, 5.06 ns with the new
   xmf alone and 4.95 ns with both. With both, the schematic read
   mirror_tau 3.46, 3.07, 3.75 and 3.80 ns, and the extracted copy 4.52,
   4.01, 4.88 and 4.95 ns, so only ff at 1.14 V misses 4.9 ns, by 1 %, on
   today's drawn COL wiring. residue17_lsb lies within -0.030 and
   +0.054 LSB on both. The slice rows are D's to the bisection step:
   slice_trip +0.004, +0.035 and -0.043 LSB on the schematic and +0.012,
   +0.035 and -0.035 LSB on the extracted copy, S - COL at the trip 16.8,
   20.2 and 3.4 mV, over the codes 161, 189 and 152 mV, no wrong code.
   On the extracted copy the pattern read 64 of 64 at 20 MS/s at tt, ss
   and ff (1.21, 1.08 and 1.35 mW), 50 of 64 at 40 MS/s at tt with CLK
   high for 7.5 ns and 20 of 64 with the 50 % clock. Every miss at
   40 MS/s follows a step of four codes or more and reads one code toward
   the previous one.

Attempt F, set E drawn, COL's tracks shortened
   The slice is drawn to set E. The copy leg is drawn as 6.67u in two
   fingers and 3.33u in one, because three fingers of 10u are off the
   5 nm grid, with 0.4 um ahead of the first part so that the mirror pair
   beside it keeps its place. xmf starts 4.9 um further right, so its gate
   pad and the up spine keep theirs. COL's two spines from cbc to ccd, at
   41.4 um and 86.6 um, are replaced by a pair 1.6 um either side of the
   axis, which still crosses the sinkp and sinkn tracks alike and shortens
   COL's cbc track from 70 um to 48 um. The spine from ccd to cef moved from
   41.4 um to 49.8 um, which moves 8 um of COL's track out of ccd, where it
   runs between S and cgd, to the empty end of cef's first track. Magic's
   extraction (``make build``) puts 27.5 fF of wiring capacitance on COL,
   11.2 fF less than on the committed slice, of which 4.4 fF was to VSS,
   2.4 fF to down and 2.3 fF to up. The sink_caps bench reads sinkp less
   sinkn as 0.068 fF (0.072 fF before). LVS matched in ``make build``, the
   kit's DRC passed (``signoff run signoff/slice.toml --only drc``) and
   ``make rules`` found no LU.b or wide-metal spacing violation.

The figures of attempt F on the drawn, extracted slice are given in the
following table. They come from ``signoff sim`` of the mirror bench at the
three signoff corners and at ff, 1.14 V, 85 C (crossings configuration),
and of the slice bench at the three signoff corners, whose spread is the
sigma of ten mismatch samples.

   ==============================  ==========  =======  =======  =======  ========
   Figure                          Limit       tt       ss       ff       ff 1.14
   ==============================  ==========  =======  =======  =======  ========
   mirror_tau (ns)                 4.9         3.99     3.53     4.32     4.37
   residue17_lsb (LSB)             +/-0.2      +0.001   -0.010   +0.015   +0.017
   residue_lsb (LSB)               +/-0.2      -0.007   -0.005   -0.006   -0.007
   slice_trip (LSB)                +/-0.05     +0.012   +0.035   -0.035
   S - COL at the trip (mV)        30          16.8     20.2     3.4
   S - COL over the codes (mV)     200         160.8    188.7    152.2
   Wrong codes, nominal            0           0        0        0
   Trip spread, sigma (LSB)        0.09 (tt)   0.071    0.081    0.066
   ==============================  ==========  =======  =======  =======  ========

   The trip spread at tt was 0.058 LSB sigma on the committed slice (CI run
   of README section 7). The samples are other draws now, because the kit
   draws mismatch per device in netlist order and the slice has one device
   more, but the copy leg's larger share accounts for only part of the
   rise. One ss sample (seed 5, trip error +0.105 LSB) decided slice 7
   wrong at code 7, 0.5 LSB above its threshold. The slice_codes row is
   judged without samples, so it is met, but the wrong decision is not
   explained yet. The trip is bisected from a fresh start at each step,
   while the code sweep steps from code 6. A scratch copy of that
   sample's deck, sweeping the codes alone, showed nd at 0.565 V and still
   falling at the start of the evaluation (0.530 V in the nominal deck),
   down at 77 mV, S - COL at 22 mV (37 mV nominal), and the latch nodes
   40 mV apart the wrong way 2 ns into the evaluation. Whether the
   committed sizes decide any sample wrong there was not checked.

   The thresholds bench with its ten samples at ss, 1.14 V, -40 C
   (``signoff sim``, drawn slice) met every threshold row and every stretch
   row. Mean +/- 3 sigma spans -0.266 to +0.312 LSB at threshold 7 (sigma
   0.096 LSB), -0.275 to +0.256 LSB at threshold 6 and -0.267 to
   +0.267 LSB at threshold 5, the trim codes run from 4 to 8, and the
   nominal run's largest error is +0.029 LSB. The thresholds bench was not
   run with samples at tt or ff.

   At the four crossings of the crossings configuration the mirror bench
   read mirror_tau 3.46, 4.37, 3.53 and 4.31 ns (ss at 1.26 V, ff at
   1.14 V, ss with bcs, ff with wcs) and residue17_lsb from -0.009 to
   +0.017 LSB. The slice bench without samples read slice_trip +0.059 LSB
   at ss, 1.26 V and -0.059 LSB at ff, 1.14 V, against +0.059 and
   -0.074 LSB on the committed slice, and both stay on the pending list.
   The resolve bench of the slice's configuration read 3.57 ns at ss and a
   decision slack of 0.73 ns at least (ff). The pattern bench at tt read
   64 of 64 codes at 20 MS/s (1.209 mW) and 21 of 64 at 40 MS/s with the
   50 % clock of the stretch row, against 17 of 64 with the committed
   sizes. It was not run with CLK high for 7.5 ns.

The following table gives mirror_tau in ns and residue17_lsb in LSB for
the committed sizes and for set E, at tt, ss, ff and ff at 1.14 V.

   ==========================  ==========================  ==============
   Sizes, run                  mirror_tau                  residue17_lsb
   ==========================  ==========================  ==============
   Committed, extracted        6.78, 6.02, 7.35, 7.44      up to 0.330
   Committed, schematic        6.15 at tt                  0.201 at tt
   E, schematic                3.46, 3.07, 3.75, 3.80      -0.030 to -0.024
   E, extracted copy           4.52, 4.01, 4.88, 4.95      0.001 to 0.054
   E, drawn (attempt F)        3.99, 3.53, 4.32, 4.37      -0.010 to 0.017
   ==========================  ==========================  ==============

Set E with the shorter COL tracks meets mirror_tau within 4.9 ns at every
corner and at ff, 1.14 V, with 0.53 ns to spare there, so no further lever
(lighter followers, a shorter COL wire through a reordered row b) was
needed. The residue 17.5 ns after the step is held by the project row
mirror_residue17. The copy leg's share of threshold 7 is 0.041, 0.045 and
0.039 LSB at tt, ss and ff (table above), within 0.05 LSB sigma, and
the threshold-7 budget of section 1.4 is counted again with it.

1.14 Slice recovery at 40 MS/s
------------------------------

The step bench (bench/step.sp) runs the code sequence 0, 6, 7, 6, 7, 5, 7,
0, 7, 7, 3, 0, 6, 7 in test mode on the whole column at 40 MS/s, each code
first held for four cycles, and prints the codes right and slice 7's nd and
cgd at each rising clock edge against their settled values. With the
committed slice and the 50 % clock it read 5 of 14 at tt, with nd up to
186.7 mV and cgd 29.6 mV away from their settled values (``signoff sim``,
step bench, extracted slice).

Cause
   At code 7 slice 7's copy exceeds its reference and I0, so xmcg cuts off.
   nd (xmnd and xmnl, 3u/6u at W/L 0.5) has swung up to about 1.0 V with
   the branch's 56 uA in the cycle before, and cgd (the gates of xmd and
   xmpc, 32u/1u each) sits where xmk's 3 uA alone holds it. Both nodes
   relax at their least currents (1 uA through xmnd, 3 uA through xmd)
   over about 20 ns, and xmnl keeps feeding sinkn meanwhile, so slice 7
   reads the previous code's side. The clamp mirror's gate (xmcd, held by
   xmkc's 1 uA) does the same on the other latch side after a code at
   which the clamp carried current. COL itself was within 0.12 LSB of its
   final value at the decision.

Mend
   Each mirror node gets more least current and less capacitance or swing,
   so it settles within the 17.5 ns settle phase of a 40 MS/s clock high
   for 7.5 ns:

   ==============  =================  =================================
   Device          Before             After
   ==============  =================  =================================
   xmd, xmpc       32u/1u, ng = 8     32u/0.5u, ng = 8
   xmnd, xmnl      3u/6u              6u/3u, ng = 2
   xmnr, xmrp      3u/6u              6u/3u, ng = 2 (match xmnl)
   xmk             6u/16u (3 uA)      12u/16u, ng = 2 (6 uA)
   xmkn, xmkc      1u/2u (1 uA)       6u/2u, ng = 2 (6 uA)
   xmpr            7.1u/2u, ng = 3    10.9u/2u, ng = 3
   ==============  =================  =================================

   xmpr carries I0 plus xmk's current. Its width was set by the trip at the
   three corners, at -0.13 LSB per microampere (attempt 5 below). The
   clamp mirror keeps 8u/2u, because its length sets how the clamp's
   leakage at ff reaches the trip point (attempt 3).

Attempts
   The first four were run on a copy of the merged extraction with the
   resized devices edited in, or on the slice's schematic (``signoff sim
   --schematic``), the last on the redrawn slice. Step figures are with CLK
   high for 7.5 ns.

   1. xmd and xmpc 32u/0.5u, the NMOS pairs 4.5u/4u, xmk 6 uA, xmkn and
      xmkc 3 uA, xmpr 10.14u. Step 14 of 14 at tt, 9 of 14 at ff, where nd
      (+23 mV, about 2 uA) and the clamp mirror's gate (-10 mV, about
      1.2 uA) together took the 4 uA of overdrive. slice_trip +0.082,
      +0.105 and +0.066 LSB at tt, ss and ff, offset sigma 0.068 LSB at tt.
   2. As 1 with the NMOS pairs 6u/3u, xmkn and xmkc 6 uA, the clamp mirror
      and its dummy 8u/1u and xmpr 9.46u, drawn. Step 14 of 14 at tt and
      ff, but slice_trip +0.145, +0.215 and +0.090 LSB on the drawn slice
      and the ss run of the step bench stopped on a time step too small.
   3. On the schematic, from 2: the clamp mirror back at 8u/2u narrowed
      slice_trip's ss to ff spread from 0.133 to 0.039 LSB, xmkn and xmkc
      back at 3 uA only to 0.094 LSB. The clamp mirror at 6u/3u, the NMOS
      pairs' geometry, took S - COL at ss to 39.9 mV at the trip point and
      208.8 mV over the codes, past both rows.
   4. From 3 with xmpr 8.0u: slice_trip +0.363, +0.395 and +0.348 LSB, so
      a narrower xmpr raises the trip, by 0.13 LSB per microampere.
   5. From 3 with xmpr 10.9u: on the schematic slice_trip -0.020, +0.004
      and -0.027 LSB and step 14 of 14 at tt and ff. Drawn and extracted,
      slice_trip -0.004, +0.020 and -0.012 LSB, S - COL 16.8, 20.6 and
      2.2 mV at the trip point and 153.6, 176.4 and 142.3 mV over the codes,
      no wrong code (``signoff sim``, slice bench, no mismatch).

   On the extracted slice of attempt 5 the step bench read 12 of 14 at ff:
   code 0 after code 7 read 1 twice, slice 1 deciding on COL's residue
   after a 9 to 2 unit step, which the schematic's lighter COL had passed.
   With COL's set E (section 1.13) drawn into the same slice, slice_trip
   read +0.004, +0.020 and -0.004 LSB, S - COL 17.2, 19.7 and 1.5 mV at the
   trip point, and the step bench 14 of 14 at tt and ff. The step bench at
   ss stopped on a time step too small until the output latch's stack
   nodes carried their wiring (section 1.15), and then read 14 of 14. With
   both, the 64-cycle pattern read 64 of 64 at tt, ss and ff at 40 MS/s
   with CLK high for 7.5 ns (1.61, 1.44 and 1.81 mW) and at 20 MS/s (1.48,
   1.32 and 1.65 mW). At the crossings slice_trip read +0.051 LSB at ss,
   1.26 V, -40 C, one bisection bin past the row, and -0.043 LSB at ff,
   1.14 V, 85 C (-0.074 LSB before). All of these are ``signoff sim`` runs.

The decision after the mend
   The resolve bench at ss with a 25 ns period and CLK high for 7.5 ns read
   time_ns 2.26 ns and slack_ns 2.55 ns on the slice drawn for 40 MS/s,
   against 3.49 and 1.31 ns on the first drawn slice, and Y and YB stood
   VDD/2 apart 4.60 ns before CKC fell, 0.01 LSB from the trip point
   (3.27 ns before). The shorter PMOS mirror and the larger keep-alive
   currents lie on the path from S to the sinks, but no run separated
   their shares. These are ``signoff sim`` runs with the output latch of
   section 1.15.

Row b outgrew its substrate ties
   xmk at 12u/16u in two fingers took row b 15 um past the row of sink
   mirrors above it, whose outer dummy ended the two VSS tie rails around
   row b. The kit's DRC then found one N+ area at the row's right end, at x = 125.4 um, more
   than 20 um from a tie (LU.b), and so did the project's rule script
   (rules_lub 2); the first whole run on this slice failed on both. Both
   rails now end at xmdf's outer edge, and both checks read zero
   violations. COL's wiring capacitance moved by 0.08 fF.

Threshold spread after the mend
   With ten mismatch samples at each corner (``signoff sim``, thresholds
   bench, the slice drawn for 40 MS/s) every binding threshold row is met,
   the worst 3 sigma about the mean being threshold 6 at -0.407, -0.462 and
   -0.355 LSB at tt, ss and ff against +/-0.5 LSB. threshold6_stretch is
   missed at all three corners and threshold2_stretch at ss (+0.364 LSB),
   both met before with other draws. The draws differ because the kit draws
   mismatch per device in netlist order. slice_offset read 0.058 LSB sigma
   before, 0.068 LSB with this mend alone and 0.071 LSB with set E alone
   (slice bench, 10 samples at tt). An estimate of the mend's share, with
   the mismatch of each device taken from its gate area and gm/ID, puts
   the sink mirrors (xmnd and xmnl at twice the current) and the shorter
   PMOS mirror (xmd and xmpc at half the gate area) first, at about 0.027
   and 0.022 LSB, then xmnr and xmrp, xmkn and xmkc, and xmpr at 0.015 to
   0.018 LSB each. Larger keep-alive sources and a larger xmpr would take
   about a tenth off the slice's share; the mirrors themselves cannot grow
   without slowing nd again. The stretch rows stay listed in
   signoff/pending.

threshold_nominal after the mend
   With the slice drawn for 40 MS/s the nominal runs read -0.029, -0.006
   and +0.029 LSB at tt, ss and ff (``signoff sim``, thresholds bench), so
   threshold_nominal is met at ff as well. The trim search ends on code 7
   with HALF at every corner, as at ff before. This is not a second
   attempt of section 1.12. The slice's changes moved the thresholds
   against the search's target, and no analysis of that move was made.

40 MS/s with the 50 % clock
   The stretch row pattern_40msps keeps CLK high for 12.5 ns, so the settle
   phase is 12.5 ns less the host's 0.2 ns launch. With the mend and set E
   the pattern read 62, 64 and 58 of 64 at tt, ss and ff. Code 0 after
   code 7 read 1 at ff (slice 1 on COL's residue), and code 7 and code 6
   after code 0 read one less (slice 7's and slice 6's nodes). For COL to
   come within 0.2 LSB of a 7-unit step in 12.3 ns its time constant must
   be at most 12.3 ns / ln(35), 3.5 ns, against 3.99 ns at tt and 4.32 ns
   at ff today, and the slices' mirror nodes must settle about 30 % faster
   than in attempt 5. This change is the first recorded attempt at the
   stretch row. A second would take the copy legs and followers further
   (section 1.13 gives the copy leg's share of threshold 7 against its
   size), and slice 7's mirror nodes more current, at the cost of the
   slice's trip spread and offset.
=======
1.15 Output latch
-----------------

The figures below come from the step bench run with CLK high for 7.5 ns
(``signoff sim signoff/tarcol.toml step --corner tt_27C_1v20 --at
thigh=7.5e-9``), or from copies of its deck, unless a run is named.

A Newton attempt across a decision went to NaN in the output latch
   The step deck stopped at 690.5 ns, 3 ns after a rising clock edge while
   slice 7's Y was falling, with a time step of 1.25e-21 s, and ngspice
   named node ibias. With ngdebug set every node reads NaN from the failing
   attempt on. ibias is the third node of the deck, the first one the NaN
   report meets, so the name says nothing of the cause. To see the
   iterates, a copy of the deck loaded the kit's PSP library through a
   small wrapper that logged every device evaluation's node voltages. It is
   a debug aid kept outside the project. The attempt at 690.636 ns, 0.133 ns
   after the last accepted point, ran three iterations inside the rails
   while output latch 7 swung between its two states (T at 1.07, 0.89 and
   0.16 V, slice 7's Y at 0.25, 0.64 and 0.84 V). The fourth iteration put
   the latch's stack node nt at -7371 V, TB at +4051 V, T at -3399 V and
   slice 7's Y at -318 V. The next went past 1e4 V, the solution became
   NaN, and the two shorter attempts after it started from that NaN and
   failed as well.

   The largest step fell on nt, the node between xmnt1 and xmnt2, and the
   next ones on the latch's outputs. In the schematic nt and its twin ntb
   carried no wiring at all, and each floats whenever both of its devices
   are off (Y and TB low for nt, YB and T low for ntb), held only by
   junction leakage. The kit's PSP model has no voltage limiting, so
   nothing keeps a step on such a node in bounds.

Wiring on the output latch's nodes
   The output latch now carries the wiring that the slice's extracted SR
   latch, a NAND pair of the same shape, carries on its own nodes: 5 fF on
   T and TB (2 fF before) and 1.7 fF on nt and ntb (none before). The step
   deck then finished. Any change to the deck moves the time grid, and a
   finished run proves little on its own, so the largest iterate over the
   whole run, read by the wrapper, is the measure.

   =================================================  ======================
   Copy of the step deck                              Largest iterate
   =================================================  ======================
   As committed before                                NaN (stop at 690.5 ns)
   1 fF on nt and ntb only                            221 V, output latch 6
   1 fF more on T and TB only, nt and ntb bare        79 V, output latch 6
   Wiring (5 fF on T and TB, 1.7 fF on nt and ntb)    37 V, output latch 6
   Wiring, every latch device at l = 0.26 um (now)    19 V, ntb of latch 7
   =================================================  ======================

   Both partial changes finished too, which is the time-grid effect above.
   With the wiring alone, the committed pattern read 64 of 64 codes at tt
   and 20 MS/s with 1.2387 mW, and 17 of 64 at 40 MS/s as before
   (``signoff sim signoff/tarcol.toml pattern --corner tt_27C_1v20``). A
   copy of seed 1's pattern deck at ss, 1.14 V, -40 C read 64 of 64 with
   the wiring, but its iterates still reached
   205 V on the stack node xsr_ny of slice 5's SR latch, which carries
   1.7 fF of extracted wiring, and 160 V in output latch 1. The NAND
   latches of the column still take Newton steps of a few hundred volts
   under PSP. The wiring brings the one that reached NaN back into that
   range but does not make a stop impossible.

Seed 3 still stopped with the wiring alone
   ``make -k -j2 pattern_seeds`` on the wiring alone finished 13 of 15 runs with 64 of 64 codes. Seed 3 stopped at tt at
   798.0 ns, 3 ns after a rising clock edge, and at ff at 3196.4 ns, and
   ngspice named xbclk.net1 and ibias. The logged copy of the tt deck showed
   the same attempt as above: slice 7 deciding, output latch 7's TB at
   1.5e4 V, ntb at 1.2e4 V and T at -1.3e4 V in one iteration. Seed 3 at tt
   had stopped on the design before the wiring as well, at 2697.4 ns
   (``signoff sim`` of that commit's copy).

Output latch devices at the SR latch's length (second attempt)
   At minimum length the output latch's loop regenerates in an estimated
   10 ps (a few femtofarads over the transconductance of a 1u/0.13u
   device), well inside the 0.1 to 0.3 ns steps taken across a decision,
   so an attempt that starts from a far prediction meets the latch's
   negative resistance and no capacitance that can hold it. Its devices are
   now 0.26 um long, as in the cross-coupled pair of the slice's SR latch,
   with the wiring kept. The latch has a whole phase to settle, and T is read
   shortly before the next falling edge. Copies of seed 3's decks with the
   wrapper then finished at tt (64 of 64, largest iterate 10.9 V, in slice
   3's SR latch) and at ff (64 of 64, largest iterate 114 V, in output
   latch 7). The step deck's largest iterate fell from 37 V to 19 V. The
   ff figure shows that the margin is wider, not unlimited. On the first
   drawn slice the committed pattern read 64 of 64 codes at tt and 20 MS/s
   with 1.2393 mW, and 17 of 64 at 40 MS/s (``signoff sim
   signoff/tarcol.toml pattern --corner tt_27C_1v20``), and all 15 seed
   runs read 64 of 64.

Seed 3 stopped at ss on the slice drawn for 40 MS/s
   ``make -k -j8 pattern_seeds`` on the slice drawn for 40 MS/s (sections
   1.13 and 1.14) finished 14 of 15 runs with 64 of 64. Seed 3 at ss
   stopped at 1649.4 ns, 4.4 ns after a rising clock edge, while the
   comparators decide, and ngspice named node in1. The run stands as a
   listed miss in signoff/pending (pattern_seeds).

   The runaway lies in output latch 1 (xcol.xout1), on its stack node nt.
   A copy of the deck made by ``make pattern SEED=3 CORNER=ss_n40C_1v14``
   was run with a small wrapper around the kit's PSP library, again kept
   outside the project, that logged the terminal voltages of every device
   evaluation. Nodes without a PSP device are not seen by it. The copy
   stopped at the same time with the same message. The point at 1649.406
   ns was accepted, and the failing attempt was the next one, a 0.863 ns
   step to 1650.269 ns. Before it, slice 1's Y was low and YB high, and
   the latch held T high and TB low, so both devices on nt were off and nt
   sat at 0.63 V. The first 61 iterations wandered through the clock
   generator (ckln down to -8.4 V), the slices and the output latches, at
   most 121 V (TB of output latch 1), and came back near the rails. The
   62nd put nt at -3.4e4 V (1.37 V before), with the latch's TB at +3.8e3
   V, slice 1's Y at +3.6e3 V and YB at -1.2e3 V, and xsr_ny of slice 1's
   SR latch at 485 V. The following iterations reached 1.7e11 V on T and nt
   of the same latch, and the 70th read NaN. Every shorter attempt after
   it, down to the 1.25e-21 s step, started from that NaN, so in1 is only
   the first node the NaN report meets. This is the floating stack node of
   the first entry of this section, in another latch and corner.
