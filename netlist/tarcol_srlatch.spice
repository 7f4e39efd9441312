* ----------------------------------------------------------------------------
* tarcol_srlatch.spice : unstable-state NAND SR latch
* ----------------------------------------------------------------------------
* OUTP and OUTN are the comparator latch nodes, both at VDD during reset.
* CKL high forces X = XB = 0, so Y = YB = 1; when CKL falls, the first of X
* and XB to rise decides. OUTP low (input above reference) gives Y = 0.

.subckt tarcol_srlatch OUTP OUTN CKL Y YB VDD VSS

* input NAND, X = !(OUTP & CKL)
* Weak PMOS and strong NMOS pull the trip point down, so X stays low while
* OUTP is only part way down from VDD in common mode.
xmpx1  X   OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xmpx2  X   CKL  VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xmnx1  X   OUTP nx  VSS sg13_lv_nmos w=2u   l=0.2u
xmnx2  nx  CKL  VSS VSS sg13_lv_nmos w=2u   l=0.2u

* input NAND, XB = !(OUTN & CKL)
xmpxb1 XB  OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xmpxb2 XB  CKL  VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xmnxb1 XB  OUTN nxb VSS sg13_lv_nmos w=2u   l=0.2u
xmnxb2 nxb CKL  VSS VSS sg13_lv_nmos w=2u   l=0.2u

* cross-coupled NAND, Y = !(X & YB)
* Devices are wider and longer than minimum to keep the race's mismatch low.
xmpy1  Y   X    VDD VDD sg13_lv_pmos w=2u   l=0.26u
xmpy2  Y   YB   VDD VDD sg13_lv_pmos w=2u   l=0.26u
xmny1  Y   X    ny  VSS sg13_lv_nmos w=2u   l=0.26u
xmny2  ny  YB   VSS VSS sg13_lv_nmos w=2u   l=0.26u

* cross-coupled NAND, YB = !(XB & Y)
xmpyb1 YB  XB   VDD VDD sg13_lv_pmos w=2u   l=0.26u
xmpyb2 YB  Y    VDD VDD sg13_lv_pmos w=2u   l=0.26u
xmnyb1 YB  XB   nyb VSS sg13_lv_nmos w=2u   l=0.26u
xmnyb2 nyb Y    VSS VSS sg13_lv_nmos w=2u   l=0.26u

.ends tarcol_srlatch
