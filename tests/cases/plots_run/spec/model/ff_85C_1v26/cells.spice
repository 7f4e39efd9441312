* The cells of bench model
* tarcol_slice, extracted by the project
* tarcol_slice
.subckt tarcol_slice COL Y YB VDD VSS
.ends
* tarcol_bias
.subckt tarcol_bias IBIAS VBN VBP VDD VSS
.ends
