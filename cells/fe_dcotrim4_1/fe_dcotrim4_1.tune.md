# fe_dcotrim4_1: width tuning

Made by `make tune CELL=fe_dcotrim4_1`: 24 iterations after the start point (24 candidates evaluated; an iteration whose every move was already tried evaluates none), seed 20261216. Each candidate is painted, extracted with R and C in each corner's Magic extract style and simulated in one ngspice session per corner: the code-to-period ring (tcl/codes.tcl): fe_dcoen_1 and 4 stages of the cell, every stage at the same code, no wire; one session runs all 16 codes (5.0 ps step; the period over 1 whole cycle(s) after 0 skipped). P0/P15: the period at codes 0 and 15; LSB = (P0 - P15) / 15; DNL of a step = step / LSB - 1, worst |DNL| over the steps; margin = smallest step / LSB; E: energy per transition of a trim stage (supply charge x VDD over the measured periods / transitions, mean over codes). A ring not strictly monotonic at a corner is rejected. Score (lower is better): 10.0 x worst-corner |DNL| + 10.0 x |ln(LSB at tt_025C_1v80 / 24 ps)| + 1.0 x mean over corners of ln(E / 1 fJ) + 1.0 x ln(area / 1 um2). Moves, the first one not yet tried: the main drive scaled by the best candidate's LSB over the target (LSB move); the bit widths scaled by their measured weights (bit weights move); the last kept one-key move once more (repeated); one width moved by a seeded choice, 0.08, 0.04, 0.02 um by iteration (a finger count by 1). A candidate whose control pin has fewer than 2 access points is rejected.

| # | widths (um) | tt_025C_1v80 P0/P15 (ps) | LSB (ps) | worst DNL (LSB) | margin (LSB) | E (fJ) | ss_100C_1v60 P0/P15 (ps) | LSB (ps) | worst DNL (LSB) | margin (LSB) | E (fJ) | area (um2) | access A/T0/T1/T2/T3 (worst) | score | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | mf 10 wn 0.65 wp 0.975 t0 0.42 t1 0.42 t2 0.42 t3 0.42 | 958.7 / 829.1 | 8.63 | 1.245 | 0.564 | 117.26 | 1602.9 / 1395.9 | 13.80 | 0.896 | 0.609 | 102.53 | 75.07 | 2/2/2/2/2 | 31.691 | start |
| 1 | mf 4 wn 0.65 wp 0.975 t0 0.42 t1 0.42 t2 0.42 t3 0.42 | 1211.5 / 836.7 | 24.99 | 0.960 | 0.414 | 84.71 | 2028.5 / 1417.5 | 40.73 | 0.880 | 0.453 | 74.71 | 70.07 | 2/2/2/2/2 | 18.627 | yes: LSB move: lower score than the best so far |
| 2 | mf 4 wn 0.65 wp 0.975 t0 0.44 t1 0.445 t2 0.445 t3 0.425 | 1228.2 / 842.2 | 25.73 | 1.014 | 0.412 | 86.08 | 2055.6 / 1421.1 | 42.30 | 0.955 | 0.453 | 75.82 | 70.07 | 2/2/2/2/2 | 19.484 | no: bit weights move: score not lower than the best |
| 3 | mf 4 wn 0.65 wp 0.975 t0 0.42 t1 0.42 t2 0.5 t3 0.42 | 1236.2 / 845.7 | 26.03 | 1.115 | 0.383 | 86.75 | 2068.2 / 1424.2 | 42.93 | 1.419 | 0.407 | 76.35 | 70.07 | 2/2/2/2/2 | 23.650 | no: seeded move: score not lower than the best |
| 4 | mf 4 wn 0.65 wp 0.975 t0 0.42 t1 0.5 t2 0.42 t3 0.42 | 1224.4 / 841.8 | 25.51 | 1.095 | 0.397 | 85.79 | 2049.2 / 1421.7 | 41.84 | 1.291 | 0.318 | 75.58 | 70.07 | 2/2/2/2/2 | 22.154 | no: seeded move: score not lower than the best |
| 5 | mf 4 wn 0.65 wp 0.975 t0 0.42 t1 0.42 t2 0.42 t3 0.5 | 1260.8 / 849.7 | 27.40 | 1.806 | 0.357 | 88.63 | 2107.3 / 1423.5 | 45.59 | 1.988 | 0.370 | 77.91 | 70.07 | 2/2/2/2/2 | 29.877 | no: seeded move: score not lower than the best |
| 6 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.42 t2 0.42 t3 0.42 | 1205.1 / 835.4 | 24.64 | 0.955 | 0.416 | 84.91 | 2016.9 / 1414.8 | 40.14 | 0.874 | 0.455 | 74.87 | 70.07 | 2/2/2/2/2 | 18.440 | yes: seeded move: lower score than the best so far |
| 7 | mf 4 wn 0.65 wp 1 t0 0.44 t1 0.445 t2 0.445 t3 0.425 | 1221.6 / 840.9 | 25.38 | 1.009 | 0.414 | 86.28 | 2043.8 / 1418.5 | 41.69 | 0.949 | 0.455 | 75.98 | 70.07 | 2/2/2/2/2 | 19.293 | no: bit weights move: score not lower than the best |
| 8 | mf 5 wn 0.65 wp 1 t0 0.42 t1 0.42 t2 0.42 t3 0.42 | 1115.3 / 828.6 | 19.11 | 0.935 | 0.454 | 90.43 | 1867.7 / 1401.7 | 31.07 | 0.714 | 0.494 | 79.58 | 72.57 | 2/2/2/2/2 | 20.353 | no: seeded move: score not lower than the best |
| 9 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.42 t2 0.42 t3 0.46 | 1229.7 / 841.6 | 25.88 | 1.370 | 0.384 | 86.88 | 2056.5 / 1417.1 | 42.63 | 1.361 | 0.407 | 76.48 | 70.07 | 2/2/2/2/2 | 23.099 | no: seeded move: score not lower than the best |
| 10 | mf 3 wn 0.65 wp 1 t0 0.42 t1 0.42 t2 0.42 t3 0.42 | 1398.3 / 863.0 | 35.69 | 1.248 | 0.363 | 80.41 | 2344.8 / 1466.6 | 58.55 | 1.144 | 0.399 | 71.14 | 70.07 | 2/2/2/2/2 | 25.020 | no: seeded move: score not lower than the best |
| 11 | mf 4 wn 0.65 wp 1 t0 0.46 t1 0.42 t2 0.42 t3 0.42 | 1208.4 / 836.7 | 24.78 | 1.119 | 0.397 | 85.19 | 2022.3 / 1415.9 | 40.43 | 1.103 | 0.416 | 75.09 | 70.07 | 2/2/2/2/2 | 20.142 | no: seeded move: score not lower than the best |
| 12 | mf 4 wn 0.61 wp 1 t0 0.42 t1 0.42 t2 0.42 t3 0.42 | 1224.1 / 837.8 | 25.76 | 0.999 | 0.406 | 84.43 | 2051.3 / 1420.3 | 42.07 | 0.916 | 0.445 | 74.48 | 70.07 | 2/2/2/2/2 | 19.323 | no: seeded move: score not lower than the best |
| 13 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.46 t2 0.42 t3 0.42 | 1211.5 / 837.9 | 24.91 | 0.941 | 0.406 | 85.46 | 2027.3 / 1416.7 | 40.70 | 0.955 | 0.441 | 75.31 | 70.07 | 2/2/2/2/2 | 18.557 | no: seeded move: score not lower than the best |
| 14 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.42 t2 0.46 t3 0.42 | 1217.5 / 839.8 | 25.18 | 0.930 | 0.398 | 85.94 | 2036.8 / 1417.8 | 41.26 | 0.919 | 0.429 | 75.69 | 70.07 | 2/2/2/2/2 | 18.418 | yes: seeded move: lower score than the best so far |
| 15 | mf 4 wn 0.65 wp 1 t0 0.45 t1 0.46 t2 0.455 t3 0.435 | 1234.1 / 844.7 | 25.96 | 1.025 | 0.408 | 87.30 | 2063.9 / 1420.9 | 42.87 | 0.971 | 0.446 | 76.81 | 70.07 | 2/2/2/2/2 | 19.692 | no: bit weights move: score not lower than the best |
| 16 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.42 t2 0.5 t3 0.42 | 1229.6 / 844.5 | 25.67 | 1.113 | 0.384 | 86.95 | 2056.2 / 1421.6 | 42.31 | 1.418 | 0.408 | 76.51 | 70.07 | 2/2/2/2/2 | 23.504 | no: repeated move: score not lower than the best |
| 17 | mf 4 wn 0.65 wp 1 t0 0.44 t1 0.42 t2 0.46 t3 0.42 | 1219.1 / 840.4 | 25.25 | 1.014 | 0.403 | 86.08 | 2039.6 / 1418.4 | 41.41 | 0.957 | 0.428 | 75.81 | 70.07 | 2/2/2/2/2 | 19.293 | no: seeded move: score not lower than the best |
| 18 | mf 4 wn 0.63 wp 1 t0 0.42 t1 0.42 t2 0.46 t3 0.42 | 1226.7 / 840.9 | 25.72 | 0.952 | 0.394 | 85.69 | 2053.4 / 1420.4 | 42.20 | 0.921 | 0.425 | 75.50 | 70.07 | 2/2/2/2/2 | 18.851 | no: seeded move: score not lower than the best |
| 19 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.42 t2 0.46 t3 0.44 | 1229.8 / 842.7 | 25.81 | 0.906 | 0.383 | 86.92 | 2056.7 / 1418.7 | 42.53 | 0.882 | 0.406 | 76.50 | 70.07 | 2/2/2/2/2 | 18.437 | no: seeded move: score not lower than the best |
| 20 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | 1220.6 / 841.0 | 25.31 | 0.924 | 0.394 | 86.21 | 2042.0 / 1418.8 | 41.55 | 0.832 | 0.423 | 75.91 | 70.07 | 2/2/2/2/2 | 18.415 | yes: seeded move: lower score than the best so far |
| 21 | mf 4 wn 0.65 wp 1 t0 0.455 t1 0.46 t2 0.455 t3 0.44 | 1237.5 / 845.6 | 26.13 | 1.039 | 0.408 | 87.58 | 2069.4 / 1421.2 | 43.21 | 0.988 | 0.447 | 77.04 | 70.07 | 2/2/2/2/2 | 19.892 | no: bit weights move: score not lower than the best |
| 22 | mf 4 wn 0.65 wp 1 t0 0.42 t1 0.46 t2 0.46 t3 0.42 | 1223.8 / 842.2 | 25.44 | 0.917 | 0.390 | 86.47 | 2047.1 / 1419.8 | 41.82 | 0.921 | 0.417 | 76.13 | 70.07 | 2/2/2/2/2 | 18.438 | no: repeated move: score not lower than the best |
| 23 | mf 4 wn 0.65 wp 1 t0 0.44 t1 0.44 t2 0.46 t3 0.42 | 1222.3 / 841.6 | 25.38 | 1.009 | 0.413 | 86.35 | 2044.7 / 1419.3 | 41.70 | 0.948 | 0.454 | 76.03 | 70.07 | 2/2/2/2/2 | 19.294 | no: seeded move: score not lower than the best |
| 24 | mf 4 wn 0.63 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.42 | 1229.9 / 842.1 | 25.86 | 0.946 | 0.390 | 85.96 | 2058.7 / 1421.3 | 42.49 | 0.852 | 0.419 | 75.72 | 70.07 | 2/2/2/2/2 | 18.843 | no: seeded move: score not lower than the best |

Chosen: mf 4 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.42 (score 18.415).
