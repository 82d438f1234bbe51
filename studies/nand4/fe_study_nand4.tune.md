# fe_study_nand4: width tuning

Made by `make tune CELL=fe_study_nand4`: 36 iterations after the start point (36 candidates evaluated, 28 more ranked out by their Elmore estimates; fewer when every move from the best was tried), seed 20261216, in batches of 8 (the best of a batch kept if it lowers the score). Each candidate is painted, extracted with R and C in each corner's Magic extract style and simulated with at most 3 others of its batch in one ngspice session per corner: the cell between two copies of itself (FO1, 2.0 fF wire on each output). Delay: mean of the middle stage's rise and fall (50 %); energy: its supply energy per transition. Score (lower is better): geometric mean over corners of delay, times area (tech/tune.tcl). Moves, the first one not yet tried: the last kept one-key move once more (repeated); one width moved by a seeded choice, 0.08, 0.04, 0.02 um by iteration (a finger count by 1). A candidate whose control pin has fewer than 2 access points is rejected.

Elmore (tcl/elmore.tcl): each candidate's R+C netlist at each corner, before any simulation, switch-level stages timed by the Elmore delay of their conducting network (device resistance and gate, junction and overlap capacitance per um measured from the kit's models by ngspice, AD/PD and wiring capacitance from the extraction), the bench's loads (the next stage's input net); the bench arc's output edges. Each step proposes 2 x the batch, ranks them by the score their Elmore figures give (scaled by the gap ngspice / Elmore of the best candidate so far) and simulates the batch's worth of the best ranked; the rest are listed as ranked out.

| # | widths (um) | tt_025C_1v80 tr/tf (ps) | Elmore tr/tf (ps) | E (fJ) | ss_100C_1v60 tr/tf (ps) | Elmore tr/tf (ps) | E (fJ) | area (um2) | access A/B/C/D (worst) | score | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | wa 0.55 wb 0.55 wc 0.55 wd 0.55 wp 0.85 | 134.1 / 135.8 | 75.6 / 149.4 | 28.76 | 208.7 / 248.3 | 106.2 / 246.3 | 24.06 | 15.01 | 2/2/2/2 | 2636.6 | start |
| 1 | wa 0.55 wb 0.55 wc 0.63 wd 0.55 wp 0.85 | 134.0 / 133.4 | 76.7 / 146.4 | 29.18 | 207.9 / 242.8 | 107.7 / 241.4 | 24.39 | 15.01 | 2/2/2/2 | 2606.0 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.55 wb 0.47 wc 0.55 wd 0.55 wp 0.85 | - | 75.0 / 155.5 | - | - | 105.2 / 256.4 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2681.543, rank 15 of 16 |
| 2 | wa 0.55 wb 0.63 wc 0.55 wd 0.55 wp 0.85 | 133.1 / 133.5 | 76.7 / 145.2 | 29.13 | 206.6 / 242.7 | 107.7 / 239.6 | 24.36 | 15.01 | 2/2/2/2 | 2598.3 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.55 wb 0.55 wc 0.55 wd 0.47 wp 0.85 | - | 74.8 / 153.1 | - | - | 105.0 / 252.4 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2656.548, rank 11 of 16 |
| - | wa 0.55 wb 0.55 wc 0.55 wd 0.63 wp 0.85 | - | 76.7 / 147.4 | - | - | 107.7 / 243.0 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2635.127, rank 9 of 16 |
| 3 | wa 0.55 wb 0.55 wc 0.55 wd 0.55 wp 0.93 | 131.2 / 138.1 | 70.6 / 153.1 | 29.42 | 203.4 / 252.1 | 99.1 / 252.2 | 24.61 | 15.01 | 2/2/2/2 | 2629.2 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 4 | wa 0.63 wb 0.55 wc 0.55 wd 0.55 wp 0.85 | 133.5 / 130.4 | 77.1 / 146.2 | 29.27 | 207.2 / 238.2 | 108.1 / 240.9 | 24.48 | 15.01 | 2/2/2/2 | 2573.9 | yes: seeded move: lower score than the best so far |
| - | wa 0.47 wb 0.55 wc 0.55 wd 0.55 wp 0.85 | - | 74.4 / 154.4 | - | - | 104.6 / 255.0 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2664.607, rank 12 of 16 |
| - | wa 0.55 wb 0.55 wc 0.47 wd 0.55 wp 0.85 | - | 75.0 / 154.5 | - | - | 105.2 / 254.8 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2672.581, rank 14 of 16 |
| - | wa 0.55 wb 0.55 wc 0.55 wd 0.55 wp 0.77 | - | 81.7 / 145.7 | - | - | 114.8 / 240.6 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2704.959, rank 16 of 16 |
| - | wa 0.51 wb 0.55 wc 0.55 wd 0.55 wp 0.85 | - | 75.0 / 151.7 | - | - | 105.4 / 250.3 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2648.258, rank 10 of 16 |
| - | wa 0.55 wb 0.55 wc 0.55 wd 0.55 wp 0.81 | - | 78.5 / 147.6 | - | - | 110.3 / 243.5 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2668.267, rank 13 of 16 |
| 5 | wa 0.59 wb 0.55 wc 0.55 wd 0.55 wp 0.85 | 133.8 / 133.1 | 76.3 / 147.6 | 29.01 | 207.9 / 243.1 | 107.1 / 243.2 | 24.26 | 15.01 | 2/2/2/2 | 2604.3 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 6 | wa 0.55 wb 0.55 wc 0.55 wd 0.55 wp 0.89 | 132.5 / 136.9 | 73.0 / 151.3 | 29.09 | 205.9 / 250.2 | 102.5 / 249.3 | 24.33 | 15.01 | 2/2/2/2 | 2631.4 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 7 | wa 0.55 wb 0.55 wc 0.59 wd 0.55 wp 0.85 | 133.9 / 134.4 | 76.2 / 147.7 | 28.97 | 208.1 / 245.1 | 106.9 / 243.6 | 24.23 | 15.01 | 2/2/2/2 | 2618.0 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 8 | wa 0.55 wb 0.59 wc 0.55 wd 0.55 wp 0.85 | 133.4 / 134.5 | 76.2 / 147.2 | 28.95 | 207.5 / 245.1 | 106.9 / 242.7 | 24.21 | 15.01 | 2/2/2/2 | 2613.9 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.65 wb 0.55 wc 0.55 wd 0.55 wp 0.85 | - | 77.4 / 145.6 | - | - | 108.6 / 239.7 | - | 15.01 | 2/2/2/2 | - | ranked out: repeated move: not simulated, Elmore estimate 2573.074, rank 9 of 16 |
| 9 | wa 0.63 wb 0.63 wc 0.55 wd 0.55 wp 0.85 | 132.3 / 127.8 | 78.0 / 141.9 | 29.62 | 204.7 / 232.1 | 109.4 / 233.8 | 24.74 | 15.01 | 2/2/2/2 | 2530.8 | yes: seeded move: lower score than the best so far |
| - | wa 0.63 wb 0.55 wc 0.47 wd 0.55 wp 0.85 | - | 76.4 / 151.5 | - | - | 107.2 / 249.5 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2610.355, rank 16 of 16 |
| 10 | wa 0.63 wb 0.55 wc 0.63 wd 0.55 wp 0.85 | 133.3 / 127.9 | 78.2 / 143.1 | 29.69 | 206.2 / 232.5 | 109.7 / 235.7 | 24.81 | 15.01 | 2/2/2/2 | 2540.7 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.63 wb 0.51 wc 0.55 wd 0.55 wp 0.85 | - | 76.8 / 149.1 | - | - | 107.7 / 245.6 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2594.188, rank 14 of 16 |
| 11 | wa 0.63 wb 0.55 wc 0.55 wd 0.55 wp 0.89 | 131.9 / 131.5 | 74.4 / 148.0 | 29.60 | 204.3 / 240.0 | 104.3 / 243.7 | 24.75 | 15.01 | 2/2/2/2 | 2568.2 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 12 | wa 0.63 wb 0.55 wc 0.55 wd 0.59 wp 0.85 | 134.3 / 128.9 | 77.6 / 145.0 | 29.52 | 208.2 / 235.4 | 108.9 / 238.9 | 24.69 | 15.01 | 2/2/2/2 | 2565.3 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 13 | wa 0.63 wb 0.59 wc 0.55 wd 0.55 wp 0.85 | 132.8 / 128.9 | 77.5 / 143.9 | 29.45 | 205.8 / 234.7 | 108.8 / 237.1 | 24.61 | 15.01 | 2/2/2/2 | 2548.8 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.63 wb 0.55 wc 0.55 wd 0.51 wp 0.85 | - | 76.7 / 148.0 | - | - | 107.6 / 243.7 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2582.547, rank 11 of 16 |
| - | wa 0.63 wb 0.55 wc 0.55 wd 0.55 wp 0.81 | - | 80.0 / 144.5 | - | - | 112.3 / 238.1 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2606.332, rank 15 of 16 |
| 14 | wa 0.63 wb 0.55 wc 0.59 wd 0.55 wp 0.85 | 133.3 / 128.9 | 77.6 / 144.5 | 29.49 | 206.5 / 234.9 | 108.9 / 238.1 | 24.65 | 15.01 | 2/2/2/2 | 2553.9 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.63 wb 0.55 wc 0.51 wd 0.55 wp 0.85 | - | 76.8 / 148.6 | - | - | 107.7 / 244.8 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2590.028, rank 13 of 16 |
| - | wa 0.63 wb 0.55 wc 0.53 wd 0.55 wp 0.85 | - | 76.9 / 147.4 | - | - | 107.9 / 242.8 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2581.501, rank 10 of 16 |
| 15 | wa 0.63 wb 0.55 wc 0.57 wd 0.55 wp 0.85 | 133.3 / 129.6 | 77.4 / 145.3 | 29.38 | 206.8 / 236.4 | 108.5 / 239.4 | 24.56 | 15.01 | 2/2/2/2 | 2562.6 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 16 | wa 0.63 wb 0.55 wc 0.55 wd 0.55 wp 0.87 | 132.7 / 130.9 | 75.7 / 147.1 | 29.44 | 205.7 / 239.1 | 106.2 / 242.3 | 24.61 | 15.01 | 2/2/2/2 | 2570.5 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.63 wb 0.55 wc 0.55 wd 0.55 wp 0.83 | - | 78.5 / 145.4 | - | - | 110.2 / 239.5 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2589.513, rank 12 of 16 |
| 17 | wa 0.63 wb 0.65 wc 0.55 wd 0.55 wp 0.85 | 132.2 / 127.4 | 78.2 / 141.0 | 29.71 | 204.3 / 231.1 | 109.8 / 232.3 | 24.82 | 15.01 | 2/2/2/2 | 2523.7 | no: repeated move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.63 wb 0.63 wc 0.55 wd 0.51 wp 0.85 | - | 77.5 / 143.7 | - | - | 108.8 / 236.6 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2540.067, rank 13 of 16 |
| - | wa 0.63 wb 0.63 wc 0.51 wd 0.55 wp 0.85 | - | 77.6 / 144.3 | - | - | 108.9 / 237.7 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2547.500, rank 15 of 16 |
| 18 | wa 0.63 wb 0.63 wc 0.55 wd 0.55 wp 0.89 | 130.7 / 128.8 | 75.2 / 143.6 | 29.95 | 201.9 / 233.7 | 105.5 / 236.5 | 25.02 | 15.01 | 2/2/2/2 | 2524.3 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.63 wb 0.63 wc 0.55 wd 0.55 wp 0.81 | - | 81.0 / 140.2 | - | - | 113.6 / 231.1 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2563.379, rank 16 of 16 |
| 19 | wa 0.63 wb 0.63 wc 0.55 wd 0.59 wp 0.85 | 133.1 / 126.3 | 78.5 / 140.6 | 29.87 | 205.6 / 229.3 | 110.1 / 231.7 | 24.96 | 15.01 | 2/2/2/2 | 2521.7 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 20 | wa 0.65 wb 0.63 wc 0.55 wd 0.55 wp 0.85 | 132.3 / 126.9 | 78.3 / 141.2 | 29.74 | 204.5 / 230.3 | 109.8 / 232.6 | 24.84 | 15.01 | 2/2/2/2 | 2520.3 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.59 wb 0.63 wc 0.55 wd 0.55 wp 0.85 | - | 77.3 / 143.3 | - | - | 108.4 / 236.2 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2533.259, rank 9 of 16 |
| - | wa 0.63 wb 0.61 wc 0.55 wd 0.55 wp 0.85 | - | 77.7 / 142.9 | - | - | 109.1 / 235.4 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2536.177, rank 11 of 16 |
| 21 | wa 0.61 wb 0.63 wc 0.55 wd 0.55 wp 0.85 | 132.6 / 129.4 | 77.6 / 142.5 | 29.48 | 205.2 / 235.0 | 108.8 / 234.7 | 24.63 | 15.01 | 2/2/2/2 | 2549.6 | no: seeded move: score not lower than the best |
| - | wa 0.63 wb 0.63 wc 0.53 wd 0.55 wp 0.85 | - | 77.8 / 143.1 | - | - | 109.1 / 235.7 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2538.721, rank 12 of 16 |
| 22 | wa 0.63 wb 0.63 wc 0.55 wd 0.55 wp 0.87 | 131.5 / 128.3 | 76.6 / 142.8 | 29.78 | 203.2 / 232.9 | 107.4 / 235.1 | 24.88 | 15.01 | 2/2/2/2 | 2527.0 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 23 | wa 0.63 wb 0.63 wc 0.57 wd 0.55 wp 0.85 | 132.2 / 127.0 | 78.2 / 140.9 | 29.72 | 204.2 / 230.2 | 109.7 / 232.2 | 24.82 | 15.01 | 2/2/2/2 | 2518.9 | yes: seeded move: lower score than the best so far |
| 24 | wa 0.63 wb 0.63 wc 0.55 wd 0.57 wp 0.85 | 132.7 / 127.0 | 78.2 / 141.2 | 29.75 | 205.1 / 230.6 | 109.8 / 232.7 | 24.85 | 15.01 | 2/2/2/2 | 2525.3 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.63 wb 0.63 wc 0.55 wd 0.55 wp 0.83 | - | 79.4 / 141.0 | - | - | 111.5 / 232.4 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2546.529, rank 14 of 16 |
| - | wa 0.63 wb 0.63 wc 0.55 wd 0.53 wp 0.85 | - | 77.8 / 142.7 | - | - | 109.1 / 235.1 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2535.124, rank 10 of 16 |
| 25 | wa 0.63 wb 0.63 wc 0.59 wd 0.55 wp 0.85 | 132.0 / 126.3 | 78.4 / 140.0 | 29.81 | 203.9 / 228.6 | 110.0 / 230.7 | 24.90 | 15.01 | 2/2/2/2 | 2509.1 | no: repeated move: lower score than the best so far, but not the lowest of its batch |
| 26 | wa 0.63 wb 0.63 wc 0.57 wd 0.53 wp 0.85 | 131.8 / 127.4 | 78.0 / 141.8 | 29.61 | 203.5 / 231.5 | 109.4 / 233.5 | 24.72 | 15.01 | 2/2/2/2 | 2520.9 | no: seeded move: score not lower than the best |
| 27 | wa 0.65 wb 0.63 wc 0.57 wd 0.55 wp 0.85 | 132.1 / 126.0 | 78.5 / 140.2 | 29.84 | 204.0 / 228.5 | 110.1 / 231.0 | 24.92 | 15.01 | 2/2/2/2 | 2508.2 | yes: seeded move: lower score than the best so far |
| - | wa 0.63 wb 0.63 wc 0.57 wd 0.55 wp 0.83 | - | 79.7 / 140.1 | - | - | 111.8 / 230.8 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2534.643, rank 9 of 9 |
| 28 | wa 0.63 wb 0.63 wc 0.57 wd 0.57 wp 0.85 | 132.5 / 126.1 | 78.4 / 140.2 | 29.83 | 204.6 / 228.7 | 110.0 / 230.9 | 24.92 | 15.01 | 2/2/2/2 | 2513.0 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 29 | wa 0.61 wb 0.63 wc 0.57 wd 0.55 wp 0.85 | 132.4 / 128.6 | 77.8 / 141.5 | 29.58 | 204.7 / 233.2 | 109.1 / 233.1 | 24.70 | 15.01 | 2/2/2/2 | 2537.9 | no: seeded move: score not lower than the best |
| 30 | wa 0.63 wb 0.61 wc 0.57 wd 0.55 wp 0.85 | 132.4 / 127.5 | 78.0 / 141.9 | 29.63 | 204.7 / 231.4 | 109.4 / 233.8 | 24.76 | 15.01 | 2/2/2/2 | 2527.0 | no: seeded move: score not lower than the best |
| 31 | wa 0.63 wb 0.65 wc 0.57 wd 0.55 wp 0.85 | 132.0 / 126.5 | 78.4 / 140.0 | 29.81 | 203.8 / 229.2 | 110.1 / 230.7 | 24.90 | 15.01 | 2/2/2/2 | 2511.7 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 32 | wa 0.63 wb 0.63 wc 0.57 wd 0.55 wp 0.87 | 131.3 / 127.4 | 76.8 / 141.8 | 29.88 | 202.7 / 231.0 | 107.7 / 233.5 | 24.96 | 15.01 | 2/2/2/2 | 2515.0 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 33 | wa 0.65 wb 0.63 wc 0.57 wd 0.57 wp 0.85 | 132.4 / 125.2 | 78.7 / 139.5 | 29.95 | 204.4 / 226.9 | 110.4 / 229.7 | 25.02 | 15.01 | 2/2/2/2 | 2502.1 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.65 wb 0.63 wc 0.57 wd 0.55 wp 0.83 | - | 80.0 / 139.4 | - | - | 112.2 / 229.6 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2524.039, rank 7 of 7 |
| 34 | wa 0.65 wb 0.63 wc 0.59 wd 0.55 wp 0.85 | 132.0 / 125.3 | 78.7 / 139.3 | 29.94 | 203.6 / 226.8 | 110.4 / 229.5 | 24.99 | 15.01 | 2/2/2/2 | 2498.3 | yes: seeded move: lower score than the best so far |
| 35 | wa 0.65 wb 0.63 wc 0.57 wd 0.55 wp 0.87 | 131.3 / 126.5 | 77.1 / 141.1 | 30.00 | 202.5 / 229.2 | 108.1 / 232.3 | 25.05 | 15.01 | 2/2/2/2 | 2504.2 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wa 0.65 wb 0.63 wc 0.57 wd 0.53 wp 0.85 | - | 78.3 / 141.1 | - | - | 109.8 / 232.3 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2512.614, rank 5 of 7 |
| - | wa 0.65 wb 0.61 wc 0.57 wd 0.55 wp 0.85 | - | 78.3 / 141.2 | - | - | 109.8 / 232.6 | - | 15.01 | 2/2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 2513.646, rank 6 of 7 |
| 36 | wa 0.65 wb 0.65 wc 0.57 wd 0.55 wp 0.85 | 131.9 / 125.6 | 78.7 / 139.3 | 29.93 | 203.6 / 227.4 | 110.4 / 229.5 | 24.98 | 15.01 | 2/2/2/2 | 2501.1 | no: seeded move: lower score than the best so far, but not the lowest of its batch |

Chosen: wa 0.65 wb 0.63 wc 0.59 wd 0.55 wp 0.85 (score 2498.3).
Elmore over ngspice at the chosen widths: tt_025C_1v80 rise 0.60, fall 1.11; ss_100C_1v60 rise 0.54, fall 1.01.
