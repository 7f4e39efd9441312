* sink_caps_garbled.spice : one capacitor value that is no number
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
Cw4 VSS sinkn 1.2q-15
Cw5 sinkn outn 0.0003p
Cw6 outp outn 5f
.ends tarcol_slice
