* ----------------------------------------------------------------------------
* tarcol_outlatch.spice : NAND output latch of one slice
* ----------------------------------------------------------------------------
* Y = 0 sets T, YB = 0 clears it, and Y = YB = 1 (SR latch in reset) holds.

.subckt tarcol_outlatch Y YB T VDD VSS

* T = !(Y & TB)
xmpt1  T   Y   VDD VDD sg13_lv_pmos w=1u   l=0.13u
xmpt2  T   TB  VDD VDD sg13_lv_pmos w=1u   l=0.13u
xmnt1  T   Y   nt  VSS sg13_lv_nmos w=1u   l=0.13u
xmnt2  nt  TB  VSS VSS sg13_lv_nmos w=1u   l=0.13u

* TB = !(YB & T)
xmptb1 TB  YB  VDD VDD sg13_lv_pmos w=1u   l=0.13u
xmptb2 TB  T   VDD VDD sg13_lv_pmos w=1u   l=0.13u
xmntb1 TB  YB  ntb VSS sg13_lv_nmos w=1u   l=0.13u
xmntb2 ntb T   VSS VSS sg13_lv_nmos w=1u   l=0.13u

* wire load estimate
* Taken from the extraction of the slice's own SR latch, a NAND pair of the
* same shape: 4.7 fF on its gate outputs and 1.7 fF on its stack nodes. The
* stack nodes float whenever both of their devices are off, and without
* their share a Newton attempt across a decision left the rails by kilovolts.
cwt    T   VSS 5f
cwtb   TB  VSS 5f
cwnt   nt  VSS 1.7f
cwntb  ntb VSS 1.7f

.ends tarcol_outlatch
