# fe_tdcbin_1: width tuning

Made by `make tune CELL=fe_tdcbin_1`: 24 iterations after the start point (24 candidates evaluated, 5 more ranked out by their Elmore estimates; fewer when every move from the best was tried), seed 20261216, in batches of 8 (the best of a batch kept if it lowers the score). Each candidate is painted, extracted with R and C in each corner's Magic extract style and simulated in one ngspice session per corner of its own (a batch's sessions at once): the line of TDC bins (tcl/tdc.tcl, tech/tdc.tcl): 4 bins, each Z into the next one's D (0.5 fF wire), START an ideal ramp into the first (rising into one line, falling into another), every CLK low after one initial pulse (the masters transparent); bin 3 of each measured on its own supply and CLK. tr/tf: its D->Z 50 % delay for a rising / falling Z; E tr: its supply energy per transition; E sample: a CLK pulse with D steady (its supply and its CLK pin's charge x VDD); offset: its flop's sampling point for a rising Z less that for a falling one (each bisected to 0.122 ps); LSB: the mean of the alternate bins' widths tr + offset and tf - offset; DNL: theirs, +-. Score (lower is better): 1.0 x mean over corners of ln(LSB / 1 ps) + 10.0 x worst-corner |DNL of alternate bins| + 1.0 x mean over corners of ln(E per conversion / 1 fJ), E per conversion = 2 x E tr + E sample, + 0.5 x ln(area / 1 um2) (tech/tdc.tcl). Moves, the first one not yet tried: the last kept one-key move once more (repeated); one width moved by a seeded choice, 0.08, 0.04, 0.02 um by iteration (a finger count by 1). A candidate whose control pin has fewer than 2 access points is rejected.

Elmore (tcl/elmore.tcl): each candidate's R+C netlist at each corner, before any simulation, switch-level stages timed by the Elmore delay of their conducting network (device resistance and gate, junction and overlap capacitance per um measured from the kit's models by ngspice, AD/PD and wiring capacitance from the extraction), the bench's loads (the next stage's input net); the bench arc's output edges. Each step proposes 2 x the batch, ranks them by the score their Elmore figures give (scaled by the gap ngspice / Elmore of the best candidate so far) and simulates the batch's worth of the best ranked; the rest are listed as ranked out.

| # | widths (um) | tt_025C_1v80 tr/tf (ps) | Elmore tr/tf (ps) | E tr (fJ) | E sample (fJ) | offset (ps) | LSB (ps) | DNL (LSB) | ss_100C_1v60 tr/tf (ps) | Elmore tr/tf (ps) | E tr (fJ) | E sample (fJ) | offset (ps) | LSB (ps) | DNL (LSB) | area (um2) | access D/CLK (worst) | score | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | wn 0.5 wp 0.75 | 99.6 / 70.5 | 49.9 / 27.3 | 20.66 | 30.16 | -31.86 | 85.09 | -0.203 | 150.1 / 125.7 | 70.5 / 45.3 | 18.10 | 23.26 | -53.83 | 137.90 | -0.302 | 27.53 | 2/2 | 13.536 | start |
| 1 | wn 0.5 wp 0.83 | 94.3 / 69.4 | 46.0 / 27.9 | 20.86 | 30.16 | -34.55 | 81.87 | -0.270 | 141.1 / 123.0 | 64.8 / 46.1 | 18.26 | 23.25 | -59.81 | 132.03 | -0.384 | 27.53 | 2/2 | 14.329 | no: seeded move: score not lower than the best |
| - | wn 0.42 wp 0.75 | - | 48.4 / 31.5 | - | - | - | - | - | - | 68.5 / 52.4 | - | - | - | - | - | 27.53 | 2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 6.392, rank 12 of 12 |
| 2 | wn 0.58 wp 0.75 | 97.9 / 65.7 | 51.4 / 24.2 | 20.97 | 30.16 | -27.83 | 81.82 | -0.143 | 146.8 / 113.3 | 72.4 / 40.1 | 18.35 | 23.26 | -46.14 | 130.06 | -0.226 | 27.53 | 2/2 | 12.739 | yes: seeded move: lower score than the best so far |
| - | wn 0.5 wp 0.67 | - | 54.7 / 26.7 | - | - | - | - | - | - | 77.5 / 44.5 | - | - | - | - | - | 27.53 | 2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 6.389, rank 11 of 12 |
| - | wn 0.5 wp 0.71 | - | 52.2 / 27.0 | - | - | - | - | - | - | 73.8 / 44.9 | - | - | - | - | - | 27.53 | 2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 6.364, rank 9 of 12 |
| 3 | wn 0.54 wp 0.75 | 99.0 / 68.4 | 50.7 / 25.7 | 20.82 | 30.16 | -29.91 | 83.72 | -0.175 | 148.1 / 119.0 | 71.5 / 42.6 | 18.23 | 23.26 | -49.44 | 133.54 | -0.261 | 27.53 | 2/2 | 13.114 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| - | wn 0.46 wp 0.75 | - | 49.1 / 29.2 | - | - | - | - | - | - | 69.5 / 48.6 | - | - | - | - | - | 27.53 | 2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 6.365, rank 10 of 12 |
| 4 | wn 0.5 wp 0.79 | 96.8 / 69.9 | 47.9 / 27.6 | 20.76 | 30.16 | -33.33 | 83.37 | -0.239 | 145.3 / 124.2 | 67.5 / 45.7 | 18.18 | 23.25 | -57.01 | 134.77 | -0.345 | 27.53 | 2/2 | 13.947 | no: seeded move: score not lower than the best |
| 5 | wn 0.5 wp 0.77 | 98.2 / 70.2 | 48.9 / 27.4 | 20.71 | 30.16 | -32.59 | 84.20 | -0.221 | 147.7 / 124.9 | 68.9 / 45.5 | 18.14 | 23.26 | -55.42 | 136.28 | -0.323 | 27.53 | 2/2 | 13.742 | no: seeded move: score not lower than the best |
| 6 | wn 0.5 wp 0.73 | 101.6 / 71.0 | 51.0 / 27.1 | 20.61 | 30.16 | -31.01 | 86.29 | -0.182 | 153.3 / 126.7 | 72.1 / 45.1 | 18.06 | 23.26 | -51.76 | 139.98 | -0.275 | 27.53 | 2/2 | 13.281 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 7 | wn 0.52 wp 0.75 | 99.3 / 69.4 | 50.3 / 26.4 | 20.74 | 30.16 | -30.88 | 84.36 | -0.189 | 149.0 / 122.2 | 71.0 / 43.9 | 18.17 | 23.26 | -51.63 | 135.61 | -0.282 | 27.53 | 2/2 | 13.327 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 8 | wn 0.48 wp 0.75 | 100.1 / 71.8 | 49.5 / 28.2 | 20.58 | 30.16 | -32.84 | 85.93 | -0.218 | 151.4 / 129.5 | 70.0 / 46.9 | 18.04 | 23.26 | -56.40 | 140.47 | -0.323 | 27.53 | 2/2 | 13.767 | no: seeded move: score not lower than the best |
| 9 | wn 0.65 wp 0.75 | 96.9 / 62.1 | 52.8 / 22.2 | 21.24 | 30.16 | -24.66 | 79.50 | -0.092 | 144.2 / 106.6 | 74.1 / 36.6 | 18.56 | 23.26 | -39.80 | 125.36 | -0.167 | 27.53 | 2/2 | 12.129 | yes: repeated move: lower score than the best so far |
| 10 | wn 0.58 wp 0.71 | 101.6 / 66.5 | 53.8 / 24.0 | 20.87 | 30.16 | -25.88 | 84.05 | -0.099 | 152.8 / 115.1 | 75.8 / 39.8 | 18.27 | 23.26 | -42.11 | 133.94 | -0.174 | 27.53 | 2/2 | 12.243 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 11 | wn 0.62 wp 0.75 | 97.3 / 63.7 | 52.2 / 23.0 | 21.12 | 30.16 | -26.00 | 80.49 | -0.114 | 145.3 / 109.3 | 73.4 / 38.0 | 18.47 | 23.26 | -42.36 | 127.29 | -0.192 | 27.53 | 2/2 | 12.381 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 12 | wn 0.58 wp 0.79 | 95.1 / 65.1 | 49.3 / 24.5 | 21.07 | 30.16 | -29.17 | 80.09 | -0.177 | 142.0 / 111.9 | 69.3 / 40.5 | 18.43 | 23.25 | -49.32 | 126.98 | -0.270 | 27.53 | 2/2 | 13.158 | no: seeded move: score not lower than the best |
| 13 | wn 0.56 wp 0.75 | 98.5 / 67.2 | 51.1 / 24.9 | 20.90 | 30.16 | -28.93 | 82.85 | -0.160 | 148.0 / 116.0 | 71.9 / 41.3 | 18.29 | 23.26 | -48.34 | 132.03 | -0.245 | 27.53 | 2/2 | 12.941 | no: seeded move: score not lower than the best |
| 14 | wn 0.6 wp 0.75 | 97.4 / 64.4 | 51.8 / 23.6 | 21.05 | 30.16 | -26.61 | 80.88 | -0.125 | 145.7 / 110.8 | 72.9 / 39.1 | 18.41 | 23.26 | -43.95 | 128.30 | -0.207 | 27.53 | 2/2 | 12.534 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 15 | wn 0.58 wp 0.77 | 96.5 / 65.4 | 50.4 / 24.4 | 21.02 | 30.16 | -28.44 | 80.92 | -0.160 | 144.3 / 112.6 | 70.8 / 40.3 | 18.39 | 23.26 | -47.73 | 128.47 | -0.248 | 27.53 | 2/2 | 12.948 | no: seeded move: score not lower than the best |
| 16 | wn 0.58 wp 0.73 | 99.9 / 66.2 | 52.6 / 24.1 | 20.92 | 30.16 | -26.86 | 83.03 | -0.120 | 150.0 / 114.3 | 74.1 / 40.0 | 18.31 | 23.26 | -43.95 | 132.12 | -0.198 | 27.53 | 2/2 | 12.469 | no: seeded move: lower score than the best so far, but not the lowest of its batch |
| 17 | wn 0.65 wp 0.77 | 95.4 / 61.8 | 51.7 / 22.3 | 21.29 | 30.16 | -25.39 | 78.60 | -0.110 | 141.7 / 105.9 | 72.4 / 36.8 | 18.60 | 23.26 | -41.50 | 123.77 | -0.191 | 27.53 | 2/2 | 12.349 | no: seeded move: score not lower than the best |
| 18 | wn 0.65 wp 0.73 | 98.8 / 62.6 | 54.0 / 22.1 | 21.19 | 30.16 | -23.68 | 80.72 | -0.069 | 147.3 / 107.5 | 75.8 / 36.5 | 18.52 | 23.26 | -37.60 | 127.40 | -0.139 | 27.53 | 2/2 | 11.858 | yes: seeded move: lower score than the best so far |
| 19 | wn 0.63 wp 0.75 | 97.2 / 63.1 | 52.4 / 22.7 | 21.16 | 30.16 | -25.51 | 80.14 | -0.106 | 144.9 / 108.4 | 73.6 / 37.6 | 18.50 | 23.26 | -41.50 | 126.61 | -0.184 | 27.53 | 2/2 | 12.297 | no: seeded move: score not lower than the best |
| 20 | wn 0.65 wp 0.71 | 100.5 / 62.9 | 55.2 / 22.0 | 21.14 | 30.16 | -22.70 | 81.74 | -0.048 | 150.1 / 108.3 | 77.6 / 36.3 | 18.48 | 23.26 | -35.77 | 129.21 | -0.115 | 27.53 | 2/2 | 11.631 | yes: repeated move: lower score than the best so far |
| 21 | wn 0.63 wp 0.73 | 99.1 / 63.6 | 53.6 / 22.6 | 21.11 | 30.16 | -24.54 | 81.36 | -0.083 | 148.0 / 109.3 | 75.3 / 37.4 | 18.46 | 23.26 | -39.43 | 128.66 | -0.156 | 27.53 | 2/2 | 12.036 | no: seeded move: score not lower than the best |
| 22 | wn 0.65 wp 0.69 | 102.4 / 63.3 | 56.5 / 21.9 | 21.09 | 30.17 | -21.85 | 82.85 | -0.028 | 153.1 / 109.2 | 79.5 / 36.2 | 18.43 | 23.26 | -33.57 | 131.16 | -0.088 | 27.53 | 2/2 | 11.377 | yes: repeated move: lower score than the best so far |
| 23 | wn 0.63 wp 0.71 | 100.8 / 63.9 | 54.8 / 22.5 | 21.06 | 30.16 | -23.68 | 82.38 | -0.063 | 150.8 / 110.1 | 77.1 / 37.2 | 18.42 | 23.26 | -37.48 | 130.47 | -0.131 | 27.53 | 2/2 | 11.800 | no: seeded move: score not lower than the best |
| - | wn 0.65 wp 0.67 | - | 57.9 / 21.8 | - | - | - | - | - | - | 81.5 / 36.0 | - | - | - | - | - | 27.53 | 2/2 | - | ranked out: repeated move: not simulated, Elmore estimate 6.317, rank 2 of 2 |
| 24 | wn 0.63 wp 0.69 | 102.7 / 64.3 | 56.1 / 22.4 | 21.01 | 30.17 | -22.83 | 83.49 | -0.044 | 153.9 / 111.0 | 79.0 / 37.1 | 18.38 | 23.26 | -35.52 | 132.42 | -0.106 | 27.53 | 2/2 | 11.564 | no: seeded move: score not lower than the best |

Chosen: wn 0.65 wp 0.69 (score 11.377).
Elmore over ngspice at the chosen widths: tt_025C_1v80 rise 0.55, fall 0.35; ss_100C_1v60 rise 0.52, fall 0.33.
