# fe_dcdlnand_1

the NAND-pair coarse delay unit with a return path, for a NAND-based digitally controlled delay line.

**Unit delay IN->FO + RI->RO at S = 1, rise / fall: 264.9 / 271.9 ps at tt_025C_1v80, 417.4 / 410.2 ps at ss_100C_1v60** (input transition 50.0 ps, load 5.0 fF on each output).

Functions `FO = (IN&S)`, `RO = ((RI&S)|(IN&!S))`. Double-height cell, 4.14 x 5.44 um (two 2.72 um rows, own SITE), area 22.52 um2. Pins on li1: inputs IN, S, RI, outputs FO, RO; VPWR (middle rail), VGND (both outer rails), VPB (n-well), VNB (p-well).

## Devices

Devices of the extracted layout by gate net (unlabelled inner nets as one): W per finger (um) with its count of fingers, per type.

| gate | nfet W x fingers | pfet W x fingers | L |
| --- | --- | --- | --- |
| (inner) | 0.47 x1, 0.65 x4 | 0.84 x4, 0.86 x1 | 0.15 |
| IN | 0.47 x2 | 0.86 x2 | 0.15 |
| RI | 0.47 x1 | 0.86 x1 | 0.15 |
| S | 0.42 x1, 0.47 x2 | 0.42 x1, 0.86 x2 | 0.15 |

## Timing, energy, leakage

At input transition 50.0 ps (20-80) and load 5.0 fF, bilinear in this cell's Liberty (ngspice on the R+C extracted layout). A row per timing group, its `when` in brackets (its side inputs held so; the other output unloaded). Delay 50-50 %, transition 20-80 %, energy Liberty internal energy per output transition (the whole cell's: an edge that switches both outputs counts in both). C in is the group's input pin's, leakage the mean over input states. For STA with the condition unknown each pin pair has a group without `when` too: the slowest group's tables (S->RO non_unate: each entry the largest of its groups').

| cell / arc | corner | delay rise / fall ps | transition rise / fall ps | energy rise / fall fJ | C in fF | leakage pW | area um2 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| **fe_dcdlnand_1** IN->FO (S) | tt_025C_1v80 | 127.5 / 152.4 | 50.3 / 63.4 | 14.98 / 13.03 | 4.32 | 1587.9 | 22.52 |
| **fe_dcdlnand_1** S->FO (IN) | tt_025C_1v80 | 134.1 / 163.2 | 50.3 / 64.6 | 30.02 / 34.80 | 5.83 | 1587.9 | 22.52 |
| **fe_dcdlnand_1** IN->RO (!S) | tt_025C_1v80 | 147.9 / 126.7 | 89.8 / 55.6 | 14.25 / 12.16 | 4.32 | 1587.9 | 22.52 |
| **fe_dcdlnand_1** RI->RO (S) | tt_025C_1v80 | 137.3 / 119.5 | 83.8 / 57.5 | 14.76 / 7.55 | 2.31 | 1587.9 | 22.52 |
| **fe_dcdlnand_1** S->RO (!IN&RI) | tt_025C_1v80 | 143.3 / 126.6 | 83.7 / 57.9 | 14.39 / 20.92 | 5.83 | 1587.9 | 22.52 |
| **fe_dcdlnand_1** S->RO (IN&!RI) | tt_025C_1v80 | 238.1 / 153.9 | 90.2 / 56.2 | 50.52 / 13.37 | 5.83 | 1587.9 | 22.52 |
| **fe_dcdlnand_1** IN->FO (S) | ss_100C_1v60 | 202.5 / 228.8 | 74.6 / 104.9 | 12.40 / 11.35 | 4.40 | 9133.6 | 22.52 |
| **fe_dcdlnand_1** S->FO (IN) | ss_100C_1v60 | 216.8 / 244.7 | 74.7 / 107.1 | 24.97 / 30.16 | 5.98 | 9133.6 | 22.52 |
| **fe_dcdlnand_1** IN->RO (!S) | ss_100C_1v60 | 230.2 / 190.0 | 125.7 / 94.0 | 11.99 / 10.57 | 4.40 | 9133.6 | 22.52 |
| **fe_dcdlnand_1** RI->RO (S) | ss_100C_1v60 | 214.9 / 181.4 | 119.3 / 96.5 | 12.39 / 7.20 | 2.37 | 9133.6 | 22.52 |
| **fe_dcdlnand_1** S->RO (!IN&RI) | ss_100C_1v60 | 226.6 / 190.1 | 119.3 / 97.2 | 12.03 / 18.72 | 5.98 | 9133.6 | 22.52 |
| **fe_dcdlnand_1** S->RO (IN&!RI) | ss_100C_1v60 | 370.9 / 245.2 | 126.3 / 94.9 | 42.53 / 11.85 | 5.98 | 9133.6 | 22.52 |

## Beside the kit

Delay (mean of rise and fall) per um2 of area and supply energy per ps of delay, at the point above; energy is Liberty internal energy + C_load VDD^2 / 2 for each output the edge switches, the mean of the two edges. Kit cells from the kit's Liberty at the same corner (single-height area as the kit states): peers dlygate4sd3_1, clkdlybuf4s50_1; of each output's function the kit cell whose input capacitance is nearest this cell's (and2_4 for FO = (IN&S); mux2_8 for RO = ((RI&S)|(IN&!S))).

| cell / path | corner | delay rise / fall ps | energy rise / fall fJ | area um2 | delay per area ps/um2 | energy per delay fJ/ps |
| --- | --- | --- | --- | --- | --- | --- |
| **fe_dcdlnand_1** IN->FO + RI->RO | tt_025C_1v80 | 264.9 / 271.9 | 45.94 / 36.78 | 22.52 | 11.92 | 0.154 |
| dlygate4sd3_1 A->X | tt_025C_1v80 | 554.5 / 566.0 | 39.64 / 27.98 | 10.01 | 55.97 | 0.060 |
| clkdlybuf4s50_1 A->X | tt_025C_1v80 | 485.0 / 434.9 | 45.71 / 37.61 | 10.01 | 45.95 | 0.091 |
| and2_4 B->X | tt_025C_1v80 | 133.0 / 155.3 | 43.01 / 25.43 | 8.76 | 16.46 | 0.237 |
| mux2_8 A0->X | tt_025C_1v80 | 141.0 / 291.3 | 65.28 / 47.28 | 26.28 | 8.23 | 0.260 |
| **fe_dcdlnand_1** IN->FO + RI->RO | ss_100C_1v60 | 417.4 / 410.2 | 37.59 / 31.35 | 22.52 | 18.37 | 0.083 |
| dlygate4sd3_1 A->X | ss_100C_1v60 | 1064.0 / 1148.6 | 31.29 / 22.01 | 10.01 | 110.52 | 0.024 |
| clkdlybuf4s50_1 A->X | ss_100C_1v60 | 810.6 / 726.5 | 35.75 / 28.84 | 10.01 | 76.78 | 0.042 |
| and2_4 B->X | ss_100C_1v60 | 270.3 / 269.8 | 35.20 / 20.84 | 8.76 | 30.83 | 0.104 |
| mux2_8 A0->X | ss_100C_1v60 | 248.7 / 549.8 | 53.69 / 38.64 | 26.28 | 15.19 | 0.116 |

Written by `tclsh tcl/main.tcl views -cell fe_dcdlnand_1` from fe_dcdlnand_1.<corner>.lib; do not edit.
