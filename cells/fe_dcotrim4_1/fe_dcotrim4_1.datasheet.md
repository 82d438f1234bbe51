# fe_dcotrim4_1

DCO ring inverter with a 4-bit binary-weighted tristate trim.

Function `Y = !A`. Double-height cell, 12.880 x 5.44 um (two 2.72 um rows, own SITE), area 70.07 um2. Pins on li1: inputs A, T0, T1, T2, T3 (T0, T1, T2, T3 the code, T0 its LSB), output Y; VPWR (middle rail), VGND (both outer rails), VPB (n-well), VNB (p-well).

## Devices

Devices of the extracted layout, grouped by type, gate and terminals, with their parallel fingers counted per row; W per finger as the layout's (several: each with its count), L in um.

| type | gate | terminals | W per finger um | L | bottom row | top row |
| --- | --- | --- | --- | --- | --- | --- |
| nfet | A | (inner), Y | 0.42 x1, 0.44 x10, 0.46 x4 | 0.15 | 15 | 0 |
| nfet | A | VGND, Y | 0.65 | 0.15 | 2 | 1 |
| pfet | (inner) | (inner), VPWR | 0.42 x1, 0.44 x10, 0.46 x4 | 0.15 | 7 | 8 |
| pfet | A | (inner), Y | 0.42 x1, 0.44 x10, 0.46 x4 | 0.15 | 7 | 8 |
| pfet | A | VPWR, Y | 1 | 0.15 | 2 | 1 |
| pfet | T0 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| pfet | T1 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| pfet | T2 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| pfet | T3 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| nfet | T0 | (inner), VGND | 0.42 | 0.15 | 0 | 2 |
| nfet | T1 | (inner), VGND | 0.42 x1, 0.44 x2 | 0.15 | 0 | 3 |
| nfet | T2 | (inner), VGND | 0.42 x1, 0.46 x4 | 0.15 | 0 | 5 |
| nfet | T3 | (inner), VGND | 0.42 x1, 0.44 x8 | 0.15 | 0 | 9 |

## Timing, energy, leakage

At input transition 50.0 ps (20-80) and load 5.0 fF, bilinear in the Liberty tables (this cell: its own Liberty from ngspice on the R+C extracted layout; kit peers: the kit's Liberty). Delay 50-50 %, transition 20-80 %. Energy is Liberty internal energy per output transition (supply energy minus C_load V^2/2), so falls can be negative. Leakage is the mean over input states. This cell's row is its default arc (the slowest code); every code is below.

| cell / arc | corner | delay rise / fall ps | transition rise / fall ps | energy rise / fall fJ | C in fF | leakage pW | area um2 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| **fe_dcotrim4_1** A->Y | tt_025C_1v80 | 88.7 / 60.7 | 92.8 / 45.8 | 108.76 / -17.46 | 32.83 | 1022.0 | 70.07 |
| einvp_1 A->Z | tt_025C_1v80 | 95.9 / 49.4 | 92.7 / 34.4 | 12.95 / -6.35 | 2.40 | 1.4 | 6.26 |
| inv_16 A->Y | tt_025C_1v80 | 44.2 / 25.2 | 21.1 / 13.6 | 101.56 / -43.16 | 33.44 | 9.8 | 20.02 |
| **fe_dcotrim4_1** A->Y | ss_100C_1v60 | 121.9 / 92.1 | 136.3 / 79.4 | 95.21 / -13.18 | 35.82 | 6068.6 | 70.07 |
| einvp_1 A->Z | ss_100C_1v60 | 156.1 / 93.1 | 155.4 / 74.0 | 10.65 / -4.55 | 2.40 | 2852.5 | 6.26 |
| inv_16 A->Y | ss_100C_1v60 | 59.0 / 40.7 | 29.0 / 16.6 | 86.07 / -33.38 | 33.58 | 16694.0 | 20.02 |

Kit peers are sky130_fd_sc_hd cells (sky130_fd_sc_hd__einvp_1, sky130_fd_sc_hd__inv_16) read from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib at the same corner; their single-height area is as the kit states. Of the kit cells with this function, inv_16 (its A 33.44 fF) has the input capacitance nearest this cell's A (32.83 fF, tt_025C_1v80).

## Codes

Code k = T3T2T1T0 (binary, T0 the LSB). A->Y per code at the point above, from the Liberty's per-code timing groups (`when`). Ring period: a ring of fe_dcoen_1 and 4 stages at the same code, from the ring bench. Kit stage: inv_1 + einvp_1 + einvp_2 + einvp_4 + einvp_8, extracted R+C from the kit's layout, its TE as T0, T1, T2, T3.

| code = T3T2T1T0 | delay tt_025C_1v80 r / f ps | delay ss_100C_1v60 r / f ps | energy tt_025C_1v80 r / f fJ | period tt_025C_1v80 ns cell / kit | period ss_100C_1v60 ns cell / kit | code = T3T2T1T0 | delay tt_025C_1v80 r / f ps | delay ss_100C_1v60 r / f ps | energy tt_025C_1v80 r / f fJ | period tt_025C_1v80 ns cell / kit | period ss_100C_1v60 ns cell / kit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 = 0000 | 88.7 / 60.7 | 121.9 / 92.1 | 108.76 / -17.46 | 1.435 / 4.208 | 2.404 / 7.062 | 8 = 1000 | 68.4 / 47.9 | 94.8 / 72.5 | 104.59 / -21.78 | 1.003 / 1.324 | 1.704 / 2.218 |
| 1 = 0001 | 85.2 / 59.0 | 117.7 / 89.5 | 107.63 / -18.20 | 1.352 / 2.852 | 2.274 / 4.814 | 9 = 1001 | 67.2 / 47.4 | 93.1 / 71.7 | 103.88 / -22.35 | 0.979 / 1.220 | 1.663 / 2.044 |
| 2 = 0010 | 81.9 / 57.4 | 113.4 / 86.8 | 106.64 / -19.01 | 1.282 / 2.330 | 2.157 / 3.934 | 10 = 1010 | 66.0 / 46.8 | 91.2 / 70.8 | 103.26 / -22.96 | 0.956 / 1.158 | 1.621 / 1.939 |
| 3 = 0011 | 79.5 / 56.2 | 110.2 / 84.9 | 105.77 / -19.73 | 1.227 / 1.918 | 2.068 / 3.236 | 11 = 1011 | 65.0 / 46.4 | 89.8 / 70.1 | 102.71 / -23.50 | 0.937 / 1.087 | 1.589 / 1.820 |
| 4 = 0100 | 76.5 / 54.3 | 105.9 / 81.8 | 105.13 / -20.54 | 1.165 / 1.766 | 1.960 / 2.976 | 12 = 1100 | 63.7 / 45.6 | 87.8 / 68.8 | 102.38 / -24.15 | 0.913 / 1.058 | 1.544 / 1.769 |
| 5 = 0101 | 74.7 / 53.4 | 103.5 / 80.4 | 104.40 / -21.20 | 1.126 / 1.549 | 1.895 / 2.608 | 13 = 1101 | 62.9 / 45.3 | 86.7 / 68.3 | 101.91 / -24.64 | 0.898 / 1.005 | 1.518 / 1.679 |
| 6 = 0110 | 72.9 / 52.5 | 100.9 / 78.9 | 103.76 / -21.85 | 1.090 / 1.428 | 1.832 / 2.401 | 14 = 1110 | 62.1 / 44.9 | 85.4 / 67.6 | 101.48 / -25.18 | 0.883 / 0.972 | 1.491 / 1.624 |
| 7 = 0111 | 71.5 / 51.8 | 99.0 / 77.8 | 103.21 / -22.45 | 1.061 / 1.303 | 1.783 / 2.188 | 15 = 1111 | 61.5 / 44.6 | 84.4 / 67.1 | 101.08 / -25.66 | 0.871 / 0.932 | 1.469 / 1.556 |

Cell / kit stage: LSB ps tt_025C_1v80 37.6 / 218.4, ss_100C_1v60 62.3 / 367.1; DNL max LSB tt_025C_1v80 1.20 / 5.21, ss_100C_1v60 1.07 / 5.12; margin tt_025C_1v80 0.329 / -0.098, ss_100C_1v60 0.349 / -0.081; energy per period fJ tt_025C_1v80 778.73 / 884.24, ss_100C_1v60 687.24 / 746.85; area um2 70.07 / 55.05.

![period against code](fe_dcotrim4_1.period.png)
Written by `tclsh tcl/main.tcl views -cell fe_dcotrim4_1` from fe_dcotrim4_1.<corner>.lib; do not edit.
