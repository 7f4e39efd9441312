* sink_caps_known.spice : extracted slice stand-in with known sink loads
* sinkp carries 1.5 + 0.25 + 0.2 + 0.1 = 2.05 fF, sinkn 1.2 + 0.25 + 0.3 = 1.75 fF
.subckt other sinkp sinkn VSS
C1 sinkp VSS 9f
C2 sinkn VSS 9f
.ends other

.subckt tarcol_slice COL S Y YB VDD VSS
X0 outp outn sinkp VSS sg13_lv_nmos w=1u l=0.5u
X1 outn outp sinkn VSS sg13_lv_nmos w=1u l=0.5u
Cw0 sinkp VSS 1.5f
Cw1 sinkn sinkp 2.5e-16
Cw2 outp sinkp 200a
Cw3 SINKP
+ up 1e-16
Cw4 VSS sinkn 1.2e-15
Cw5 sinkn outn 0.0003p
Cw6 outp outn 5f
.ends tarcol_slice
