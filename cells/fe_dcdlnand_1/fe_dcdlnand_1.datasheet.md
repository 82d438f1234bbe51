# fe_dcdlnand_1

the NAND-pair coarse delay unit with a return path, for a NAND-based digitally controlled delay line (issue 6 item 3).

**Unit delay IN->FO + RI->RO at S = 1, rise / fall: 231.0 / 278.4 ps at tt_025C_1v80, 348.1 / 420.8 ps at ss_100C_1v60** (input transition 50.0 ps, load 5.0 fF on each output).

Functions `FO = (IN&S)`, `RO = ((RI&S)|(IN&!S))`. Double-height cell, 4.14 x 5.44 um (two 2.72 um rows, own SITE), area 22.52 um2. Pins on li1: inputs IN, S, RI, outputs FO, RO; VPWR (middle rail), VGND (both outer rails), VPB (n-well), VNB (p-well).

## Devices

Devices of the extracted layout by gate net (unlabelled inner nets as one): W per finger (um) with its count of fingers, per type.

| gate | nfet W x fingers | pfet W x fingers | L |
| --- | --- | --- | --- |
| (inner) | 0.65 x5 | 0.84 x5 | 0.15 |
| IN | 0.65 x2 | 0.84 x2 | 0.15 |
| RI | 0.65 x1 | 0.84 x1 | 0.15 |
| S | 0.42 x1, 0.65 x2 | 0.42 x1, 0.84 x2 | 0.15 |

## Timing, energy, leakage

At input transition 50.0 ps (20-80) and load 5.0 fF, bilinear in this cell's Liberty (ngspice on the R+C extracted layout). A row per timing group, its `when` in brackets (its side inputs held so; the other output unloaded). Delay 50-50 %, transition 20-80 %, energy Liberty internal energy per output transition (the whole cell's: an edge that switches both outputs counts in both). C in is the group's input pin's, leakage the mean over input states. For STA with the condition unknown each pin pair has a group without `when` too: the slowest group's tables (S->RO non_unate: each entry the largest of its groups').

| cell / arc | corner | delay rise / fall ps | transition rise / fall ps | energy rise / fall fJ | C in fF | leakage pW | area um2 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| **fe_dcdlnand_1** IN->FO (S) | tt_025C_1v80 | 108.9 / 155.9 | 47.0 / 63.8 | 15.16 / 13.44 | 4.70 | 1563.2 | 22.52 |
| **fe_dcdlnand_1** S->FO (IN) | tt_025C_1v80 | 115.6 / 170.6 | 47.3 / 65.2 | 30.67 / 36.83 | 6.20 | 1563.2 | 22.52 |
| **fe_dcdlnand_1** IN->RO (!S) | tt_025C_1v80 | 134.5 / 133.0 | 88.5 / 55.9 | 15.01 / 12.99 | 4.70 | 1563.2 | 22.52 |
| **fe_dcdlnand_1** RI->RO (S) | tt_025C_1v80 | 122.1 / 122.5 | 81.9 / 57.9 | 14.83 / 8.05 | 2.53 | 1563.2 | 22.52 |
| **fe_dcdlnand_1** S->RO (!IN&RI) | tt_025C_1v80 | 128.5 / 133.1 | 81.9 / 58.6 | 14.66 / 22.59 | 6.20 | 1563.2 | 22.52 |
| **fe_dcdlnand_1** S->RO (IN&!RI) | tt_025C_1v80 | 225.6 / 159.7 | 89.0 / 56.3 | 52.55 / 13.97 | 6.20 | 1563.2 | 22.52 |
| **fe_dcdlnand_1** IN->FO (S) | ss_100C_1v60 | 165.2 / 234.5 | 68.2 / 105.4 | 12.54 / 11.75 | 4.78 | 9042.0 | 22.52 |
| **fe_dcdlnand_1** S->FO (IN) | ss_100C_1v60 | 178.8 / 255.8 | 68.7 / 108.0 | 25.53 / 31.82 | 6.36 | 9042.0 | 22.52 |
| **fe_dcdlnand_1** IN->RO (!S) | ss_100C_1v60 | 201.6 / 199.3 | 122.7 / 94.4 | 12.62 / 11.31 | 4.78 | 9042.0 | 22.52 |
| **fe_dcdlnand_1** RI->RO (S) | ss_100C_1v60 | 182.9 / 186.3 | 115.2 / 96.9 | 12.45 / 7.65 | 2.58 | 9042.0 | 22.52 |
| **fe_dcdlnand_1** S->RO (!IN&RI) | ss_100C_1v60 | 194.6 / 199.9 | 115.1 / 98.1 | 12.23 / 20.12 | 6.36 | 9042.0 | 22.52 |
| **fe_dcdlnand_1** S->RO (IN&!RI) | ss_100C_1v60 | 343.6 / 255.0 | 123.4 / 95.1 | 44.24 / 12.37 | 6.36 | 9042.0 | 22.52 |

## Beside the kit

Delay (mean of rise and fall) per um2 of area and supply energy per ps of delay, at the point above; energy is Liberty internal energy + C_load VDD^2 / 2 for each output the edge switches, the mean of the two edges. Kit cells from the kit's Liberty at the same corner (single-height area as the kit states): peers dlygate4sd3_1, clkdlybuf4s50_1; of each output's function the kit cell whose input capacitance is nearest this cell's (and2_4 for FO = (IN&S); mux2_8 for RO = ((RI&S)|(IN&!S))).

| cell / path | corner | delay rise / fall ps | energy rise / fall fJ | area um2 | delay per area ps/um2 | energy per delay fJ/ps |
| --- | --- | --- | --- | --- | --- | --- |
| **fe_dcdlnand_1** IN->FO + RI->RO | tt_025C_1v80 | 231.0 / 278.4 | 46.19 / 37.68 | 22.52 | 11.31 | 0.165 |
| dlygate4sd3_1 A->X | tt_025C_1v80 | 554.5 / 566.0 | 39.64 / 27.98 | 10.01 | 55.97 | 0.060 |
| clkdlybuf4s50_1 A->X | tt_025C_1v80 | 485.0 / 434.9 | 45.71 / 37.61 | 10.01 | 45.95 | 0.091 |
| and2_4 B->X | tt_025C_1v80 | 133.0 / 155.3 | 43.01 / 25.43 | 8.76 | 16.46 | 0.237 |
| mux2_8 A0->X | tt_025C_1v80 | 141.0 / 291.3 | 65.28 / 47.28 | 26.28 | 8.23 | 0.260 |
| **fe_dcdlnand_1** IN->FO + RI->RO | ss_100C_1v60 | 348.1 / 420.8 | 37.79 / 32.20 | 22.52 | 17.07 | 0.091 |
| dlygate4sd3_1 A->X | ss_100C_1v60 | 1064.0 / 1148.6 | 31.29 / 22.01 | 10.01 | 110.52 | 0.024 |
| clkdlybuf4s50_1 A->X | ss_100C_1v60 | 810.6 / 726.5 | 35.75 / 28.84 | 10.01 | 76.78 | 0.042 |
| and2_4 B->X | ss_100C_1v60 | 270.3 / 269.8 | 35.20 / 20.84 | 8.76 | 30.83 | 0.104 |
| mux2_8 A0->X | ss_100C_1v60 | 248.7 / 549.8 | 53.69 / 38.64 | 26.28 | 15.19 | 0.116 |

Written by `tclsh tcl/main.tcl views -cell fe_dcdlnand_1` from fe_dcdlnand_1.<corner>.lib; do not edit.
