#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_column.py : types out netlist/tarcol_column.spice
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

# half-unit groups in use per slice, 2j+3 half-units for slice j
GROUPS = {1: [1, 4], 2: [1, 2, 4], 3: [1, 8], 4: [1, 2, 8],
          5: [1, 4, 8], 6: [1, 2, 4, 8], 7: [1, 16]}
SIZES = [1, 2, 4, 8, 16]


def column_netlist():
    lines = ["""* ----------------------------------------------------------------------------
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

* weight cells, replica, always-on sink"""]
    for row in range(1, 8):
        lines.append(f"xcell{row}  COL IN{row} WWL{row} WD TEST VBN VDD VSS tarcol_wcell")
    lines.append("xrep    COL REP VBN VDD VSS tarcol_replica")
    lines.append("xaon    COL VBN VDD VSS tarcol_aon")
    lines.append("")
    lines.append("* slices, reference groups        G1   G2   G4   G8   G16  D1   D2   D4   D8   D16")
    for slice_index in range(1, 8):
        gates, drains = [], []
        for size in SIZES:
            used = size in GROUPS[slice_index]
            gates.append("VBR" if used else "VSS")
            drains.append(f"S{slice_index}" if used else "VSS")
        ports = " ".join(f"{name:<4}" for name in gates + drains)
        lines.append(f"xslice{slice_index} COL VBR VCAS {ports} S{slice_index} CKC CKL "
                     f"Y{slice_index} YB{slice_index} VBN VBP VDD VSS tarcol_slice")
    lines.append("")
    lines.append("* output latches")
    for slice_index in range(1, 8):
        lines.append(f"xout{slice_index}   Y{slice_index} YB{slice_index} "
                     f"T{slice_index} VDD VSS tarcol_outlatch")
    lines.append("""
* wire load estimates
* Each clock runs past seven slices at a 121 um pitch, about 850 um of 1 um
* Metal3 at about 0.13 fF/um with its neighbours.
cwckc   CKC VSS 110f
cwckl   CKL VSS 110f

.ends tarcol_column""")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "netlist/tarcol_column.spice")
    target.write_text(column_netlist())
