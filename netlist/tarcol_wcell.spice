* ----------------------------------------------------------------------------
* tarcol_wcell.spice : weight cell with unit current sink
* ----------------------------------------------------------------------------
* The weight is stored on node q, its complement on qb. Benches start both
* from .ic, because an operating point leaves the latch metastable.

.subckt tarcol_wcell COL IN WWL WD TEST VBN VDD VSS

* write data complement
xmpwd  wdb   WD    VDD   VDD sg13_lv_pmos w=1u    l=0.13u
xmnwd  wdb   WD    VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u

* storage latch
* Weak latch PMOS and strong access NMOS let the NMOS side win every write.
xmpq   q     qb    VDD   VDD sg13_lv_pmos w=0.3u  l=0.26u
xmnq   q     qb    VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u
xmpqb  qb    q     VDD   VDD sg13_lv_pmos w=0.3u  l=0.26u
xmnqb  qb    q     VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u

* write access
xmaq   q     WWL   WD    VSS sg13_lv_nmos w=0.6u  l=0.13u
xmaqb  qb    WWL   wdb   VSS sg13_lv_nmos w=0.6u  l=0.13u

* swb = !(IN & (q | TEST))
xmpg1  swb   IN    VDD   VDD sg13_lv_pmos w=0.6u  l=0.13u
xmpg2  swb   q     pg    VDD sg13_lv_pmos w=0.6u  l=0.13u
xmpg3  pg    TEST  VDD   VDD sg13_lv_pmos w=0.6u  l=0.13u
xmng1  swb   IN    ng    VSS sg13_lv_nmos w=0.6u  l=0.13u
xmng2  ng    q     VSS   VSS sg13_lv_nmos w=0.6u  l=0.13u
xmng3  ng    TEST  VSS   VSS sg13_lv_nmos w=0.6u  l=0.13u

* switch driver
xmpsw  sw    swb   VDD   VDD sg13_lv_pmos w=0.6u  l=0.13u
xmnsw  sw    swb   VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u

* series switch, under 20 mV drop at 8 uA
xmsw   COL   sw    nsink VSS sg13_lv_nmos w=2u    l=0.13u

* off-state dump to VDD
* The sink current is steered, never stopped, so the sink stays saturated and
* its gate charge does not kick VBN, which would take about 150 ns to recover.
* The dump's VGS at 8 uA puts the sink drain where the column's trim point
* puts COL (0.61, 0.50, 0.73 V at tt, ss, ff), so the drain barely moves.
xmdump VDD   swb   nsink VSS sg13_lv_nmos w=0.5u  l=0.5u

* unit sink, long channel for matching and output resistance
xmsink nsink VBN   VSS   VSS sg13_lv_nmos w=4u    l=4u

* wire load estimate
cwq    q     VSS   1f
cwqb   qb    VSS   1f
cwsw   sw    VSS   1f

.ends tarcol_wcell
