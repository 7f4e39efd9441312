* The cells of bench slice
* tarcol_bias
.subckt tarcol_bias IBIAS VBN VBP VDD VSS
.ends
