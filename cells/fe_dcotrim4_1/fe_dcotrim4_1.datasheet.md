# fe_dcotrim4_1

DCO ring inverter with a 4-bit binary-weighted tristate trim.

Function `Y = !A`. Double-height cell, 12.880 x 5.44 um (two 2.72 um rows, own SITE), area 70.07 um2. Pins on li1: inputs A, T0, T1, T2, T3 (T0, T1, T2, T3 the code, T0 its LSB), output Y; VPWR (middle rail), VGND (both outer rails), VPB (n-well), VNB (p-well).

## Devices

Devices of the extracted layout, grouped by type, gate and terminals, with their parallel fingers counted per row; W per finger as the layout's (several: each with its count), L in um.

| type | gate | terminals | W per finger um | L | bottom row | top row |
| --- | --- | --- | --- | --- | --- | --- |
| nfet | A | (inner), Y | 0.42 x9, 0.44 x2, 0.46 x4 | 0.15 | 15 | 0 |
| nfet | A | VGND, Y | 0.65 | 0.15 | 2 | 2 |
| pfet | (inner) | (inner), VPWR | 0.42 x9, 0.44 x2, 0.46 x4 | 0.15 | 7 | 8 |
| pfet | A | (inner), Y | 0.42 x9, 0.44 x2, 0.46 x4 | 0.15 | 7 | 8 |
| pfet | A | VPWR, Y | 1 | 0.15 | 2 | 2 |
| pfet | T0 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| pfet | T1 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| pfet | T2 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| pfet | T3 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| nfet | T0 | (inner), VGND | 0.42 | 0.15 | 0 | 2 |
| nfet | T1 | (inner), VGND | 0.42 x1, 0.44 x2 | 0.15 | 0 | 3 |
| nfet | T2 | (inner), VGND | 0.42 x1, 0.46 x4 | 0.15 | 0 | 5 |
| nfet | T3 | (inner), VGND | 0.42 | 0.15 | 0 | 9 |

## Timing, energy, leakage

At input transition 50.0 ps (20-80) and load 5.0 fF, bilinear in the Liberty tables (this cell: its own Liberty from ngspice on the R+C extracted layout; kit peers: the kit's Liberty). Delay 50-50 %, transition 20-80 %. Energy is Liberty internal energy per output transition (supply energy minus C_load V^2/2), so falls can be negative. Leakage is the mean over input states. This cell's row is its default arc (the slowest code); every code is below.

| cell / arc | corner | delay rise / fall ps | transition rise / fall ps | energy rise / fall fJ | C in fF | leakage pW | area um2 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| **fe_dcotrim4_1** A->Y | tt_025C_1v80 | 75.1 / 53.2 | 68.7 / 33.6 | 112.91 / -20.26 | 34.78 | 1258.8 | 70.07 |
| einvp_1 A->Z | tt_025C_1v80 | 95.9 / 49.4 | 92.7 / 34.4 | 12.95 / -6.35 | 2.40 | 1.4 | 6.26 |
| inv_16 A->Y | tt_025C_1v80 | 44.2 / 25.2 | 21.1 / 13.6 | 101.56 / -43.16 | 33.44 | 9.8 | 20.02 |
| **fe_dcotrim4_1** A->Y | ss_100C_1v60 | 102.1 / 79.3 | 101.2 / 57.0 | 98.59 / -15.51 | 37.91 | 7293.6 | 70.07 |
| einvp_1 A->Z | ss_100C_1v60 | 156.1 / 93.1 | 155.4 / 74.0 | 10.65 / -4.55 | 2.40 | 2852.5 | 6.26 |
| inv_16 A->Y | ss_100C_1v60 | 59.0 / 40.7 | 29.0 / 16.6 | 86.07 / -33.38 | 33.58 | 16694.0 | 20.02 |

Kit peers are sky130_fd_sc_hd cells (sky130_fd_sc_hd__einvp_1, sky130_fd_sc_hd__inv_16) read from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib at the same corner; their single-height area is as the kit states. Of the kit cells with this function, inv_16 (its A 33.44 fF) has the input capacitance nearest this cell's A (34.78 fF, tt_025C_1v80).

## Codes

Code k = T3T2T1T0 (binary, T0 the LSB). A->Y per code at the point above, from the Liberty's per-code timing groups (`when`). Ring period: a ring of fe_dcoen_1 and 4 stages at the same code, from the ring bench. Kit stage: inv_1 + einvp_1 + einvp_2 + einvp_4 + einvp_8, extracted R+C from the kit's layout, its TE as T0, T1, T2, T3.

| code = T3T2T1T0 | delay tt_025C_1v80 r / f ps | delay ss_100C_1v60 r / f ps | energy tt_025C_1v80 r / f fJ | period tt_025C_1v80 ns cell / kit | period ss_100C_1v60 ns cell / kit | code = T3T2T1T0 | delay tt_025C_1v80 r / f ps | delay ss_100C_1v60 r / f ps | energy tt_025C_1v80 r / f fJ | period tt_025C_1v80 ns cell / kit | period ss_100C_1v60 ns cell / kit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 = 0000 | 75.1 / 53.2 | 102.1 / 79.3 | 112.91 / -20.26 | 1.221 / 4.197 | 2.042 / 7.043 | 8 = 1000 | 62.8 / 45.1 | 86.0 / 67.7 | 108.92 / -24.19 | 0.944 / 1.323 | 1.603 / 2.217 |
| 1 = 0001 | 73.1 / 52.3 | 99.7 / 78.0 | 111.75 / -21.00 | 1.172 / 2.846 | 1.966 / 4.803 | 9 = 1001 | 61.9 / 44.7 | 84.8 / 67.1 | 108.23 / -24.77 | 0.926 / 1.220 | 1.572 / 2.043 |
| 2 = 0010 | 71.2 / 51.4 | 97.2 / 76.5 | 110.80 / -21.77 | 1.129 / 2.326 | 1.894 / 3.927 | 10 = 1010 | 61.0 / 44.3 | 83.5 / 66.4 | 107.65 / -25.39 | 0.908 / 1.158 | 1.540 / 1.938 |
| 3 = 0011 | 69.7 / 50.7 | 95.3 / 75.4 | 109.96 / -22.43 | 1.094 / 1.915 | 1.837 / 3.232 | 11 = 1011 | 60.3 / 44.0 | 82.5 / 66.0 | 107.11 / -25.92 | 0.894 / 1.088 | 1.515 / 1.820 |
| 4 = 0100 | 67.8 / 49.4 | 92.7 / 73.5 | 109.37 / -23.22 | 1.052 / 1.764 | 1.765 / 2.972 | 12 = 1100 | 59.3 / 43.3 | 81.0 / 64.9 | 106.78 / -26.55 | 0.875 / 1.058 | 1.479 / 1.769 |
| 5 = 0101 | 66.6 / 48.9 | 91.1 / 72.7 | 108.65 / -23.83 | 1.026 / 1.548 | 1.721 / 2.606 | 13 = 1101 | 58.7 / 43.0 | 80.2 / 64.5 | 106.32 / -27.05 | 0.863 / 1.004 | 1.458 / 1.679 |
| 6 = 0110 | 65.5 / 48.3 | 89.5 / 71.7 | 108.08 / -24.48 | 1.001 / 1.427 | 1.678 / 2.400 | 14 = 1110 | 58.1 / 42.7 | 79.2 / 64.0 | 105.92 / -27.57 | 0.851 / 0.971 | 1.436 / 1.623 |
| 7 = 0111 | 64.5 / 47.8 | 88.2 / 71.0 | 107.48 / -25.04 | 0.980 / 1.302 | 1.644 / 2.187 | 15 = 1111 | 57.6 / 42.4 | 78.5 / 63.7 | 105.55 / -28.04 | 0.841 / 0.931 | 1.419 / 1.556 |

Cell / kit stage: LSB ps tt_025C_1v80 25.3 / 217.8, ss_100C_1v60 41.6 / 365.8; DNL max LSB tt_025C_1v80 0.92 / 5.21, ss_100C_1v60 0.83 / 5.12; margin tt_025C_1v80 0.394 / -0.098, ss_100C_1v60 0.423 / -0.081; energy per period fJ tt_025C_1v80 810.80 / 883.69, ss_100C_1v60 714.29 / 746.51; area um2 70.07 / 55.05.

![period against code](fe_dcotrim4_1.period.png)
Written by `tclsh tcl/main.tcl views -cell fe_dcotrim4_1` from fe_dcotrim4_1.<corner>.lib; do not edit.
