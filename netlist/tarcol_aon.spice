* ----------------------------------------------------------------------------
* tarcol_aon.spice : always-on two-unit sink
* ----------------------------------------------------------------------------

.subckt tarcol_aon COL VBN VDD VSS

* unit sinks of cell geometry, switches held on
xmsw1  COL   VDD   nsink1 VSS sg13_lv_nmos w=2u   l=0.13u
xmsnk1 nsink1 VBN  VSS   VSS sg13_lv_nmos w=4u    l=4u
xmsw2  COL   VDD   nsink2 VSS sg13_lv_nmos w=2u   l=0.13u
xmsnk2 nsink2 VBN  VSS   VSS sg13_lv_nmos w=4u    l=4u

.ends tarcol_aon
