* The cells of bench step
* tarcol_slice, extracted by the project
* tarcol_slice
.subckt tarcol_slice COL VBR VCAS G1 G2 G4 G8 G16 D1 D2 D4 D8 D16 S CKC CKL Y YB VBN VBP VDD VSS
.ends
