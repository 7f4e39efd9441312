.. ---------------------------------------------------------------------------
.. datasheet.rst : TARCOL column datasheet
.. ---------------------------------------------------------------------------

================
TARCOL datasheet
================

1 Description
=============

TARCOL converts the multiply-accumulate result of seven weight cells into a
3-bit thermometer code at 20 MS/s. The column current is 2 + k units of 8 uA
for a result k. Seven current comparators compare copies of it with trimmed
references of 2.5 to 8.5 units, each comparator ending in an SR latch forced
into its unstable state during reset. A 4-bit DAC with a half step trims
the references, and the trim controller tarcol_trim searches its code in
production test. The column runs from 1.14 to 1.26 V over -40 to 85 C on
sg13_lv devices. A real-number model of the column (model/tarcol_column.sv)
takes its parameters from block simulations at each corner.

2 Pins
======

The column's pins are given in the following table.

===========  =========  ======================================================
Pin          Direction  Function
===========  =========  ======================================================
VDD, VSS     supply     1.14 to 1.26 V
IBIAS        input      8 uA into the pin
CLK          input      conversion clock, 50 % duty; low settles, high evaluates
IN[7:1]      input      input lines of the seven cells
WWL[7:1]     input      write word lines, pulse of at most 5 ns after CLK falls
WD           input      write data
TEST         input      each cell follows IN alone
REP          input      the half-unit replica sinks from COL
PADEN        input      connects PAD to COL
PAD          analog     tester's current sink in test mode
TRIM[3:0]    input      ladder DAC code, 8 nominal
HALF         input      adds half a DAC step
T[7:1]       output     thermometer code, valid from the decision after CLK
                        rises until the next decision
===========  =========  ======================================================

The trim controller's ports are given in the following table. Its clock
runs at 100 MHz, and cmp4 and conv are synchronised by two flops each.

==============  =========  ===================================================
Port            Direction  Function
==============  =========  ===================================================
clk             input      100 MHz controller clock
rst_n           input      asynchronous reset, active low
start           input      a rising edge starts a search
cmp4            input      T[4] of the column
conv            input      CLK of the column
host_in[7:1]    input      host's IN, passed through while idle
host_test       input      host's TEST, passed through while idle
host_rep        input      host's REP, passed through while idle
host_trim[3:0]  input      code copied by load while idle
host_half       input      HALF copied by load while idle
load            input      copies host_trim and host_half
in[7:1], test   output     column's IN and TEST
rep, half       output     column's REP and HALF
trim[3:0]       output     column's TRIM
busy            output     search in progress
ok              output     the last search converged and passed both checks
==============  =========  ===================================================

3 Operation and timing
======================

A conversion takes one CLK period. The host launches IN, WWL and WD on the
falling edge of CLK, and COL settles while CLK is low. During that phase both
nodes of every comparator latch are precharged to VDD and equalised, and CKL
holds the SR latches in their unstable state (Y = YB = 1), so the output
latches hold T. When CLK rises the comparators regenerate. While CKL is
still high, each SR latch passes its comparator's decision on at once, so T
changes as soon as the comparator decides. CKL falls t_d after CLK rises and
freezes the SR latches. A comparator still undecided then would leave its SR
latch to resolve from the unstable state, so every decision at 0.1 LSB of
overdrive must come at least 0.5 ns before CKL falls. The host captures T on
the next falling edge of CLK, as the pattern bench does. A weight written in
a cycle takes part in that cycle's conversion.

After power-up the codes are valid from 2.24 us at tt and 2.54 us at ss
after VDD reaches 90 % of its level, from the 45th and the 51st conversion
at 20 MS/s, and codes before that are not valid (``make wakeup`` at tt and
ss on the design of the CI run of the README, section 7, schematic with
tarcol_slice extracted, with VDD, the host's supply and IBIAS ramped
together in 10 ns and no initial condition; ff was not run).

The timing is given in the following table, from the CI run of the README,
section 7. The clock delay and the decision times come from the model
bench's slice decks (schematic clock generator, extracted slice), the
column's t_d from the clock generator bench, and the resolution and
decision slack from the slice's own configuration (signoff/slice.toml).

==================================================  =======  =======  =======
Figure                                              tt       ss       ff
==================================================  =======  =======  =======
CKL falls after CLK rises (model bench)             4.39 ns  5.05 ns  4.13 ns
CKL falls after CKC rises, column (clkgen bench)    4.22 ns  4.82 ns  4.00 ns
Decision after CLK rises, 1 LSB overdrive           1.76 ns  1.92 ns  1.72 ns
Decision after CLK rises, 0.1 LSB overdrive         2.23 ns  2.47 ns  2.22 ns
Regeneration time constant                          0.20 ns  0.24 ns  0.22 ns
Decision to T                                       0.21 ns  0.23 ns  0.19 ns
0.1 LSB resolved after CKC rises (extracted slice)  2.09 ns  2.28 ns  2.10 ns
Decision ahead of CKL falling, 0.1 LSB (extracted)  2.12 ns  2.53 ns  1.89 ns
CKC and CKL skew, slice 7 against slice 1           10.1 ps  8.8 ps   10.6 ps
==================================================  =======  =======  =======

The skew comes from the clock skew bench, which wires the seven slices to
the clock generator through an estimate of 850 um of Metal3 (design notes,
section 1.11).

The column also runs at 40 MS/s with CLK high for 7.5 ns and low for
17.5 ns. The high phase covers t_d at ss and the SR latch's race for an
input 0.01 LSB from its threshold, and the low phase is COL's and the
slices' settle phase (design notes, sections 1.13 and 1.14). The timing
of both modes is given in the following table, from ``signoff sim`` runs
of the pattern, step and resolve benches on the extracted slice. Power is
averaged over the 64-cycle pattern.

==================================================  =========  =========  =========
Figure                                              tt         ss         ff
==================================================  =========  =========  =========
Least CLK high time, 40 MS/s                        7.5 ns     7.5 ns     7.5 ns
Least CLK low time, 40 MS/s                         17.5 ns    17.5 ns    17.5 ns
Pattern codes right, 20 MS/s, 50 % clock            64 of 64   64 of 64   64 of 64
Pattern codes right, 40 MS/s, CLK high 7.5 ns       64 of 64   64 of 64   64 of 64
Step sequence codes right, 40 MS/s, high 7.5 ns     14 of 14   14 of 14   14 of 14
Pattern codes right, 40 MS/s, 50 % clock (stretch)  62 of 64   64 of 64   58 of 64
Power, 20 MS/s                                      1.48 mW    1.32 mW    1.65 mW
Power, 40 MS/s, CLK high 7.5 ns                     1.61 mW    1.44 mW    1.81 mW
Y and YB apart before CKC falls, 0.01 LSB, 40 MS/s             4.60 ns
==================================================  =========  =========  =========

The least times are the ones run, not bounds found by a search. COL and
slice 7's nd through the step sequence at 40 MS/s and tt are plotted below
(step bench, extracted slice).

.. image:: step_40msps.png
   :width: 80 %

4 Electrical characteristics
============================

.. include:: characteristics.rst

The thresholds before trim (code 8, the model bench's column sweep) and
after trim (the thresholds bench's nominal runs) at each corner are plotted
below, with the model's own thresholds at code 8. The plots are made by
``make plots`` from the same run.

.. image:: thresholds_trim.png
   :width: 80 %

The post-trim errors of the ten mismatch samples at each corner are plotted
below.

.. image:: thresholds_samples.png
   :width: 80 %

The comparator's decision at 0.1 LSB of overdrive at ss, 1.14 V, -40 C
(resolve bench, extracted slice) is plotted below.

.. image:: resolve_decision.png
   :width: 80 %

Noise is not simulated. ngspice has no periodic noise analysis, and its
devices are silent in transient, so no figure of this datasheet carries
noise.

5 Trim procedure
================

The trim controller searches the DAC code in production test. Its registers
are given in the following table.

=============  =====  ==========================================================
Register       Reset  Function
=============  =====  ==========================================================
trim[3:0]      8      DAC code
half           0      half step, off during the search and on after it
busy           0      search in progress
ok             0      the last search converged and passed both checks
=============  =====  ==========================================================

The tester runs the following steps.

1. Apply VDD, IBIAS and CLK at 20 MHz, and release rst_n with start, load
   and the host lines low. Wait until the codes are valid (section 3).
2. Pulse start. The controller selects cells 1 to 3 and the replica in test
   mode (5.5 units, comparator four's threshold), clears HALF and sets the
   DAC bits from the MSB down, keeping a bit while T[4] stays high. After
   each code change it waits SETTLE = 20 clk cycles (200 ns) for VBR, then
   two rising edges of CLK, and reads T[4] through its two-flop
   synchroniser.
3. The search checks code c - 1 and code c + 1, both with HALF on, which must
   read 1 and 0. It then leaves code c with HALF on and waits SETTLE again.
4. Wait for busy to fall, about 2 us after start (39 conversions at 20 MS/s
   in every thresholds run of the CI run), and read ok. A search that ends
   at code 0 or 15, or fails a check, leaves ok low and the part is
   rejected.
5. Store trim[3:0] and half in the product's non-volatile memory. After every
   reset or power-up the host restores them with host_trim, host_half and a
   load pulse while the controller is idle.

The 200 ns wait leaves at most 0.012 LSB of an MSB step at comparator four
at every corner (section 4, VBR 200 ns after an MSB trim step, CI run,
extracted slice). That row
judges only the 200 ns of SETTLE = 20, so a shorter SETTLE is not
characterised. The controller's flow figures (100 MHz, 5 % derate, slow and
fast Liberty) are in section 4.

6 Threshold sweeps through PAD
==============================

A threshold is the PAD current at which its comparator toggles, with TEST,
REP and every IN low and PADEN high, so the column carries the always-on
two units and the pad's current. Its error in LSB is that current over the
LSB less (j - 0.5) for threshold j. The LSB is the mean measured unit-cell
current. On the tester it comes from the null method of the plan (the shift
of comparator four's toggle current when a group of three cells is
selected); the benches read the seven sink devices' currents directly at
comparator four's operating point.

The benches bisect each threshold within +/-0.75 LSB of nominal, with CLK
at 10 MHz, and set the pad 15 ns after CLK rises, once T has taken the
decision. Each step is judged on the next conversion, so COL has 93 ns to
settle with the pad's and ESD's 2 pF, the same as two conversions at
20 MHz. On the ss sample of seed 3 the seven trips came out the same to the
digit with one conversion at 10 MHz as with two at 20 MHz, while one
conversion at 20 MHz moved two trips by a bin (design notes, section 1.9).
A tester channel adds its own capacitance C, and the settling time must then
be at least 93 ns x (2 pF + C) / 2 pF. Mismatch samples are bisected in
0.047 LSB bins, the nominal runs in 0.012 LSB bins and the model bench's
column sweep in 0.023 LSB bins.

7 Real-number model
===================

The model (model/tarcol_column.sv, Icarus) follows the column's equations.
The column current is the always-on sink, each cell whose input is high and
whose weight (or TEST) is set, the replica with REP and the pad with PADEN.
Slice j decides T[j] = 1 when its copy of the column current, g_j I_col,
exceeds its reference of 2j + 3 half-units at the trim code and HALF plus its
offset. The decision comes after a time t0 + tau ln(I_0 / abs(overdrive)) from
CLK rising, or when CKL falls for a comparator still undecided, and VBR
follows a code change with the ladder's time constant. The supply current
is a static part, the column current in the diode and the seven copy legs,
and a charge per conversion.

The model bench characterises the blocks at each corner: the cells, replica
and always-on sink into the input mirror (operating points), the ladder's
diode current at all 32 codes and its settling after an MSB step, and each
slice alone on the mirror and ladder at code 8, whose trip is bisected
through the pad to 0.012 LSB and gives the mirror's gain and the slice's
offset, with the decision time at 1 and 0.1 LSB of overdrive. It writes the
parameters file, sweeps the model in Icarus through the pad as the
thresholds bench does, and sweeps the transistor column at code 8 in the
same run. The model's agreement is given in the following table, from the
CI run of the README, section 7.

=================================  ==================  ==================  ==================
Figure                             tt                  ss                  ff
=================================  ==================  ==================  ==================
Largest gap, model against column  0.023               0.023               0.023
Model thresholds at code 8         +0.012              +0.012 to +0.035    -0.012 to +0.012
Column thresholds at code 8        -0.012 to +0.035    +0.012 to +0.035    -0.035 to +0.012
Model bench CPU time               184 CPU-s            181 CPU-s            177 CPU-s
=================================  ==================  ==================  ==================

The figures are in LSB, in the 0.023 LSB bins of both sweeps, so a gap of
0.023 LSB is one bin. The model bench's parameters of the tt run are
committed as model/params_tt_27C_1v20.txt (``make model_params``).

The trim procedure was run on the model over 1,000 seeded mismatch draws
(``make trim_yield``, 47 CPU-s) with the tt parameters that ``make
model_params`` wrote before the slice was redrawn for 40 MS/s
(model/params_tt_27C_1v20.txt of commit ebc3cd2) and spreads from ten
mismatch samples of the model bench's block simulations at tt (``make
model_spreads``). The spreads are 1.0 % for a cell, 0.89 % for the
replica, 1.0 % for the always-on sink and 1.3 % for the ladder's half-unit,
and 0.30 uA for a slice's trip referred to its copy leg, which carries the
copy leg's gain mismatch. The results are given in the following table.

=====================================  ====================================
Figure                                 Result
=====================================  ====================================
Searches that ended ok                 1000 of 1000
Within +/-0.5 LSB after trim           1000 of 1000
Within +/-0.35 LSB after trim          1000 of 1000
Codes after the search (with HALF)     4: 4, 5: 45, 6: 162, 7: 356, 8: 288,
                                       9: 118, 10: 25, 11: 2
Sigma before trim (code 8)             0.054 (threshold 1) to 0.123 LSB
                                       (threshold 7)
Sigma after trim                       0.026 (threshold 4) to 0.078 LSB
                                       (threshold 7)
Worst error after trim                 -0.265 LSB (threshold 7)
=====================================  ====================================

No draw failed. The model's spread after trim is smaller than that of
the transistor column's ten mismatch samples in section 4 (CI run,
schematic with tarcol_slice extracted) at thresholds 2,
3, 5 and 6 at every corner and at threshold 7 at tt and ss. At threshold 6
the model gives a sigma of 0.073 LSB and the samples give 0.125, 0.142 and
0.115 LSB at tt, ss and ff, and at threshold 7 the model gives 0.078 LSB
and the samples 0.086, 0.102 and 0.071 LSB. The yield within +/-0.35 LSB
is therefore the model's and not the column's, whose samples miss
threshold6_stretch at every corner. The transistor column's mismatch
samples of the CI run landed on codes 6 to 8, each with HALF, inside the
model's histogram.

On the present tt parameters, written from the slice drawn for 40 MS/s,
``make trim_yield`` stops on its own sweep check, because its sweep at
code 8 begins while the model's VBR still settles from the reset. It is
listed in signoff/pending as trim_yield.

8 Comparator slice layout
=========================

One layout of the comparator slice serves all seven slices. The reference
half-units fill four rows at the bottom, interdigitated with dummies around
one centroid, and a row of cascodes above them, one 4u/1u device per
half-unit in the same order, holds their drains. The bias row, the
sink mirrors and the PMOS mirrors follow, each mirror split into halves in
common centroid. The sink mirrors, the latch and the SR latch are placed
mirror-symmetric about one axis, so sinkp and sinkn are routed as a pair,
and the latch and SR latch share two rows around their own channel at the
top. The picture below is made by ``make plots`` from the drawn layout.

.. image:: tarcol_slice.png
   :width: 60 %

The slice's extracted figures are given in the following table, from the
run of its own configuration (``signoff/slice.toml``, extracted slice) in
the CI run of the README, section 7. The area is the drawn layout's
bounding box.

==============================================  ============  =============
Figure                                          Limit         Worst
==============================================  ============  =============
Area                                                          16308 um2
Resolve 0.1 LSB from CKC rising                 at most 8 ns  2.28 ns, ss
Decision ahead of CKL falling                   at least 0.5  1.89 ns, ff
sinkp less sinkn capacitance                    +/-0.2 fF     0.0216 fF
LU.b and wide-metal spacing violations          0             0
==============================================  ============  =============

9 Pending checks
================

The checks below are not met or not built, each with its reason. They are
listed in signoff/pending, which CI prints.

=====================  ========================================================
Item                   Figure and reason
=====================  ========================================================
stretch_40msps         62, 64 and 58 of 64 codes right at 40 MS/s with the
                       50 % clock at tt, ss and ff (stretch). A 12.5 ns
                       settle phase needs COL's time constant at most 3.5 ns.
crossing_slice_trip    slice_trip +0.051 LSB at ss, 1.26 V, -40 C, one
                       bisection bin past +/-0.05 LSB.
slice_rails            The slice's own rail ports, their resistance in the
                       column netlist and the rail-drop row are not built.
model_settling         The model has no COL settling or slice recovery yet.
release_15row_budget   The 15-row release's budget table is not built.
release_15row_range    The 15-row slice's input range is not built.
stretch_thresholds     threshold6_stretch -0.407, -0.462 and -0.383 LSB at tt,
                       ss and ff, threshold2_stretch +0.364 LSB at ss
                       (stretch, +/-0.35 LSB).
pattern_seeds          Seed 3 at ss stopped on a time step too small.
trim_yield             ``make trim_yield`` stops on its sweep check with the
                       present tt parameters (section 7).
ci_cpu                 The whole signoff run took 16,986 CPU-s in the last
                       CI run, on slower cores, against about 12,000.
=====================  ========================================================
