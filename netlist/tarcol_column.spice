* ----------------------------------------------------------------------------
* tarcol_column.spice : TARCOL column top level, connections only
* ----------------------------------------------------------------------------
* Typed out by tools/gen_column.py; edit the script, not this file.
* Slice j uses 2j+3 reference half-units (2.5 to 8.5 units). A used group has
* its gate on VBR and its cascode's drain on the slice's summing node; an unused
* group has both on VSS, so its leakage never reaches the summing node.

.subckt tarcol_column VDD VSS IBIAS CLK PAD PADEN
+ IN1 IN2 IN3 IN4 IN5 IN6 IN7
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WD TEST REP
+ TRIM3 TRIM2 TRIM1 TRIM0 HALF
+ T1 T2 T3 T4 T5 T6 T7

* bias, mirror, ladder, clocks
xbias   IBIAS VBN VBP VDD VSS tarcol_bias
xmirror COL PAD PADEN VDD VSS tarcol_mirror
xladder VBP TRIM3 TRIM2 TRIM1 TRIM0 HALF VBR VCAS VDD VSS tarcol_ladder
xclk    CLK CKC CKL VDD VSS tarcol_clkgen

* weight cells, replica, always-on sink
xcell1  COL IN1 WWL1 WD TEST VBN VDD VSS tarcol_wcell
xcell2  COL IN2 WWL2 WD TEST VBN VDD VSS tarcol_wcell
xcell3  COL IN3 WWL3 WD TEST VBN VDD VSS tarcol_wcell
xcell4  COL IN4 WWL4 WD TEST VBN VDD VSS tarcol_wcell
xcell5  COL IN5 WWL5 WD TEST VBN VDD VSS tarcol_wcell
xcell6  COL IN6 WWL6 WD TEST VBN VDD VSS tarcol_wcell
xcell7  COL IN7 WWL7 WD TEST VBN VDD VSS tarcol_wcell
xrep    COL REP VBN VDD VSS tarcol_replica
xaon    COL VBN VDD VSS tarcol_aon

* slices, reference groups        G1   G2   G4   G8   G16  D1   D2   D4   D8   D16
xslice1 COL VBR VCAS VBR  VSS  VBR  VSS  VSS  S1   VSS  S1   VSS  VSS  S1 CKC CKL Y1 YB1 VBN VBP VDD VSS tarcol_slice
xslice2 COL VBR VCAS VBR  VBR  VBR  VSS  VSS  S2   S2   S2   VSS  VSS  S2 CKC CKL Y2 YB2 VBN VBP VDD VSS tarcol_slice
xslice3 COL VBR VCAS VBR  VSS  VSS  VBR  VSS  S3   VSS  VSS  S3   VSS  S3 CKC CKL Y3 YB3 VBN VBP VDD VSS tarcol_slice
xslice4 COL VBR VCAS VBR  VBR  VSS  VBR  VSS  S4   S4   VSS  S4   VSS  S4 CKC CKL Y4 YB4 VBN VBP VDD VSS tarcol_slice
xslice5 COL VBR VCAS VBR  VSS  VBR  VBR  VSS  S5   VSS  S5   S5   VSS  S5 CKC CKL Y5 YB5 VBN VBP VDD VSS tarcol_slice
xslice6 COL VBR VCAS VBR  VBR  VBR  VBR  VSS  S6   S6   S6   S6   VSS  S6 CKC CKL Y6 YB6 VBN VBP VDD VSS tarcol_slice
xslice7 COL VBR VCAS VBR  VSS  VSS  VSS  VBR  S7   VSS  VSS  VSS  S7   S7 CKC CKL Y7 YB7 VBN VBP VDD VSS tarcol_slice

* output latches
xout1   Y1 YB1 T1 VDD VSS tarcol_outlatch
xout2   Y2 YB2 T2 VDD VSS tarcol_outlatch
xout3   Y3 YB3 T3 VDD VSS tarcol_outlatch
xout4   Y4 YB4 T4 VDD VSS tarcol_outlatch
xout5   Y5 YB5 T5 VDD VSS tarcol_outlatch
xout6   Y6 YB6 T6 VDD VSS tarcol_outlatch
xout7   Y7 YB7 T7 VDD VSS tarcol_outlatch

* wire load estimates
* Each clock runs past seven slices at a 121 um pitch, about 850 um of 1 um
* Metal3 at about 0.13 fF/um with its neighbours.
cwckc   CKC VSS 110f
cwckl   CKL VSS 110f

.ends tarcol_column
