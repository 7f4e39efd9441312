* ----------------------------------------------------------------------------
* tarcol_clkgen.spice : comparator and SR latch clocks
* ----------------------------------------------------------------------------
* CKC follows CLK. CKL = !(CKC & delayed CKC), so it falls t_d after CKC rises
* and rises at once when CKC falls, which starts the SR latch's reset early.
* About half of t_d is a poly resistor's RC into MOS gate capacitance, which
* hardly moves with VDD. Most of the rest is two long-channel stages, which
* stay slow at ss whatever the resistor's corner. No MIM capacitor is used,
* because its wcs corner at ss stretched the delay's spread from ff to ss
* beyond the comparator's own.

.subckt tarcol_clkgen CLK CKC CKL VDD VSS

* CKC buffer, sized for seven slices' precharge and switch gates
xmpc1  ckcb  CLK   VDD VDD sg13_lv_pmos w=2u   l=0.13u
xmnc1  ckcb  CLK   VSS VSS sg13_lv_nmos w=1u   l=0.13u
xmpc2  CKC   ckcb  VDD VDD sg13_lv_pmos w=8u   l=0.13u
xmnc2  CKC   ckcb  VSS VSS sg13_lv_nmos w=4u   l=0.13u

* long-channel stages, about 1.3 ns together at tt
* The 1 um channels give nearly the same stage delay at ss and ff. Each load
* is a gate of both types, so it holds over the swing and follows the MOS
* corner alone. Its 0.5 um2 sets the stage's share of t_d.
xmpd1  d1    CKC   VDD VDD sg13_lv_pmos w=0.5u l=1u
xmnd1  d1    CKC   VSS VSS sg13_lv_nmos w=0.3u l=1u
xcn1   VSS   d1    VSS VSS sg13_lv_nmos w=0.5u l=1u
xcp1   VDD   d1    VDD VDD sg13_lv_pmos w=0.5u l=1u
xmpd2  d2    d1    VDD VDD sg13_lv_pmos w=0.5u l=1u
xmnd2  d2    d1    VSS VSS sg13_lv_nmos w=0.3u l=1u
xcn2   VSS   d2    VSS VSS sg13_lv_nmos w=0.5u l=1u
xcp2   VDD   d2    VDD VDD sg13_lv_pmos w=0.5u l=1u

* RC stage, about 2.4 ns at tt
* A short-channel driver leaves the edge to the resistor (about 36 kOhm)
* and the 4 um2 gates of both types at its far end.
xmpd3  r3    d2    VDD VDD sg13_lv_pmos w=1u   l=0.13u
xmnd3  r3    d2    VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrd3   r3    d3    VSS     rppd         w=0.5u l=70u
xcn3   VSS   d3    VSS VSS sg13_lv_nmos w=2u   l=2u
xcp3   VDD   d3    VDD VDD sg13_lv_pmos w=2u   l=2u

* edge restore, minimum length to cut short the RC ramp's crowbar current
xmpd4  d4    d3    VDD VDD sg13_lv_pmos w=1u   l=0.13u
xmnd4  d4    d3    VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* CKL gate, ckln = !(CKC & d4)
xmpl1  ckln  CKC   VDD VDD sg13_lv_pmos w=1u   l=0.13u
xmpl2  ckln  d4    VDD VDD sg13_lv_pmos w=1u   l=0.13u
xmnl1  ckln  CKC   nl  VSS sg13_lv_nmos w=1u   l=0.13u
xmnl2  nl    d4    VSS VSS sg13_lv_nmos w=1u   l=0.13u

* CKL buffer, sized for seven SR latches
xmpl3  cklb  ckln  VDD VDD sg13_lv_pmos w=2u   l=0.13u
xmnl3  cklb  ckln  VSS VSS sg13_lv_nmos w=1u   l=0.13u
xmpl4  CKL   cklb  VDD VDD sg13_lv_pmos w=6u   l=0.13u
xmnl4  CKL   cklb  VSS VSS sg13_lv_nmos w=3u   l=0.13u

* wire load estimate
cwd    d4    VSS 2f

.ends tarcol_clkgen
