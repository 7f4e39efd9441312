* ----------------------------------------------------------------------------
* tarcol_slice.spice : current comparator slice with SR latch
* ----------------------------------------------------------------------------
* The input stage is open loop. A common-gate NMOS (xmcg) supplies the summing
* node S, its gate a PMOS follower's shift above COL, so S sits near COL while
* it carries the small sink I0 at the trip point. Copy current beyond the
* reference and I0 cuts it off, and a wide PMOS clamp (xmcl) takes the excess,
* its gate an NMOS follower's shift below COL. A common-gate PMOS at S would
* need its gate below VSS at ss with 9 units in the column. The clamp current
* is mirrored into OUTP, so its weak-inversion leakage at the trip point reaches
* both latch nodes and cancels. VBN is not used inside the slice.

.subckt tarcol_slice COL VBR VCAS G1 G2 G4 G8 G16 D1 D2 D4 D8 D16 S CKC CKL Y YB VBN VBP VDD VSS

* copy leg
* 10u/0.8u holds the leg's share of threshold 7 under 0.05 LSB sigma with half
* the gate area of 16u/1u, which takes COL's time constant under 4.9 ns.
* Legs shorter than 0.8 um gain little, as the kit's 2 nm length spread is
* then already 0.22 % of the current.
xmcopy S      COL    VDD    VDD sg13_lv_pmos w=10u   l=0.8u ng=3

* reference groups of 1, 2, 4, 8 and 16 half-units (4u/8u fingers)
* Each group is one device of n fingers. Its mismatch draw then has the
* statistics of the group's total, which is all the summing node sees, and the
* simulation carries 5 devices instead of 31.
xr1    r1     G1     VSS    VSS sg13_lv_nmos w=4u    l=8u
xr2    r2     G2     VSS    VSS sg13_lv_nmos w=8u    l=8u ng=2
xr4    r4     G4     VSS    VSS sg13_lv_nmos w=16u   l=8u ng=4
xr8    r8     G8     VSS    VSS sg13_lv_nmos w=32u   l=8u ng=8
xr16   r16    G16    VSS    VSS sg13_lv_nmos w=64u   l=8u ng=16

* reference cascodes, one 4u/1u finger per half-unit
* They hold every half-unit's drain at the ladder diode's drain voltage
* (0.21 to 0.28 V over the corners) whatever S does, so the thresholds do not
* tilt with COL and S's swings do not reach VBR. One cascode finger per
* reference finger keeps the ladder's current density and drain voltage.
* An unused group has its drain on VSS, so its cascode conducts nothing.
xc1    D1     VCAS   r1     VSS sg13_lv_nmos w=4u    l=1u
xc2    D2     VCAS   r2     VSS sg13_lv_nmos w=8u    l=1u ng=2
xc4    D4     VCAS   r4     VSS sg13_lv_nmos w=16u   l=1u ng=4
xc8    D8     VCAS   r8     VSS sg13_lv_nmos w=32u   l=1u ng=8
xc16   D16    VCAS   r16    VSS sg13_lv_nmos w=64u   l=1u ng=16

* input-side bias, half a unit
xmpb   bias   VBP    VDD    VDD sg13_lv_pmos w=4u    l=2u ng=2
* The diode and the I0 sink are twice a half-unit in each dimension, because
* I0's error reaches the trip point in full.
xmnb   bias   bias   VSS    VSS sg13_lv_nmos w=8u    l=16u ng=2

* I0 sink at S
xmi0   S      bias   VSS    VSS sg13_lv_nmos w=8u    l=16u ng=2

* shift up, 0.75 uA
* Source and bulk are tied, so the shift does not move with COL. The gate
* loads COL, so the device is short and narrow. 12u/0.6u at 0.75 uA has 3/8
* of the gate area of 32u at 3 uA, and its lower current density still leaves
* every S - COL and trip row of the slice bench met.
xmfb   up     VBP    VDD    VDD sg13_lv_pmos w=0.75u l=2u
xmf    VSS    COL    up     up  sg13_lv_pmos w=12u   l=0.6u ng=3

* common gate
* Wide devices are split into fingers of 4 um at most, because the model
* gives nonphysical currents for single fingers much wider than that.
* The short channel's threshold rises at the cold, slow corner as the
* follower's does, which holds S within 21 mV of COL at the trip point over
* the corners (41 mV at ss with 16u/1u). The width keeps S within 200 mV of
* COL at code 0, where slice 7's device carries 56 uA. Shorter still centres
* S better but lowers the clamp's leakage, and with it the sinks' common
* current, so the decision comes later.
xmcg   cgd    up     S      VSS sg13_lv_nmos w=16u   l=0.4u ng=4

* shift down, 2 uA
* Its gate loads COL as well, and its bulk is VSS, so its gate capacitance is
* not bootstrapped. 8u/0.5u at 2 uA keeps the current density of 12u at
* 3 uA, and with it the clamp's gate and leakage at ff, at two thirds of the
* gate area. A 6u device shifted further and took the trip at ff past -0.1 LSB.
xmdf   VDD    COL    down   VSS sg13_lv_nmos w=8u    l=0.5u ng=2
xmdfb  down   bias   VSS    VSS sg13_lv_nmos w=2u    l=8u

* clamp and its mirror
* Kept in weak inversion up to 52 uA, so its current rises steeply with S.
xmcl   clamp  down   S      S   sg13_lv_pmos w=100u  l=0.2u ng=25
xmcd   clamp  clamp  VSS    VSS sg13_lv_nmos w=8u    l=2u ng=2
xmcc   sinkp  clamp  VSS    VSS sg13_lv_nmos w=8u    l=2u ng=2

* common-gate mirror, PMOS then NMOS, unity gain
* The wide diode keeps xmcg saturated with 60 uA at ff and 85 C. Half a
* micron halves cgd's gate area, so cgd recovers from a branch that carried
* 56 uA within the settle phase. The NMOS pair at W/L 2 holds nd below
* 0.6 V at 60 uA, a third of the swing at W/L 0.5, for the same reason.
xmd    cgd    cgd    VDD    VDD sg13_lv_pmos w=32u   l=0.5u ng=8
xmpc   nd     cgd    VDD    VDD sg13_lv_pmos w=32u   l=0.5u ng=8
xmnd   nd     nd     VSS    VSS sg13_lv_nmos w=6u    l=3u ng=2
xmnl   sinkn  nd     VSS    VSS sg13_lv_nmos w=6u    l=3u ng=2

* keep-alive currents, 6 uA through xmd and through each NMOS diode
* No mirror gate may collapse when its branch cuts off, or it takes longer
* than the 17.5 ns settle phase of the 40 MS/s clock to recover after a
* large step. At code 7 slice 7's xmcg cuts off, and with 3 uA and 1 uA the
* nodes' residues took 4 uA of margin at ff (design notes, section 1.14).
* xmkn and xmkc are a matched pair, one on each latch side; xmk is matched
* by the reference sink.
xmk    cgd    bias   VSS    VSS sg13_lv_nmos w=12u   l=16u ng=2
xmkn   nd     VBP    VDD    VDD sg13_lv_pmos w=6u    l=2u ng=2
xmkc   clamp  VBP    VDD    VDD sg13_lv_pmos w=6u    l=2u ng=2

* reference sink of OUTP, I0 plus the keep-alive of xmd
* It has its own diode, the same as xmnd, so the latch kicks both sides' sink
* gates alike and never reaches the bias of I0. xmrp must stay the same as
* xmnl, because the longer of two unequal sinks leaves saturation earlier
* while the latch nodes fall (0.08 LSB at ss with 2u/8u against 2u/4u).
* xmpr is I0 plus xmk's current in unit geometry, trimmed to centre the
* slice's systematic trip error over the corners (clamp leakage, mirror
* conductances and the nodes' recovery differ between the two sides).
xmpr   refp   VBP    VDD    VDD sg13_lv_pmos w=10.9u l=2u ng=3
xmnr   refp   refp   VSS    VSS sg13_lv_nmos w=6u    l=3u ng=2
xmrp   sinkp  refp   VSS    VSS sg13_lv_nmos w=6u    l=3u ng=2

* sink node balance
* The latch integrates the sink currents while both nodes fall, so sinkp and
* sinkn must carry equal capacitance. This dummy matches xmcc on sinkn.
xmdum  sinkn  VSS    VSS    VSS sg13_lv_nmos w=8u    l=2u ng=2

* latch
* The NMOS pair also cascodes the sinks. Both nodes start at VDD, so the PMOS
* pair stays off until the sink currents have pulled the nodes down by a
* threshold, and the input difference is integrated before regeneration.
xmp3   OUTP   OUTN   VDD    VDD sg13_lv_pmos w=2u    l=0.5u
xmp4   OUTN   OUTP   VDD    VDD sg13_lv_pmos w=2u    l=0.5u
xmn1   OUTP   OUTN   sinkp  VSS sg13_lv_nmos w=1u    l=0.5u
xmn2   OUTN   OUTP   sinkn  VSS sg13_lv_nmos w=1u    l=0.5u

* precharge and equaliser, on while CKC is low
xmpre1 OUTP   CKC    VDD    VDD sg13_lv_pmos w=1u    l=0.13u
xmpre2 OUTN   CKC    VDD    VDD sg13_lv_pmos w=1u    l=0.13u
xmeq   OUTP   CKC    OUTN   VDD sg13_lv_pmos w=1u    l=0.13u

* SR latch
xsr    OUTP   OUTN   CKL    Y      YB     VDD VSS tarcol_srlatch

.ends tarcol_slice
