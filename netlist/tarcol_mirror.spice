* ----------------------------------------------------------------------------
* tarcol_mirror.spice : column input diode and pad switch
* ----------------------------------------------------------------------------

.subckt tarcol_mirror COL PAD PADEN VDD VSS

* input diode, copy leg geometry
xmdio  COL   COL   VDD   VDD sg13_lv_pmos w=10u   l=0.8u ng=3

* pad enable complement
xmpen  padenb PADEN VDD  VDD sg13_lv_pmos w=1u    l=0.13u
xmnen  padenb PADEN VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u

* pad transmission gate
* Kept small because its junctions load COL in every mode.
xmntg  COL   PADEN PAD   VSS sg13_lv_nmos w=1u    l=0.13u
xmptg  COL   padenb PAD  VDD sg13_lv_pmos w=2u    l=0.13u

* column wire load estimate, about 300 um of Metal2
ccol   COL   VSS   60f

.ends tarcol_mirror
