# fe_tdcbin_1

the TDC bin. An inverting delay element, Z = !D (one inverter: the finest bin), and a static master-slave flop that takes Z at each rising CLK and drives Q (Q = !D as sampled).

**bin 83.8 ps at tt_025C_1v80 (rising START; falling 82.8), 133.0 ps at ss_100C_1v60 (rising START; falling 130.1) (|DNL| 0.06 / 0.11 LSB); tau 51.1 ps at tt_025C_1v80, 103.4 ps at ss_100C_1v60**

Functions `Z = !D`, `Q = IQ` with IQ taking `!D` at each rising CLK (ff (IQ, IQN)). The delay element inverts and the flop samples its output: in a line the bins see alternate edges, so the block corrects the polarity of alternate bins' Q. Static master-slave flop: it holds with CLK stopped high or low. Double-height cell, 5.06 x 5.44 um (two 2.72 um rows, own SITE), area 27.53 um2. Pins on li1: inputs D, CLK, outputs Z, Q; VPWR (middle rail), VGND (both outer rails), VPB (n-well), VNB (p-well).

## Devices

Devices of the extracted layout by gate net (unlabelled inner nets as one): W per finger (um) with its count of fingers, per type.

| gate | nfet W x fingers | pfet W x fingers | L |
| --- | --- | --- | --- |
| (inner) | 0.42 x10 | 0.42 x10 | 0.15 |
| CLK | 0.42 x1 | 0.42 x1 | 0.15 |
| D | 0.65 x1 | 0.69 x1 | 0.15 |

## Timing and energy beside dfxtp_1

At input transition 50.0 ps (20-80, on D and CLK alike) and load 5.0 fF, from the Liberty tables (this cell: its own from ngspice on the R+C extracted layout; dfxtp_1: the kit's). Delays 50-50 %; setup and hold of D against CLK's rise for each D edge (this cell's through its element, dfxtp_1's at its own D); minimum CLK pulse high / low; energy per sample: the CLK pin's internal energy for a rise and a fall with Q unchanged. D->Z is the element's arc (CLK low).

| cell | corner | D->Z r / f ps | CLK->Q r / f ps | setup D r / f ps | hold D r / f ps | min pulse CLK high / low ps | energy per sample fJ | C D / CLK fF | area um2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| **fe_tdcbin_1** | tt_025C_1v80 | 109.8 / 53.6 | 330.5 / 300.7 | 134.0 / 110.1 | -55.0 / -42.1 | 177.4 / 216.4 | 31.49 | 2.62 / 1.79 | 27.53 |
| dfxtp_1 | tt_025C_1v80 | - | 316.2 / 302.4 | 54.4 / 111.6 | -31.7 / -54.5 | 222.9 / 259.3 | 39.81 | 1.68 / 1.79 | 20.02 |
| **fe_tdcbin_1** | ss_100C_1v60 | 144.9 / 76.3 | 530.5 / 504.1 | 214.5 / 176.1 | -88.9 / -44.9 | 313.1 / 349.2 | 26.37 | 2.81 / 1.94 | 27.53 |
| dfxtp_1 | ss_100C_1v60 | - | 639.6 / 582.4 | 126.5 / 266.1 | -70.5 / -102.4 | 436.1 / 514.0 | 31.47 | 1.58 / 1.66 | 20.02 |

## Code density beside a bin of kit cells

A line of 8 bins read behind one that drives it, START into that one (rising, then falling; it inverts START, so a rising START reaches the first bin read falling), STOP on every CLK, the START-STOP interval swept in steps of 10.0 % of a bin and each code edge then bisected 4 times, one ngspice session per corner for both edges (tcl/density.tcl; the set-up in fe_tdcbin_1.density.md); the widths of codes 1 to 7 between the refined edges, the LSB their mean, the DNL and INL per code in LSB. Kit bin: inv_1 + dfxtp_1, each extracted R+C from the kit's layout, in the same bench; its area the kit cells' sum.

| bin | corner | START | LSB ps | code widths ps | DNL LSB | INL LSB | worst DNL LSB | worst INL LSB | area um2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| **fe_tdcbin_1** | tt_025C_1v80 | rising | 83.8 | 86.9 79.4 87.4 78.9 87.4 78.9 87.9 | +0.037 -0.053 +0.043 -0.059 +0.043 -0.059 +0.049 | +0.037 -0.016 +0.027 -0.033 +0.010 -0.049 +0.000 | 0.059 | 0.049 | 27.53 |
| **fe_tdcbin_1** | tt_025C_1v80 | falling | 82.8 | 78.9 87.4 79.4 86.9 79.4 86.9 80.5 | -0.047 +0.056 -0.041 +0.050 -0.041 +0.050 -0.028 | -0.047 +0.009 -0.031 +0.019 -0.022 +0.028 -0.000 | 0.056 | 0.047 | 27.53 |
| inv_1 + dfxtp_1 | tt_025C_1v80 | rising | 72.9 | 101.5 34.3 101.6 34.3 102.0 34.3 102.4 | +0.393 -0.530 +0.393 -0.530 +0.399 -0.530 +0.405 | +0.393 -0.137 +0.256 -0.273 +0.125 -0.405 -0.000 | 0.530 | 0.405 | 23.77 |
| inv_1 + dfxtp_1 | tt_025C_1v80 | falling | 63.3 | 34.5 101.6 34.5 101.6 34.0 102.1 34.9 | -0.456 +0.605 -0.456 +0.605 -0.463 +0.612 -0.449 | -0.456 +0.150 -0.306 +0.299 -0.163 +0.449 -0.000 | 0.612 | 0.456 | 23.77 |
| **fe_tdcbin_1** | ss_100C_1v60 | rising | 133.0 | 142.0 118.7 143.6 120.3 142.8 120.3 143.6 | +0.067 -0.108 +0.079 -0.096 +0.073 -0.096 +0.079 | +0.067 -0.040 +0.039 -0.057 +0.016 -0.079 -0.000 | 0.108 | 0.079 | 27.53 |
| **fe_tdcbin_1** | ss_100C_1v60 | falling | 130.1 | 118.8 144.0 119.6 143.2 119.6 144.0 121.3 | -0.087 +0.107 -0.080 +0.101 -0.080 +0.107 -0.068 | -0.087 +0.020 -0.060 +0.041 -0.040 +0.068 +0.000 | 0.107 | 0.087 | 27.53 |
| inv_1 + dfxtp_1 | ss_100C_1v60 | rising | 120.5 | 175.1 48.4 174.4 48.4 174.4 48.4 174.4 | +0.453 -0.599 +0.447 -0.599 +0.447 -0.599 +0.448 | +0.453 -0.145 +0.302 -0.296 +0.151 -0.448 -0.000 | 0.599 | 0.453 | 23.77 |
| inv_1 + dfxtp_1 | ss_100C_1v60 | falling | 102.5 | 49.0 173.9 48.3 174.6 48.3 174.6 49.0 | -0.522 +0.696 -0.529 +0.703 -0.529 +0.703 -0.522 | -0.522 +0.174 -0.355 +0.348 -0.181 +0.522 -0.000 | 0.703 | 0.522 | 23.77 |

## Metastability

D's edge bisected against CLK's rise (slew as above, Q and Z loaded 5.0 fF) to the balance point s0 within 0.01 as; then CLK->Q at offsets dt past it (1e-12, 1e-13, 1e-14, 3.16e-15, 1e-15, 3.16e-16, 1e-16, 3.16e-17, 1e-17, 3.16e-18, 1e-18 s); tcq = t0 + tau ln(1/dt), tau the least-squares slope over dt from 1e-18 to 1e-14 s (the straight part). One ngspice session per corner, both D edges in it (tcl/tau.tcl); the larger edge's tau is the headline's. The kit bin's flop is dfxtp_1 behind inv_1, as in its line.

| bin | corner | tau ps D rise / fall | worst residual ps | CLK->Q at dt = 1e-14 s, ps | netlist |
| --- | --- | --- | --- | --- | --- |
| **fe_tdcbin_1** | tt_025C_1v80 | 51.1 / 49.6 | 0.55 / 2.59 | 673.3 / 642.5 | R+C extraction (ngspice()) |
| inv_1 + dfxtp_1 | tt_025C_1v80 | 61.5 / 67.3 | 2.19 / 0.82 | 730.2 / 755.0 | R+C extraction of the kit's layout (ngspice()) |
| **fe_tdcbin_1** | ss_100C_1v60 | 103.4 / 102.4 | 0.68 / 2.53 | 1322.8 / 1275.4 | R+C extraction (ngspice(hrhc)) |
| inv_1 + dfxtp_1 | ss_100C_1v60 | 160.4 / 163.7 | 0.60 / 0.30 | 1766.2 / 1714.9 | R+C extraction of the kit's layout (ngspice(hrhc)) |

Written by `tclsh tcl/main.tcl views -cell fe_tdcbin_1` from fe_tdcbin_1.<corner>.lib, the code-density bench and tcl/tau.tcl; do not edit.
