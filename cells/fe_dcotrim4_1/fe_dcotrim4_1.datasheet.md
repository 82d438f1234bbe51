# fe_dcotrim4_1

DCO ring inverter with a 4-bit binary-weighted tristate trim.

Function `Y = !A`. Double-height cell, 13.800 x 5.44 um (two 2.72 um rows, own SITE), area 75.07 um2. Pins on li1: inputs A, T0, T1, T2, T3 (T0, T1, T2, T3 the code, T0 its LSB), output Y; VPWR (middle rail), VGND (both outer rails), VPB (n-well), VNB (p-well).

## Devices

Devices of the extracted layout, grouped by type, gate and terminals, with their parallel fingers counted per row; W per finger as the layout's, L in um.

| type | gate | terminals | W per finger um | L | bottom row | top row |
| --- | --- | --- | --- | --- | --- | --- |
| nfet | A | (inner), Y | 0.42 | 0.15 | 15 | 0 |
| nfet | A | VGND, Y | 0.65 | 0.15 | 5 | 5 |
| pfet | (inner) | (inner), VPWR | 0.42 | 0.15 | 7 | 8 |
| pfet | A | (inner), Y | 0.42 | 0.15 | 7 | 8 |
| pfet | A | VPWR, Y | 0.975 | 0.15 | 5 | 5 |
| pfet | T0 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| pfet | T1 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| pfet | T2 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| pfet | T3 | (inner), VPWR | 0.42 | 0.15 | 0 | 1 |
| nfet | T0 | (inner), VGND | 0.42 | 0.15 | 0 | 2 |
| nfet | T1 | (inner), VGND | 0.42 | 0.15 | 0 | 3 |
| nfet | T2 | (inner), VGND | 0.42 | 0.15 | 0 | 5 |
| nfet | T3 | (inner), VGND | 0.42 | 0.15 | 0 | 9 |

## Timing, energy, leakage

At input transition 50.0 ps (20-80) and load 5.0 fF, bilinear in the Liberty tables (this cell: its own Liberty from ngspice on the R+C extracted layout; kit peers: the kit's Liberty). Delay 50-50 %, transition 20-80 %. Energy is Liberty internal energy per output transition (supply energy minus C_load V^2/2), so falls can be negative. Leakage is the mean over input states. This cell's row is its default arc (the slowest code); every code is below.

| cell / arc | corner | delay rise / fall ps | transition rise / fall ps | energy rise / fall fJ | C in fF | leakage pW | area um2 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| **fe_dcotrim4_1** A->Y | tt_025C_1v80 | 56.4 / 43.1 | 35.9 / 19.9 | 147.50 / -31.48 | 48.68 | 2675.6 | 75.07 |
| einvp_1 A->Z | tt_025C_1v80 | 95.9 / 49.4 | 92.7 / 34.4 | 12.95 / -6.35 | 2.40 | 1.4 | 6.26 |
| clkinv_16 A->Y | tt_025C_1v80 | 39.9 / 37.7 | 19.0 / 17.1 | 123.85 / -59.42 | 37.75 | 11.4 | 30.03 |
| **fe_dcotrim4_1** A->Y | ss_100C_1v60 | 75.9 / 63.1 | 53.0 / 30.4 | 128.99 / -24.10 | 52.83 | 14610.5 | 75.07 |
| einvp_1 A->Z | ss_100C_1v60 | 156.1 / 93.1 | 155.4 / 74.0 | 10.65 / -4.55 | 2.40 | 2852.5 | 6.26 |
| clkinv_16 A->Y | ss_100C_1v60 | 52.4 / 56.8 | 24.3 / 23.4 | 103.95 / -45.36 | 38.35 | 18258.7 | 30.03 |

Kit peers are sky130_fd_sc_hd cells (sky130_fd_sc_hd__einvp_1, sky130_fd_sc_hd__clkinv_16) read from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib at the same corner; their single-height area is as the kit states. Of the kit cells with this function, clkinv_16 (its A 37.75 fF) has the input capacitance nearest this cell's A (48.68 fF, tt_025C_1v80).

## Codes

Code k = T3T2T1T0 (binary, T0 the LSB). A->Y per code at the point above, from the Liberty's per-code timing groups (`when`). Ring period: a ring of fe_dcoen_1 and 4 stages at the same code, from the ring bench. Kit stage: inv_1 + einvp_1 + einvp_2 + einvp_4 + einvp_8, extracted R+C from the kit's layout, its TE as T0, T1, T2, T3.

| code = T3T2T1T0 | delay tt_025C_1v80 r / f ps | delay ss_100C_1v60 r / f ps | energy tt_025C_1v80 r / f fJ | period tt_025C_1v80 ns cell / kit | period ss_100C_1v60 ns cell / kit | code = T3T2T1T0 | delay tt_025C_1v80 r / f ps | delay ss_100C_1v60 r / f ps | energy tt_025C_1v80 r / f fJ | period tt_025C_1v80 ns cell / kit | period ss_100C_1v60 ns cell / kit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 = 0000 | 56.4 / 43.1 | 75.9 / 63.1 | 147.50 / -31.48 | 0.959 / 4.196 | 1.603 / 7.042 | 8 = 1000 | 52.8 / 40.2 | 71.2 / 59.7 | 144.34 / -35.07 | 0.871 / 1.321 | 1.467 / 2.215 |
| 1 = 0001 | 55.9 / 42.8 | 75.3 / 62.8 | 146.62 / -32.07 | 0.947 / 2.844 | 1.584 / 4.802 | 9 = 1001 | 52.5 / 40.0 | 70.8 / 59.5 | 143.73 / -35.61 | 0.864 / 1.217 | 1.456 / 2.042 |
| 2 = 0010 | 55.4 / 42.6 | 74.7 / 62.5 | 145.95 / -32.70 | 0.936 / 2.324 | 1.567 / 3.926 | 10 = 1010 | 52.2 / 39.8 | 70.4 / 59.3 | 143.27 / -36.09 | 0.858 / 1.155 | 1.444 / 1.937 |
| 3 = 0011 | 55.0 / 42.3 | 74.2 / 62.2 | 145.27 / -33.29 | 0.926 / 1.913 | 1.551 / 3.231 | 11 = 1011 | 51.9 / 39.7 | 70.1 / 59.1 | 142.80 / -36.57 | 0.851 / 1.085 | 1.434 / 1.819 |
| 4 = 0100 | 54.6 / 42.0 | 73.7 / 61.8 | 144.85 / -33.76 | 0.915 / 1.762 | 1.534 / 2.971 | 12 = 1100 | 51.6 / 39.4 | 69.7 / 58.8 | 142.59 / -37.03 | 0.845 / 1.055 | 1.423 / 1.767 |
| 5 = 0101 | 54.2 / 41.8 | 73.2 / 61.6 | 144.25 / -34.36 | 0.906 / 1.546 | 1.520 / 2.605 | 13 = 1101 | 51.4 / 39.3 | 69.4 / 58.7 | 142.16 / -37.49 | 0.839 / 1.002 | 1.413 / 1.678 |
| 6 = 0110 | 53.9 / 41.6 | 72.8 / 61.3 | 143.82 / -34.90 | 0.898 / 1.425 | 1.506 / 2.399 | 14 = 1110 | 51.2 / 39.1 | 69.0 / 58.5 | 141.83 / -37.93 | 0.834 / 0.969 | 1.404 / 1.622 |
| 7 = 0111 | 53.6 / 41.4 | 72.4 / 61.1 | 143.35 / -35.41 | 0.891 / 1.299 | 1.494 / 2.186 | 15 = 1111 | 51.0 / 39.0 | 68.8 / 58.3 | 141.49 / -38.39 | 0.829 / 0.928 | 1.396 / 1.554 |

Cell / kit stage: LSB ps tt_025C_1v80 8.6 / 217.9, ss_100C_1v60 13.8 / 365.9; DNL max LSB tt_025C_1v80 1.25 / 5.21, ss_100C_1v60 0.90 / 5.12; margin tt_025C_1v80 0.564 / -0.100, ss_100C_1v60 0.609 / -0.081; energy per period fJ tt_025C_1v80 1083.99 / 882.62, ss_100C_1v60 950.33 / 746.22; area um2 75.07 / 55.05.

![period against code](fe_dcotrim4_1.period.png)
Written by `tclsh tcl/main.tcl views -cell fe_dcotrim4_1` from fe_dcotrim4_1.<corner>.lib; do not edit.
