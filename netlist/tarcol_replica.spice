* ----------------------------------------------------------------------------
* tarcol_replica.spice : half-unit replica sink
* ----------------------------------------------------------------------------

.subckt tarcol_replica COL REP VBN VDD VSS

* switch driver, as in the weight cell
xmpr   repb  REP   VDD   VDD sg13_lv_pmos w=0.6u  l=0.13u
xmnr   repb  REP   VSS   VSS sg13_lv_nmos w=0.6u  l=0.13u
xmpsw  sw    repb  VDD   VDD sg13_lv_pmos w=0.6u  l=0.13u
xmnsw  sw    repb  VSS   VSS sg13_lv_nmos w=0.3u  l=0.13u

* series switch and off-state dump, as in the weight cell
xmsw   COL   sw    nsink VSS sg13_lv_nmos w=2u    l=0.13u
xmdump VDD   repb  nsink VSS sg13_lv_nmos w=0.5u  l=0.5u

* half-unit sink, two unit devices in series
* The stack is a 4u/8u channel built from the unit's own segments, so it
* carries 0.485 to 0.491 of a unit over the corners. A 2u/4u device would
* carry 0.436 to 0.472 (narrow-width shift) with a quarter of the area.
xmsnk1 nsink VBN   nmid  VSS sg13_lv_nmos w=4u    l=4u
xmsnk2 nmid  VBN   VSS   VSS sg13_lv_nmos w=4u    l=4u

* wire load estimate
cwsw   sw    VSS   1f

.ends tarcol_replica
