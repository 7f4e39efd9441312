* merge_known.spice : a small extraction in Magic's form, for tests/test_merge_parallel.py
* Two fingers of one nmos, the second drawn the other way round; a third
* finger of another length on the same nets; a pmos dummy on one net; a
* capacitor that must be kept.
.subckt cellx A B G VDD VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X3 VDD VDD VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
C0 A VSS 1.5f
.ends cellx
