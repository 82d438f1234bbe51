# fe_study_nand4: width tuning

Made by `make tune CELL=fe_study_nand4`: 36 iterations after the start point (22 candidates evaluated; an iteration whose every move was already tried evaluates none), seed 20261216. Each candidate is painted, extracted with R and C in each corner's Magic extract style and simulated in one ngspice session per corner: the cell between two copies of itself (FO1, 2.0 fF wire on each output). Delay: mean of the middle stage's rise and fall (50 %); energy: its supply energy per transition. Score (lower is better): geometric mean over corners of delay, times area (tech/tune.tcl). Moves, the first one not yet tried: the last kept one-key move once more (repeated); one width moved by a seeded choice, 0.08, 0.04, 0.02 um by iteration (a finger count by 1). A candidate whose control pin has fewer than 2 access points is rejected.

| # | widths (um) | tt_025C_1v80 tr/tf (ps) | E (fJ) | ss_100C_1v60 tr/tf (ps) | E (fJ) | area (um2) | access A/B/C/D (worst) | score | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | wa 0.55 wb 0.55 wc 0.55 wd 0.55 wp 0.85 | 134.1 / 135.8 | 28.76 | 208.7 / 248.3 | 24.06 | 15.01 | 2/2/2/2 | 2636.6 | start |
| 1 | wa 0.55 wb 0.55 wc 0.63 wd 0.55 wp 0.85 | 134.0 / 133.4 | 29.18 | 207.9 / 242.8 | 24.39 | 15.01 | 2/2/2/2 | 2606.0 | yes: seeded move: lower score than the best so far |
| 2 | wa 0.55 wb 0.55 wc 0.65 wd 0.55 wp 0.85 | 134.0 / 133.0 | 29.28 | 207.9 / 241.8 | 24.47 | 15.01 | 2/2/2/2 | 2601.7 | yes: repeated move: lower score than the best so far |
| 3 | wa 0.55 wb 0.47 wc 0.65 wd 0.55 wp 0.85 | 135.0 / 135.3 | 28.98 | 210.2 / 247.8 | 24.24 | 15.01 | 2/2/2/2 | 2641.2 | no: seeded move: score not lower than the best |
| 4 | wa 0.55 wb 0.63 wc 0.65 wd 0.55 wp 0.85 | 132.8 / 130.5 | 29.62 | 205.3 / 235.9 | 24.74 | 15.01 | 2/2/2/2 | 2559.0 | yes: seeded move: lower score than the best so far |
| 5 | wa 0.55 wb 0.65 wc 0.65 wd 0.55 wp 0.85 | 132.6 / 130.1 | 29.70 | 204.9 / 234.9 | 24.80 | 15.01 | 2/2/2/2 | 2552.1 | yes: repeated move: lower score than the best so far |
| 6 | wa 0.55 wb 0.65 wc 0.65 wd 0.47 wp 0.85 | 131.1 / 132.6 | 29.24 | 202.8 / 242.5 | 24.37 | 15.01 | 2/2/2/2 | 2572.3 | no: seeded move: score not lower than the best |
| 7 | wa 0.55 wb 0.65 wc 0.65 wd 0.63 wp 0.85 | 134.2 / 127.3 | 30.15 | 206.8 / 229.7 | 25.19 | 15.01 | 2/2/2/2 | 2536.4 | yes: seeded move: lower score than the best so far |
| 8 | wa 0.55 wb 0.65 wc 0.65 wd 0.65 wp 0.85 | 134.7 / 126.8 | 30.26 | 207.4 / 228.8 | 25.28 | 15.01 | 2/2/2/2 | 2535.4 | yes: repeated move: lower score than the best so far |
| 9 | wa 0.55 wb 0.57 wc 0.65 wd 0.65 wp 0.85 | 135.8 / 129.0 | 29.93 | 209.7 / 234.0 | 25.02 | 15.01 | 2/2/2/2 | 2572.8 | no: seeded move: score not lower than the best |
| 10 | wa 0.55 wb 0.65 wc 0.65 wd 0.65 wp 0.93 | 131.5 / 128.5 | 30.92 | 201.8 / 231.7 | 25.83 | 15.01 | 2/2/2/2 | 2520.3 | yes: seeded move: lower score than the best so far |
| 11 | wa 0.55 wb 0.65 wc 0.65 wd 0.65 wp 0.975 | 130.1 / 129.6 | 31.29 | 199.3 / 233.5 | 26.13 | 15.01 | 2/2/2/2 | 2516.4 | yes: repeated move: lower score than the best so far |
| 12 | wa 0.63 wb 0.65 wc 0.65 wd 0.65 wp 0.975 | 129.0 / 123.4 | 31.79 | 196.7 / 222.0 | 26.53 | 15.01 | 2/2/2/2 | 2440.4 | yes: seeded move: lower score than the best so far |
| 13 | wa 0.65 wb 0.65 wc 0.65 wd 0.65 wp 0.975 | 128.9 / 122.4 | 31.90 | 196.4 / 220.1 | 26.61 | 15.01 | 2/2/2/2 | 2428.4 | yes: repeated move: lower score than the best so far |
| 14 | wa 0.65 wb 0.65 wc 0.65 wd 0.61 wp 0.975 | 128.1 / 123.6 | 31.68 | 195.6 / 222.3 | 26.43 | 15.01 | 2/2/2/2 | 2434.6 | no: seeded move: score not lower than the best |
| 15 | wa 0.61 wb 0.65 wc 0.65 wd 0.65 wp 0.975 | 129.3 / 125.2 | 31.65 | 197.4 / 225.2 | 26.41 | 15.01 | 2/2/2/2 | 2462.0 | no: seeded move: score not lower than the best |
| 16 | wa 0.65 wb 0.61 wc 0.65 wd 0.65 wp 0.975 | 129.4 / 123.5 | 31.75 | 197.6 / 222.8 | 26.50 | 15.01 | 2/2/2/2 | 2447.7 | no: seeded move: score not lower than the best |
| 17 | wa 0.65 wb 0.65 wc 0.61 wd 0.65 wp 0.975 | 129.1 / 123.6 | 31.74 | 197.0 / 222.8 | 26.49 | 15.01 | 2/2/2/2 | 2445.0 | no: seeded move: score not lower than the best |
| 18 | wa 0.65 wb 0.65 wc 0.65 wd 0.65 wp 0.935 | 130.1 / 121.5 | 31.57 | 198.7 / 218.6 | 26.34 | 15.01 | 2/2/2/2 | 2432.4 | no: seeded move: score not lower than the best |
| 25 | wa 0.65 wb 0.65 wc 0.65 wd 0.65 wp 0.955 | 129.5 / 121.9 | 31.74 | 197.5 / 219.4 | 26.48 | 15.01 | 2/2/2/2 | 2430.1 | no: seeded move: score not lower than the best |
| 26 | wa 0.65 wb 0.63 wc 0.65 wd 0.65 wp 0.975 | 129.1 / 122.9 | 31.83 | 196.9 / 221.3 | 26.56 | 15.01 | 2/2/2/2 | 2437.1 | no: seeded move: score not lower than the best |
| 27 | wa 0.65 wb 0.65 wc 0.63 wd 0.65 wp 0.975 | 128.9 / 122.9 | 31.82 | 196.7 / 221.3 | 26.55 | 15.01 | 2/2/2/2 | 2435.8 | no: seeded move: score not lower than the best |
| 28 | wa 0.65 wb 0.65 wc 0.65 wd 0.63 wp 0.975 | 128.5 / 122.9 | 31.79 | 196.0 / 221.1 | 26.52 | 15.01 | 2/2/2/2 | 2430.9 | no: seeded move: score not lower than the best |

Chosen: wa 0.65 wb 0.65 wc 0.65 wd 0.65 wp 0.975 (score 2428.4).
