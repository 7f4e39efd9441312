.. ---------------------------------------------------------------------------
.. datasheet.rst : TARCOL column datasheet
.. ---------------------------------------------------------------------------

===============
TARCOL datasheet
===============

1 Description
=============

TARCOL converts the multiply-accumulate result of seven weight cells into a
3-bit thermometer code at 20 MS/s. The column current is 2 + k units of 8 uA
for a result k. Seven current comparators compare copies of it with trimmed
references of 2.5 to 8.5 units, each comparator ending in an SR latch forced
into its unstable state during reset. The column runs from 1.14 to 1.26 V
over -40 to 85 C on sg13_lv devices.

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
T[7:1]       output     thermometer code, taken when CKL falls after CLK
                        rises and held until the next such edge
===========  =========  ======================================================

3 Operation
===========

A conversion takes one CLK period. The host launches IN, WWL and WD on the
falling edge of CLK, and COL settles while CLK is low. During that phase both
nodes of every comparator latch are precharged to VDD and equalised, and CKL
holds the SR latches in their unstable state (Y = YB = 1), so the output
latches hold T. When CLK rises the comparators regenerate, CKL falls 3.95 to
4.73 ns later (clkgen bench at ff and ss, schematic clock generator, CI run
of the README, section 7) and the output latches take the new code. The host captures T on the next
falling edge, as the pattern bench does. A weight written in a cycle takes part in that cycle's
conversion.

4 Trim procedure
================

The trim controller (tarcol_trim) searches the DAC code in production test.
Its registers are given in the following table.

=============  =====  ==========================================================
Register       Reset  Function
=============  =====  ==========================================================
trim[3:0]      8      DAC code
half           0      half step, off during the search and on after it
busy           0      search in progress
ok             0      the last search converged and passed both checks
=============  =====  ==========================================================

The tester runs the following steps.

1. Apply VDD, IBIAS and CLK, and release rst_n with start, load and the host
   lines low.
2. Pulse start. The controller selects cells 1 to 3 and the replica in test
   mode (5.5 units, comparator four's threshold) and sets the DAC bits from
   the MSB down. After each code change it waits SETTLE clk cycles (200 ns)
   for VBR, then two rising edges of CLK, and reads T[4] through a two-flop
   synchroniser.
3. The search checks code c - 1 and code c + 1, both with HALF on, which must
   read 1 and 0. It then leaves code c with HALF on.
4. Wait for busy to fall and read ok. A search that ends at code 0 or 15, or
   fails a check, leaves ok low and the part is rejected.
5. Store trim[3:0] and half in the product's non-volatile memory. After every
   reset or power-up the host restores them with host_trim, host_half and a
   load pulse while the controller is idle.

For threshold sweeps through PAD, each bisection step must be held until COL
has settled to 0.01 LSB. With the pad's and ESD's 2 pF this takes two
conversions: one conversion after a 3-unit step the trip read 0.16 LSB off
(thresholds bench at tt, schematic; design notes, section 1.4). A tester channel adds its own capacitance C, and the hold must
then be at least 2 (2 pF + C) / 2 pF conversions.

5 Results
=========

The measured figures, each with the run that made it, are in the README's
results table, section 2. Its first tables come from the CI run of the
README, section 7, and from ``signoff sim`` runs, with the comparator slice
extracted from its layout and every other block on its schematic; the
tables after them are of the column as first built, on the schematic with
estimated wire loads.

6 Comparator slice layout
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
the whole CI run of the README, section 7, which ended SIGNOFF PASS. The
area is the drawn layout's bounding box.

==============================================  ============  =============
Figure                                          Limit         Worst
==============================================  ============  =============
Area                                                          14562 um2
Resolve 0.1 LSB from CKC rising                 at most 8     3.56 ns, ss
Decision ahead of CKL falling                   at least 0.5  0.76 ns, ff
sinkp less sinkn capacitance                    +/-0.2        0.0718 fF
LU.b and wide-metal spacing violations          0             0
==============================================  ============  =============
