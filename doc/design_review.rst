.. ---------------------------------------------------------------------------
.. design_review.rst : findings of the plan's review and their cover
.. ---------------------------------------------------------------------------

=========================
TARCOL plan design review
=========================

1 Findings
==========

The plan was reviewed before design work by readers who had only the
specification and the plan, and again later by a second reading of both.
Each finding was worked through as a concrete failing case. The table below
gives every finding, its severity, the fix taken into the design and the
test, row or run of this project that covers it. A cover that is not built
yet is named as such and its part is listed in signoff/pending.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The LSB read by forcing PAD at COL's voltage comes out 40 to 50 % low,
       because the input diode supplies gm x R of each cell's current.
     - serious
     - The thresholds bench reads the seven sink devices' drain currents
       directly, with COL at comparator four's trip current (5.5 units).
     - thresholds bench (lsb_ua, method in its source and the README);
       tests/test_thresholds.py (LSB parse with a known answer); row
       cell_current (within 3 % of 8 uA at tt).
   * - 2
     - A latch equalised at mid-rail fails at ss, 1.14 V, -40 C and never
       forces the SR latch unstable.
     - serious
     - Both latch nodes are precharged to VDD and equalised by a PMOS switch.
     - srlatch bench and slice bench (reset levels, rows srlatch_reset and
       slice_reset at every corner); resolve; pattern_corners.
   * - 3
     - A one-sided input cuts off, S swings about 0.5 V and the reference
       legs kick VBR by 7 to 14 %.
     - serious
     - Open-loop input stage, a common-gate NMOS for one direction and a
       COL-referenced PMOS clamp for the other; 8-unit ladder diode with
       25 pF of MIM capacitor on VBR.
     - slice bench (largest abs(S - COL), row slice_s_col); ladder bench
       (VBR deviation after code steps, row ladder_kick); pattern_typical
       and pattern_corners.
   * - 4
     - A strong latch trades offset for speed, and a weak one released too
       early decides on its own NAND mismatch.
     - serious
     - Weak latch, CKL falls at least four latch time constants after CKC
       rises (t_d about 4 ns at ss).
     - slice bench with samples (offset sigma, row slice_offset); resolve;
       threshold rows.
   * - 5
     - With 10 samples the 3-sigma statistic needs a true sigma of at most
       0.09 LSB.
     - serious
     - Design targets of 0.09 LSB sigma and 0.05 LSB mean.
     - threshold1 to threshold7, each with ten samples at tt, ss and ff.
   * - 6
     - COL settling counted with square-law gm is 30 % optimistic.
     - serious
     - Copy legs of 16 um2; the time constant is taken from simulation.
     - mirror bench (rows mirror_tau, mirror_residue at every corner);
       pattern_corners.
   * - 7
     - A constant half-step offset in the base does not centre the trim
       residue.
     - margin
     - HALF source, off during the search and on after it.
     - logic bench around the real-number model (target between two codes,
       expected code and HALF); trim_comparator4.
   * - 8
     - T[4] sampled before VBR settled decides a trial code wrongly.
     - serious
     - After each code change the controller waits SETTLE cycles, then two
       rising edges of the column clock, then reads T[4] through two flops.
     - logic bench around the real-number model, whose comparators decide
       only at conversions and whose VBR settles with the ladder's
       characterised time constant; the planted fault trim_one_edge (an
       early read) fails it; trim_converges.
   * - 9
     - Unused reference half-units leak about 0.04 LSB at ff, 85 C.
     - margin
     - Each group has its own gate and drain port; the column ties unused
       groups' gates and drains to VSS.
     - netlist/tarcol_column.spice (generator and its test); threshold rows
       at ff_85C_1v26.
   * - 10
     - The pad's capacitance slows COL during a sweep and a bisection step
       judged too early cannot be recovered.
     - serious
     - 2 pF on PAD in every bench that uses it; each bisection step is judged
       93 ns after the pad is set (one conversion at 10 MS/s, the same as two
       at 20 MS/s); the datasheet gives the tester's hold.
     - thresholds bench; make thresholds_double_hold (one and two
       conversions a step, design notes, section 1.9).
   * - 11
     - Cycles judged on weights not yet written are undefined.
     - serious
     - Seven write cycles with IN = 0 before the 64 scored cycles; .ic on
       every storage latch.
     - pattern_typical, pattern_corners; tests/test_pattern.py (every scored
       cycle depends only on written rows).
   * - 12
     - The CPU time of the thresholds bench was undercounted.
     - serious
     - Pre-trim sweep at code 8 in the model bench only; post-trim window of
       0.75 LSB; rate measured on the thresholds bench itself.
     - README section on run times; CI wall time in every closing note.
   * - 13
     - The trim controller and the host both drive IN, TEST and REP.
     - minor
     - The controller takes the host's lines as inputs and selects.
     - logic bench (pass-through while idle, reset test with no unknown
       output); logic_reset.
   * - 14
     - The DAC span was not tied to the pre-trim spread.
     - minor
     - Step of 1.75 % of the unit, so codes 1 to 14 span -12.3 % to +10.5 %.
       The 30 mismatch samples of the whole signoff run landed on codes 5
       to 9.
     - thresholds bench prints the trim code of every run; row trim_code
       (mean +/- 3 sigma within 1 to 14), met: 4.30 to 10.15 at ff.

The second reading found the three cases below.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The trim code is lost at every reset or power-up, and the host has no
       way to restore the production result, so threshold 7 moves by about
       0.7 LSB in the product.
     - serious
     - tarcol_trim has host_trim[3:0], host_half and load; load copies them
       into the registers while idle.
     - tests/trim (search, reset, load, unchanged threshold).
   * - 16
     - The final check repeats the last code, so a code whose threshold lies
       within noise of the input fails about 11 % of good parts.
     - serious
     - The check reads code c - 1 and code c + 1 with HALF on, half a step
       clear of the threshold on each side.
     - tests/trim (failing and passing checks with known answers).
   * - 17
     - A mismatch sample whose search ends at 0 or 15 passes the threshold
       rows, and no row holds the trim codes inside the DAC's span.
     - serious
     - A sampled thresholds run whose search does not converge fails as a
       run. Row trim_code holds mean +/- 3 sigma of the trim code within 1
       to 14 at every corner.
     - thresholds bench (exit status); row trim_code, met in the whole
       signoff run (worst 4.30 to 10.15, ff, 10 samples).

The column as first built (every block on the schematic) was reviewed by
reading its netlists, benches, logs and waveforms, with a few runs of its own
benches at ss and at the crossing of ff, 85 C and 1.14 V. It found the cases
below, numbered R1 to R7 as in that review.

.. list-table:: Findings of the review of the column as first built
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The thresholds bench trimmed one mismatch draw and swept another,
       because its three decks placed different numbers of kit buffers ahead
       of the column and the kit draws mismatch per device in netlist order.
     - serious
     - The column is the first instance of every deck. Each deck prints VBN,
       VBP and the seven sink currents at one operating point (the LSB deck
       from an operating point, the transient decks from their initial
       solution), and the run fails when they differ by more than 20 uV or
       0.01 %.
     - tests/test_thresholds.py (SameDraw: known answers, a moved VBP in
       either deck, a moved sink in either order, a missing figure, one
       deck); tests/test_sweep.py (fingerprint read from a known column);
       the threshold rows rerun at every corner with 10 samples.
   * - R2
     - The reference half-units' drains follow S, which tilts every
       threshold (threshold 7 at -0.164 LSB with no mismatch at ss) and kicks
       VBR.
     - serious
     - A 4u/1u cascode on every reference half-unit and the same cascode on
       the ladder diode, so the half-units sit at the ladder diode's drain
       voltage (0.21 to 0.28 V over the corners).
     - row threshold_nominal (every nominal threshold within 0.05 LSB at
       every corner, 0.012 LSB bisection bins); rows ladder_kick_up and
       ladder_kick_down, met at tt, ss and ff once VBP's capacitor was
       doubled (0.0232 and -0.0243 LSB at ss, ladder bench in
       ``signoff sim``; design notes, section 1.2).
   * - R3
     - The comparator-four offset scales into threshold 7 by 8.5/5.5.
     - serious
     - Slice trip spread brought toward 0.035 LSB; threshold-7 budget by
       source in the design notes.
     - project row slice_offset; the threshold rows; the error budget table
       in the design notes, section on the threshold-7 budget.
   * - R4
     - One slice layout serves all seven slices, so unequal capacitance on
       sinkp and sinkn is a common offset of about 0.1 LSB per fF, which the
       trim scales into thresholds 1 and 7.
     - margin
     - The sink mirrors, latch and SR latch are drawn mirror-symmetric about
       one axis, the sink spines hug that axis, and every other spine that
       crosses one sink track has a twin crossing the other.
     - row sink_balance in signoff/slice.toml (tools/sink_caps.py on the
       extracted netlist, tests/test_sink_caps.py), met: 0.0718 fF on the
       redrawn slice (``signoff run signoff/slice.toml``).
   * - R5
     - The decision at 0.1 LSB comes 0.54 ns before CKL falls at tt on the
       schematic, and layout capacitance on OUTP and OUTN uses that up.
     - margin
     - The latch and SR latch share two rows around their own channel, which
       cut OUTP's wiring from 15.8 to 8.6 fF, and the clock generator's t_d
       is made of long-channel stages and a poly-resistor stage whose corner
       errors partly cancel (3.95 to 4.73 ns).
     - row decision_slack in signoff/slice.toml (resolve bench), met:
       0.76 ns at least on the slice with xmk at 3 uA
       (``signoff run signoff/slice.toml``). The crossing ss_n40C_1v26 gave
       0.47 ns on the slice drawn before the cascodes; README section 8
       gives the crossing runs of the present slice.
   * - R6
     - The whole signoff run does not fit a 2-core machine.
     - serious
     - The cost of a thresholds sample cut without cutting samples, rows or
       limits; the CPU time of the signoff runs printed by .ci/run.
     - .ci/run (CPU and wall time); README, run times per bench. Still
       missed in one of two runs: the whole signoff run took 13,407 and
       12,463 CPU-s (1,928 and 1,763 s on 8 cores) in the two CI runs of the
       README, section 7, with a thresholds
       sample at 254 to 373 CPU-s after the sweeps moved to 10 MS/s (design
       notes, sections 1.6 and 1.9). With the sweeps' 10 ns step cap and
       trapezoidal integration (design notes, section 1.9), the CI run of
       the README, section 7, took 11,530 CPU-s. The same benches took
       17,991 and 16,986 CPU-s in the two later CI runs there, on slower
       cores, so ci_cpu is listed in signoff/pending again.
   * - R7
     - xmcg in slice 7 has about 60 mV of VDS at ss with code 0; the
       bisection's 0.047 LSB bins are too coarse for a 0.05 LSB row.
     - minor
     - Nominal runs bisect in seven steps (0.012 LSB bins), and the model
       bench sweeps the model and the column in six (0.023 LSB bins);
       xmcg's recovery is looked at in the crossing runs.
     - rows threshold_nominal and model_thresholds; the crossing runs in the
       README.

The drawn column and the plan beyond the specification were read again,
with step decks of the whole column at tt. The table below gives the cases
of that reading, numbered S1 to S6 as in it.

.. list-table:: Findings of the review of the drawn column
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 40 MS/s slice 7's mirror node nd (xmnd and xmnl, 3u/6u, held by
       1 uA) relaxes over about 20 ns after its branch carried up to 56 uA,
       and cgd does the same, so code 7 after code 0 read 6 with 0.38 LSB
       of overdrive while COL was within 0.12 LSB of its final value.
     - serious
     - xmd and xmpc 0.5 um long, the NMOS sink pairs 6u/3u, xmk 6 uA, xmkn
       and xmkc 6 uA, xmpr recentred at 10.9u (design notes, section 1.14);
       the pending reason of stretch_40msps corrected.
     - step bench (bench/step.sp, the sequence 0, 6, 7, 6, 7, 5, 7, 0, 7,
       7, 3, 0, 6, 7 in test mode, slice 7's nd and cgd at each rising
       edge), row step_40msps at tt, ss and ff with CLK high for 7.5 ns and
       stretch row step_40msps_half with the 50 % clock; planted fault
       slice_recovery_undone (the old sizes), which the step row must
       catch; rows pattern_40msps_long and power_40msps.
   * - S2
     - With CLK high for 6.25 ns at 40 MS/s, CKL is low for about 1.8 ns at
       ss before CKC falls. An input too close to its threshold to decide
       before CKL falls is left to the SR latch's race, and a race still
       open when CKC falls leaves Y = YB = 1, so the output latch keeps the
       previous T.
     - margin
     - A 40 MS/s clock high for 7.5 ns.
     - row resolve_40msps (resolve bench at ss with a 25 ns period and
       7.5 ns high, 0.01 LSB either side of the trip point), met: Y and YB
       VDD/2 apart 3.27 ns before CKC falls on the first drawn slice, 2.03 ns
       with 6.25 ns high, and 4.60 ns on the slice drawn for 40 MS/s
       (``signoff sim``; design notes, sections 1.4 and 1.14).
   * - S2 (COL)
     - A 17.5 ns settle phase needs COL's time constant at 2 units at most
       4.9 ns at every corner and at ff, 85 C, 1.14 V (7.44 ns there with
       the first drawn slice).
     - margin
     - Copy legs and input diode 10u/0.8u, lighter followers (xmf 12u/0.6u
       at 0.75 uA, xmdf 8u/0.5u at 2 uA), shorter COL tracks in the slice
       (design notes, section 1.13).
     - mirror bench, rows mirror_tau and mirror_residue17 (residue within
       0.2 LSB 17.5 ns after a 9 to 2 unit step) at every corner; the
       crossings configuration at ff, 85 C, 1.14 V (``make crossing_mirror``,
       not part of CI).
   * - S3
     - The drawn slice has one VSS and one VDD port, its VSS spines are
       0.2 um of Metal4 over 110 to 118 um, and slice 7's 68 uA gives about
       0.35 mV at its reference sources, which no bench sees because the
       slice is extracted for capacitance only.
     - serious
     - Not built yet: own ports for the reference ground and the copy
       supply on wide straps, joined at one point each, and the rails'
       resistance in the column netlist.
     - Not built yet; listed in signoff/pending as slice_rails.
   * - S4
     - The 15-row release as planned misses its time constant, threshold
       budget and power together.
     - serious
     - Not built yet: the release's budget table and a 15-row model Monte
       Carlo come before any 15-row netlist.
     - Not built yet; listed in signoff/pending as release_15row_budget.
   * - S5
     - The 15-row slice must take twice today's input range (120 uA through
       xmcg and xmd, 112 uA into the clamp).
     - serious
     - Not built yet: the input range in the release's budget table and the
       slice resized for it.
     - Not built yet; listed in signoff/pending as release_15row_range.
   * - S6
     - Each added bench must fit the whole run's 12,000 CPU-s, and a settle
       budget must count from the host's launch, not from the falling edge
       alone.
     - minor
     - The thresholds sweeps cap the time step at 10 ns and every thresholds
       deck integrates with the trapezoidal rule (design notes, section
       1.9). The step and pattern benches launch the host's lines 0.2 ns
       after the falling edge and judge each code at the next rising edge.
     - .ci/run prints the signoff runs' CPU time, 11,530 CPU-s in the CI
       run of the README, section 7, against about 12,000.

A reading of the datasheet against the project's own runs found the case in
the following table.

.. list-table:: Findings of the reading of the datasheet
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The datasheet gave an outdated ladder time constant, no wake-up time
       and the model's yield as the column's.
     - minor
     - Wait rests on row ladder_settle, wake-up time added, yield labelled
       the model's.
     - ``make wakeup`` at tt and ss.
