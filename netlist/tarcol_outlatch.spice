* ----------------------------------------------------------------------------
* tarcol_outlatch.spice : NAND output latch of one slice
* ----------------------------------------------------------------------------
* Y = 0 sets T, YB = 0 clears it, and Y = YB = 1 (SR latch in reset) holds.

.subckt tarcol_outlatch Y YB T VDD VSS

* The devices are 0.26 um long, as in the cross-coupled pair of the slice's
* SR latch. The latch has a whole phase to settle, and at minimum length it
* regenerated within one time step, where a Newton attempt across a decision
* could run away.

* T = !(Y & TB)
xmpt1  T   Y   VDD VDD sg13_lv_pmos w=1u   l=0.26u
xmpt2  T   TB  VDD VDD sg13_lv_pmos w=1u   l=0.26u
xmnt1  T   Y   nt  VSS sg13_lv_nmos w=1u   l=0.26u
xmnt2  nt  TB  VSS VSS sg13_lv_nmos w=1u   l=0.26u

* TB = !(YB & T)
xmptb1 TB  YB  VDD VDD sg13_lv_pmos w=1u   l=0.26u
xmptb2 TB  T   VDD VDD sg13_lv_pmos w=1u   l=0.26u
xmntb1 TB  YB  ntb VSS sg13_lv_nmos w=1u   l=0.26u
xmntb2 ntb T   VSS VSS sg13_lv_nmos w=1u   l=0.26u

* wire load estimate
* Taken from the extraction of the slice's own SR latch, built of the same
* NAND gates: 4.7 fF on X and XB and 1.7 fF on each stack node. The
* stack nodes float whenever both of their devices are off, and without
* their share a Newton attempt across a decision left the rails by kilovolts.
cwt    T   VSS 5f
cwtb   TB  VSS 5f
cwnt   nt  VSS 1.7f
cwntb  ntb VSS 1.7f

.ends tarcol_outlatch
