# fe_dcoen_1

DCO ring start gate, Y = !(A & EN).

Function `Y = !(A&EN)`. Double-height cell, 1.38 x 5.44 um (two 2.72 um rows, own SITE), area 7.51 um2. Pins on li1: inputs A, EN, output Y; VPWR (middle rail), VGND (both outer rails), VPB (n-well), VNB (p-well).

## Devices

Devices of the extracted layout, grouped by type, gate and terminals, with their parallel fingers counted per row; W per finger from the cell's `_defaults` (equal to the layout's), L in um. Every device is two fingers, one in each row.

| type | gate | terminals | W per finger um | L | bottom row | top row |
| --- | --- | --- | --- | --- | --- | --- |
| nfet | EN | (inner), VGND | 0.65 (wn) | 0.15 | 1 | 1 |
| nfet | A | (inner), Y | 0.65 (wn) | 0.15 | 1 | 1 |
| pfet | EN | VPWR, Y | 0.975 (wp) | 0.15 | 1 | 1 |
| pfet | A | VPWR, Y | 0.975 (wp) | 0.15 | 1 | 1 |

## Timing, energy, leakage

At input transition 50.0 ps (20-80) and load 5.0 fF, bilinear in the Liberty tables (this cell: its own Liberty from ngspice on the R+C extracted layout; kit peers: the kit's Liberty). Delay 50-50 %, transition 20-80 %. Energy is Liberty internal energy per output transition (supply energy minus C_load V^2/2), so falls can be negative. Leakage is the mean over input states.

| cell / arc | corner | delay rise / fall ps | transition rise / fall ps | energy rise / fall fJ | C in fF | leakage pW | area um2 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| **fe_dcoen_1** A->Y | tt_025C_1v80 | 59.2 / 51.4 | 49.2 / 37.5 | 25.59 / -9.25 | 5.43 | 497.0 | 7.51 |
| **fe_dcoen_1** EN->Y | tt_025C_1v80 | 67.9 / 55.1 | 56.5 / 36.7 | 30.93 / -9.07 | 5.23 | 497.0 | 7.51 |
| nand2_1 A->Y | tt_025C_1v80 | 69.6 / 57.4 | 57.6 / 45.7 | 10.85 / -5.19 | 2.31 | 2.1 | 3.75 |
| nand2_2 A->Y | tt_025C_1v80 | 57.3 / 45.5 | 39.3 / 32.6 | 12.25 / -3.30 | 4.43 | 2.5 | 6.26 |
| clkdlybuf4s50_1 A->X | tt_025C_1v80 | 485.0 / 434.9 | 68.1 / 66.4 | 37.61 / 29.51 | 2.17 | 3.9 | 10.01 |
| **fe_dcoen_1** A->Y | ss_100C_1v60 | 76.8 / 78.4 | 67.4 / 63.0 | 21.93 / -6.81 | 5.61 | 2651.7 | 7.51 |
| **fe_dcoen_1** EN->Y | ss_100C_1v60 | 87.9 / 86.7 | 77.5 / 63.0 | 26.05 / -6.66 | 5.38 | 2651.7 | 7.51 |
| nand2_1 A->Y | ss_100C_1v60 | 102.5 / 113.8 | 92.8 / 104.5 | 9.05 / -3.75 | 2.32 | 2268.1 | 3.75 |
| nand2_2 A->Y | ss_100C_1v60 | 81.7 / 82.7 | 62.4 / 64.8 | 10.36 / -1.90 | 4.44 | 2999.9 | 6.26 |
| clkdlybuf4s50_1 A->X | ss_100C_1v60 | 810.6 / 726.5 | 104.6 / 117.6 | 29.35 / 22.44 | 2.05 | 4678.6 | 10.01 |

Kit peers are sky130_fd_sc_hd cells (sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nand2_2, sky130_fd_sc_hd__clkdlybuf4s50_1) read from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib at the same corner; their single-height area is as the kit states. Of the kit cells with this function, nand2_2 (its A 4.43 fF) has the input capacitance nearest this cell's A (5.43 fF, tt_025C_1v80).
Written by `tclsh tcl/main.tcl views -cell fe_dcoen_1` from fe_dcoen_1.<corner>.lib; do not edit.
