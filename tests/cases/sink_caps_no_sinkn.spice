* sink_caps_no_sinkn.spice : sinkn is loaded only outside the slice
.subckt other sinkp sinkn VSS
C1 sinkp VSS 9f
C2 sinkn VSS 9f
.ends other

.subckt tarcol_slice COL S Y YB VDD VSS
X0 outp outn sinkp VSS sg13_lv_nmos w=1u l=0.5u
Cw0 sinkp VSS 1.5f
Cw2 outp sinkp 200a
Cw6 outp outn 5f
.ends tarcol_slice
