* ----------------------------------------------------------------------------
* tarcol_clkgen.spice : comparator and SR latch clocks
* ----------------------------------------------------------------------------
* CKC follows CLK. CKL = !(CKC & delayed CKC), so it falls t_d after CKC rises
* and rises at once when CKC falls, which starts the SR latch's reset early.

.subckt tarcol_clkgen CLK CKC CKL VDD VSS

* CKC buffer, sized for seven slices' precharge and switch gates
xmpc1  ckcb  CLK   VDD VDD sg13_lv_pmos w=2u   l=0.13u
xmnc1  ckcb  CLK   VSS VSS sg13_lv_nmos w=1u   l=0.13u
xmpc2  CKC   ckcb  VDD VDD sg13_lv_pmos w=8u   l=0.13u
xmnc2  CKC   ckcb  VSS VSS sg13_lv_nmos w=4u   l=0.13u

* delay line, long-channel inverters loaded by MIM capacitors
* Long devices make the delay slow at ss and cold, as the latch time constant is.
xmpd1  d1    CKC   VDD VDD sg13_lv_pmos w=0.5u l=1u
xmnd1  d1    CKC   VSS VSS sg13_lv_nmos w=0.3u l=1u
xcd1   d1    VSS               cap_cmim w=3.6u l=3.6u
xmpd2  d2    d1    VDD VDD sg13_lv_pmos w=0.5u l=1u
xmnd2  d2    d1    VSS VSS sg13_lv_nmos w=0.3u l=1u
xcd2   d2    VSS               cap_cmim w=3.6u l=3.6u
xmpd3  d3    d2    VDD VDD sg13_lv_pmos w=0.5u l=1u
xmnd3  d3    d2    VSS VSS sg13_lv_nmos w=0.3u l=1u
xcd3   d3    VSS               cap_cmim w=3.6u l=3.6u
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
