# fe_dcotrim4_1: width tuning

Made by `make tune CELL=fe_dcotrim4_1`: 24 iterations after the start point (42 candidates evaluated; fewer when every move from the best was tried), seed 20261216, in batches of 8 (the best of a batch kept if it lowers the score). Each candidate is painted, extracted with R and C in each corner's Magic extract style and simulated in one ngspice session per corner of its own (a batch's sessions at once): the code-to-period ring (tcl/codes.tcl): fe_dcoen_1 and 4 stages of the cell, every stage at the same code, no wire; one session runs all 16 codes (5.0 ps step; the period over 1 whole cycle(s) after 0 skipped). P0/P15: the period at codes 0 and 15; LSB = (P0 - P15) / 15; DNL of a step = step / LSB - 1, worst |DNL| over the steps; margin = smallest step / LSB; E: energy per transition of a trim stage (supply charge x VDD over the measured periods / transitions, mean over codes). A ring not strictly monotonic at a corner is rejected. Score (lower is better): 10.0 x worst-corner |DNL| + 10.0 x |ln(LSB at tt_025C_1v80 / 37 ps)| + 1.0 x mean over corners of ln(E / 1 fJ) + 1.0 x ln(area / 1 um2). Moves, the first one not yet tried: the main drive scaled by the best candidate's LSB over the target (LSB move); the bit widths scaled by their measured weights (bit weights move); the last kept one-key move once more (repeated); one width moved by a seeded choice, 0.08, 0.04, 0.02 um by iteration (a finger count by 1). A candidate whose control pin has fewer than 2 access points is rejected.

Elmore (tcl/elmore.tcl): each candidate's R+C netlist at each corner, before any simulation, switch-level stages timed by the Elmore delay of their conducting network (device resistance and gate, junction and overlap capacitance per um measured from the kit's models by ngspice, AD/PD and wiring capacitance from the extraction), the bench's loads (the next stage's input net); the ring's period at the first and the last code. Each step proposes 2 x the batch, ranks them by the score their Elmore figures give (scaled by the gap ngspice / Elmore of the best candidate so far) and simulates the batch's worth of the best ranked; the rest are listed as ranked out.

| # | widths (um) | tt_025C_1v80 P0/P15 (ps) | Elmore P0/P15 (ps) | LSB (ps) | worst DNL (LSB) | margin (LSB) | E (fJ) | ss_100C_1v60 P0/P15 (ps) | Elmore P0/P15 (ps) | LSB (ps) | worst DNL (LSB) | margin (LSB) | E (fJ) | area (um2) | access A/T0/T1/T2/T3 (worst) | score | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | 1220.6 / 841.0 | 931.1 / 625.9 | 25.31 | 0.924 | 0.394 | 86.21 | 2042.0 / 1418.8 | 1436.9 / 961.4 | 41.55 | 0.832 | 0.423 | 75.91 | 70.07 | 2/2/2/2/2 | 21.680 | start |
| 1 | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | 1417.9 / 868.5 | 1076.3 / 635.4 | 36.63 | 1.218 | 0.343 | 81.69 | 2376.4 / 1469.3 | 1665.6 / 977.7 | 60.47 | 1.103 | 0.371 | 72.18 | 70.07 | 2/2/2/2/2 | 20.871 | yes: LSB move: lower score than the best so far |
| 2 | mf 4 wn 0.65 wp 1 t0 0.455 t1 0.46 t2 0.455 t3 0.44 | 1237.5 / 845.6 | 944.3 / 629.7 | 26.13 | 1.039 | 0.408 | 87.58 | 2069.4 / 1421.2 | 1455.0 / 965.7 | 43.21 | 0.988 | 0.447 | 77.04 | 70.07 | 2/2/2/2/2 | 22.523 | no: bit weights move: score not lower than the best |
| 3 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.54 t3 0.42 | 1244.5 / 850.5 | 950.5 / 631.4 | 26.27 | 1.285 | 0.368 | 88.20 | 2080.1 / 1426.7 | 1463.4 / 967.5 | 43.56 | 1.665 | 0.237 | 77.51 | 70.07 | 2/2/2/2/2 | 28.744 | no: seeded move: score not lower than the best |
| - | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.42 t2 0.46 t3 0.42 | - | 928.6 / 625.2 | - | - | - | - | - | 1433.4 / 960.6 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 8.105, rank 14 of 16 |
| - | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.52 t2 0.46 t3 0.42 | - | 941.2 / 628.8 | - | - | - | - | - | 1450.7 / 964.7 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 7.814, rank 9 of 16 |
| 4 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.5 | 1269.4 / 853.9 | 969.5 / 636.6 | 27.70 | 1.434 | 0.342 | 90.12 | 2120.1 / 1425.2 | 1489.3 / 973.4 | 46.32 | 1.429 | 0.347 | 79.12 | 70.07 | 2/2/2/2/2 | 25.924 | no: seeded move: score not lower than the best |
| 5 | mf 4 wn 0.65 wp 0.92 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | 1251.6 / 847.8 | 958.2 / 631.0 | 26.92 | 0.950 | 0.390 | 85.47 | 2102.0 / 1433.8 | 1477.4 / 969.6 | 44.54 | 0.861 | 0.417 | 75.38 | 70.07 | 2/2/2/2/2 | 21.312 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | mf 5 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | - | 858.5 / 627.3 | - | - | - | - | - | 1322.2 / 962.4 | - | - | - | - | 72.57 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 10.860, rank 16 of 16 |
| 6 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.46 | 1245.2 / 847.0 | 950.2 / 631.2 | 26.54 | 0.984 | 0.364 | 88.17 | 2081.5 / 1421.1 | 1463.1 / 967.3 | 44.02 | 0.783 | 0.380 | 77.52 | 70.07 | 2/2/2/2/2 | 21.827 | no: seeded move: score not lower than the best |
| - | mf 4 wn 0.65 wp 1 t0 0.46 t1 0.44 t2 0.46 t3 0.42 | - | 933.8 / 626.7 | - | - | - | - | - | 1440.6 / 962.4 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 7.986, rank 13 of 16 |
| 7 | mf 4 wn 0.61 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | 1240.1 / 843.3 | 940.5 / 625.2 | 26.45 | 0.970 | 0.386 | 85.73 | 2077.1 / 1424.1 | 1454.6 / 961.3 | 43.53 | 0.873 | 0.415 | 75.53 | 70.07 | 2/2/2/2/2 | 21.688 | no: seeded move: score not lower than the best |
| - | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.48 t2 0.46 t3 0.42 | - | 936.2 / 627.4 | - | - | - | - | - | 1443.8 / 963.1 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 7.929, rank 11 of 16 |
| - | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.5 t3 0.42 | - | 940.9 / 628.7 | - | - | - | - | - | 1450.2 / 964.5 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 7.820, rank 10 of 16 |
| - | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.42 t3 0.42 | - | 921.5 / 623.2 | - | - | - | - | - | 1423.6 / 958.5 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 8.278, rank 15 of 16 |
| 8 | mf 4 wn 0.65 wp 0.96 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | 1239.6 / 845.5 | 943.8 / 628.2 | 26.27 | 0.939 | 0.392 | 85.80 | 2077.6 / 1428.0 | 1455.7 / 965.1 | 43.30 | 0.848 | 0.419 | 75.61 | 70.07 | 2/2/2/2/2 | 21.448 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.48 t3 0.42 | - | 936.0 / 627.3 | - | - | - | - | - | 1443.5 / 962.9 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 7.932, rank 12 of 16 |
| - | mf 3 wn 0.65 wp 1 t0 0.445 t1 0.455 t2 0.455 t3 0.45 | - | 1096.7 / 639.3 | - | - | - | - | - | 1693.7 / 981.7 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: bit weights move: not simulated, Elmore estimate 4.516, rank 14 of 16 |
| 9 | mf 3 wn 0.65 wp 1 t0 0.46 t1 0.44 t2 0.46 t3 0.42 | 1422.1 / 869.7 | 1079.5 / 636.1 | 36.83 | 1.402 | 0.370 | 81.96 | 2383.3 / 1470.2 | 1670.2 / 978.5 | 60.87 | 1.351 | 0.402 | 72.40 | 70.07 | 2/2/2/2/2 | 22.662 | no: seeded move: score not lower than the best |
| - | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.5 t3 0.42 | - | 1088.2 / 637.7 | - | - | - | - | - | 1681.9 / 980.0 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 4.364, rank 9 of 16 |
| - | mf 3 wn 0.61 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | - | 1089.7 / 634.9 | - | - | - | - | - | 1690.2 / 977.8 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 4.459, rank 12 of 16 |
| 10 | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.48 t2 0.46 t3 0.42 | 1425.9 / 871.0 | 1082.5 / 636.6 | 37.00 | 1.207 | 0.336 | 82.22 | 2389.3 / 1471.1 | 1674.2 / 979.0 | 61.21 | 1.274 | 0.360 | 72.61 | 70.07 | 2/2/2/2/2 | 21.336 | no: seeded move: score not lower than the best |
| - | mf 2 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | - | 1370.2 / 649.1 | - | - | - | - | - | 2125.5 / 999.9 | - | - | - | - | 67.56 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 9.032, rank 16 of 16 |
| - | mf 3 wn 0.65 wp 0.96 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | - | 1093.8 / 638.1 | - | - | - | - | - | 1691.7 / 982.0 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 4.480, rank 13 of 16 |
| - | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.46 | - | 1099.7 / 639.8 | - | - | - | - | - | 1697.6 / 982.0 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 4.570, rank 15 of 16 |
| 11 | mf 3 wn 0.65 wp 1 t0 0.44 t1 0.44 t2 0.46 t3 0.42 | 1420.0 / 869.0 | 1077.9 / 635.8 | 36.73 | 1.313 | 0.360 | 81.82 | 2379.9 / 1469.7 | 1667.9 / 978.1 | 60.68 | 1.231 | 0.397 | 72.29 | 70.07 | 2/2/2/2/2 | 21.791 | no: seeded move: score not lower than the best |
| 12 | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.46 t2 0.46 t3 0.42 | 1421.9 / 869.7 | 1079.4 / 636.0 | 36.82 | 1.212 | 0.339 | 81.95 | 2382.9 / 1470.2 | 1669.9 / 978.3 | 60.85 | 1.095 | 0.365 | 72.39 | 70.07 | 2/2/2/2/2 | 20.764 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.44 t3 0.42 | - | 1070.3 / 634.3 | - | - | - | - | - | 1657.5 / 976.6 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 4.459, rank 11 of 16 |
| 13 | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.48 t3 0.42 | 1425.6 / 870.8 | 1082.2 / 636.6 | 36.99 | 1.208 | 0.337 | 82.19 | 2388.7 / 1470.7 | 1673.8 / 978.8 | 61.20 | 1.089 | 0.361 | 72.58 | 70.07 | 2/2/2/2/2 | 20.678 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.42 t2 0.46 t3 0.42 | - | 1073.2 / 634.8 | - | - | - | - | - | 1661.4 / 977.1 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 4.406, rank 10 of 16 |
| 14 | mf 3 wn 0.65 wp 0.98 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | 1425.4 / 869.6 | 1085.0 / 636.8 | 37.05 | 1.224 | 0.342 | 81.56 | 2389.2 / 1471.6 | 1678.7 / 980.0 | 61.17 | 1.109 | 0.369 | 72.08 | 70.07 | 2/2/2/2/2 | 20.843 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 15 | mf 3 wn 0.63 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | 1430.4 / 869.5 | 1082.7 / 635.1 | 37.39 | 1.246 | 0.339 | 81.50 | 2398.5 / 1471.7 | 1677.4 / 977.7 | 61.79 | 1.127 | 0.366 | 72.02 | 70.07 | 2/2/2/2/2 | 21.150 | no: seeded move: score not lower than the best |
| 16 | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.44 | 1433.5 / 871.0 | 1088.0 / 637.6 | 37.50 | 1.194 | 0.330 | 82.67 | 2401.6 / 1468.9 | 1681.6 / 979.8 | 62.18 | 1.070 | 0.350 | 72.98 | 70.07 | 2/2/2/2/2 | 20.675 | yes: seeded move: lower score than the best so far |
| 17 | mf 3 wn 0.65 wp 1 t0 0.46 t1 0.465 t2 0.47 t3 0.465 | 1465.8 / 878.7 | 1112.6 / 642.5 | 39.14 | 1.336 | 0.336 | 84.75 | 2453.6 / 1472.3 | 1715.6 / 984.9 | 65.42 | 1.259 | 0.362 | 74.69 | 70.07 | 2/2/2/2/2 | 22.550 | no: bit weights move: score not lower than the best |
| - | mf 2 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.44 | - | 1386.1 / 650.7 | - | - | - | - | - | 2147.4 / 1000.9 | - | - | - | - | 67.56 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 9.251, rank 10 of 10 |
| 18 | mf 3 wn 0.65 wp 0.98 t0 0.42 t1 0.44 t2 0.46 t3 0.44 | 1441.1 / 872.2 | 1096.8 / 639.0 | 37.93 | 1.200 | 0.329 | 82.54 | 2414.5 / 1471.1 | 1694.8 / 982.0 | 62.89 | 1.076 | 0.349 | 72.88 | 70.07 | 2/2/2/2/2 | 20.849 | no: seeded move: score not lower than the best |
| 19 | mf 3 wn 0.63 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.44 | 1446.2 / 872.0 | 1094.5 / 637.3 | 38.28 | 1.222 | 0.326 | 82.48 | 2424.0 / 1471.2 | 1693.5 / 979.8 | 63.52 | 1.095 | 0.346 | 72.83 | 70.07 | 2/2/2/2/2 | 21.157 | no: seeded move: score not lower than the best |
| - | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.44 | - | 940.7 / 628.6 | - | - | - | - | - | 1450.0 / 964.3 | - | - | - | - | 70.07 | 2/2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 7.782, rank 9 of 10 |
| 20 | mf 3 wn 0.65 wp 1 t0 0.44 t1 0.44 t2 0.46 t3 0.44 | 1435.6 / 871.6 | 1089.6 / 638.0 | 37.60 | 1.288 | 0.346 | 82.80 | 2405.0 / 1469.3 | 1683.9 / 980.2 | 62.38 | 1.196 | 0.375 | 73.10 | 70.07 | 2/2/2/2/2 | 21.646 | no: seeded move: score not lower than the best |
| 21 | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.42 t2 0.46 t3 0.44 | 1429.5 / 869.8 | 1084.9 / 637.0 | 37.31 | 1.200 | 0.334 | 82.40 | 2395.0 / 1468.2 | 1677.4 / 979.2 | 61.79 | 1.078 | 0.356 | 72.77 | 70.07 | 2/2/2/2/2 | 20.682 | no: seeded move: score not lower than the best |
| 22 | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.44 t3 0.44 | 1425.8 / 868.8 | 1082.0 / 636.5 | 37.13 | 1.205 | 0.336 | 82.16 | 2389.1 / 1467.6 | 1673.5 / 978.7 | 61.43 | 1.085 | 0.360 | 72.58 | 70.07 | 2/2/2/2/2 | 20.680 | no: seeded move: score not lower than the best |
| 23 | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.48 t3 0.44 | 1441.2 / 873.4 | 1093.9 / 638.8 | 37.86 | 1.185 | 0.323 | 83.17 | 2413.9 / 1470.3 | 1689.8 / 981.0 | 62.90 | 1.057 | 0.341 | 73.39 | 70.07 | 2/2/2/2/2 | 20.685 | no: seeded move: score not lower than the best |
| 24 | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.46 t2 0.46 t3 0.44 | 1437.5 / 872.2 | 1091.0 / 638.2 | 37.68 | 1.189 | 0.326 | 82.93 | 2408.1 / 1469.8 | 1685.9 / 980.5 | 62.55 | 1.063 | 0.345 | 73.20 | 70.07 | 2/2/2/2/2 | 20.676 | no: seeded move: score not lower than the best |

Chosen: mf 3 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.44 (score 20.675).
Elmore over ngspice at the chosen widths: tt_025C_1v80 P0 0.76, P15 0.73, LSB 0.80; ss_100C_1v60 P0 0.70, P15 0.67, LSB 0.75.
