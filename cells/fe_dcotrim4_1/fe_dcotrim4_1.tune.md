# fe_dcotrim4_1: width tuning

Made by `make tune CELL=fe_dcotrim4_1`: 1 iterations after the start point (1 candidates evaluated; an iteration whose every move was already tried evaluates none), seed 20261216. Each candidate is painted, extracted with R and C in each corner's Magic extract style and simulated in one ngspice session per corner: the code-to-period ring (tcl/codes.tcl): fe_dcoen_1 and 4 stages of the cell, every stage at the same code, 2.0 fF on each ring node; one session runs all 16 codes (10.0 ps step; the period over 1 whole cycle(s) after 0 skipped). P0/P15: the period at codes 0 and 15; LSB = (P0 - P15) / 15; DNL of a step = step / LSB - 1, worst |DNL| over the steps; margin = smallest step / LSB; E: energy per transition of a trim stage (supply charge x VDD over the measured periods / transitions, mean over codes). A ring not strictly monotonic at a corner is rejected. Score (lower is better): 10.0 x worst-corner |DNL| + 10.0 x |ln(LSB at tt_025C_1v80 / 15 ps)| + 1.0 x mean over corners of ln(E / 1 fJ) + 1.0 x ln(area / 1 um2). A candidate whose control pin has fewer than 2 access points is rejected.

| # | widths (um) | tt_025C_1v80 P0/P15 (ps) | LSB (ps) | worst DNL (LSB) | margin (LSB) | E (fJ) | ss_100C_1v60 P0/P15 (ps) | LSB (ps) | worst DNL (LSB) | margin (LSB) | E (fJ) | area (um2) | access A/T0/T1/T2/T3 (worst) | score | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | mf 10 wn 0.65 wp 0.975 t0 0.42 t1 0.42 t2 0.42 t3 0.42 | 992.5 / 857.0 | 9.03 | 1.211 | 0.577 | 120.73 | 1652.8 / 1437.3 | 14.37 | 0.870 | 0.614 | 105.23 | 75.07 | 2/2/2/2/2 | 26.228 | start |
| 1 | mf 10 wn 0.65 wp 0.975 t0 0.42 t1 0.42 t2 0.5 t3 0.42 | 1005.1 / 864.3 | 9.39 | 0.926 | 0.528 | 122.87 | 1673.4 / 1444.8 | 15.24 | 1.283 | 0.549 | 106.92 | 75.07 | 2/2/2/2/2 | 26.580 | no: score not lower than the best |

Chosen: mf 10 wn 0.65 wp 0.975 t0 0.42 t1 0.42 t2 0.42 t3 0.42 (score 26.228).
