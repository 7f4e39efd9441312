* ----------------------------------------------------------------------------
* tarcol_ladder.spice : trimmed reference ladder and VBR diode
* ----------------------------------------------------------------------------
* The diode is 20 reference half-units under the slices' reference cascode,
* so every half-unit carries a twentieth of the ladder current, 4 uA at code 8
* (HALF off). A step is 1.35 % of code 8, and codes 1 to 14 span -9.5 % to
* +8.1 %. Steps are steered between VBR and VSS, so every source keeps its
* current and drain voltage and VBP sees no kick at a code change.

.subckt tarcol_ladder VBP TRIM3 TRIM2 TRIM1 TRIM0 HALF VBR VCAS VDD VSS

* base source, 89 % of code 8
* Unit source geometry, narrowed to set the code 8 current.
xmb1   VBR   VBP   VDD   VDD sg13_lv_pmos w=7.69u l=2u
xmb2   VBR   VBP   VDD   VDD sg13_lv_pmos w=7.69u l=2u
xmb3   VBR   VBP   VDD   VDD sg13_lv_pmos w=7.69u l=2u
xmb4   VBR   VBP   VDD   VDD sg13_lv_pmos w=7.69u l=2u
xmb5   VBR   VBP   VDD   VDD sg13_lv_pmos w=7.69u l=2u
xmb6   VBR   VBP   VDD   VDD sg13_lv_pmos w=7.69u l=2u
xmb7   VBR   VBP   VDD   VDD sg13_lv_pmos w=7.69u l=2u
xmb8   VBR   VBP   VDD   VDD sg13_lv_pmos w=7.69u l=2u
xmb9   VBR   VBP   VDD   VDD sg13_lv_pmos w=7.69u l=2u

* step sources, 1.08 uA each
* One long device per step, repeated for the binary weights. Its ratio to
* the unit source moves under 0.5 % over the corners.
xms0   n0    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms1a  n1    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms1b  n1    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms2a  n2    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms2b  n2    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms2c  n2    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms2d  n2    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms3a  n3    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms3b  n3    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms3c  n3    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms3d  n3    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms3e  n3    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms3f  n3    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms3g  n3    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xms3h  n3    VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u

* half step, two step devices in series
xmhfa  nha   VBP   VDD   VDD sg13_lv_pmos w=3.7u  l=7u
xmhfb  nh    VBP   nha   VDD sg13_lv_pmos w=3.7u  l=7u

* control complements
xmpi0  trb0  TRIM0 VDD   VDD sg13_lv_pmos w=1u    l=0.13u
xmni0  trb0  TRIM0 VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u
xmpi1  trb1  TRIM1 VDD   VDD sg13_lv_pmos w=1u    l=0.13u
xmni1  trb1  TRIM1 VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u
xmpi2  trb2  TRIM2 VDD   VDD sg13_lv_pmos w=1u    l=0.13u
xmni2  trb2  TRIM2 VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u
xmpi3  trb3  TRIM3 VDD   VDD sg13_lv_pmos w=1u    l=0.13u
xmni3  trb3  TRIM3 VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u
xmpih  hb    HALF  VDD   VDD sg13_lv_pmos w=1u    l=0.13u
xmnih  hb    HALF  VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u

* steering pairs, to VBR when the bit is set, else to VSS
xmon0  VBR   trb0  n0    VDD sg13_lv_pmos w=2u    l=0.13u
xmof0  VSS   TRIM0 n0    VDD sg13_lv_pmos w=2u    l=0.13u
xmon1  VBR   trb1  n1    VDD sg13_lv_pmos w=2u    l=0.13u
xmof1  VSS   TRIM1 n1    VDD sg13_lv_pmos w=2u    l=0.13u
xmon2  VBR   trb2  n2    VDD sg13_lv_pmos w=2u    l=0.13u
xmof2  VSS   TRIM2 n2    VDD sg13_lv_pmos w=2u    l=0.13u
xmon3  VBR   trb3  n3    VDD sg13_lv_pmos w=2u    l=0.13u
xmof3  VSS   TRIM3 n3    VDD sg13_lv_pmos w=2u    l=0.13u
xmonh  VBR   hb    nh    VDD sg13_lv_pmos w=2u    l=0.13u
xmofh  VSS   HALF  nh    VDD sg13_lv_pmos w=2u    l=0.13u

* ladder diode, 20 reference half-units under their cascode
* The cascode is the slices' reference cascode, one 4u/1u finger per
* half-unit, so the diode's drain sits where every reference half-unit's does.
* Ten units rather than eight: VBR's settling after a trim step is the
* reference gates' capacitance over the diode's gm, and at ff the cascoded
* diode, its drain near saturation, needs the extra gm.
xmdio  rdio  VBR   VSS   VSS sg13_lv_nmos w=80u   l=8u ng=20
xmdc   VBR   VCAS  rdio  VSS sg13_lv_nmos w=80u   l=1u ng=20

* cascode gate, 4 uA from a half-width unit source
* A diode of cascode geometry stands on a narrow device that its own gate
* holds in triode, which puts the cascodes' sources near 0.21, 0.25 and
* 0.28 V at ss, tt and ff. That follows the half-units' saturation voltage
* over temperature and leaves the ladder's cascode at least 0.1 V.
xmcb   VCAS  VBP   VDD   VDD sg13_lv_pmos w=4u    l=2u
xmct   VCAS  VCAS  ncas  VSS sg13_lv_nmos w=4u    l=1u
xmcs   ncas  VCAS  VSS   VSS sg13_lv_nmos w=0.5u  l=2u

* VBR decoupling
* The 77 reference half-units that the column ties to VBR already hold it with
* about 18 pF of gate capacitance, and the diode adds 5 pF. Added MIM would
* only slow the settling after a trim step (25 pF more gives 0.12 LSB left
* 200 ns after an MSB step), so none is placed.

* VBR wire load estimate, about 400 um of Metal2
cvbr   VBR   VSS   80f

.ends tarcol_ladder
