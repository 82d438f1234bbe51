# fe_dcoen_1: width tuning

Made by `make tune CELL=fe_dcoen_1`: 24 iterations after the start point (7 candidates evaluated, 0 more ranked out by their Elmore estimates; fewer when every move from the best was tried), seed 20261216, in batches of 8 (the best of a batch kept if it lowers the score). Each candidate is painted, extracted with R and C in each corner's Magic extract style and simulated with at most 3 others of its batch in one ngspice session per corner: the cell between two copies of itself (FO1, 2.0 fF wire on each output). Delay: mean of the middle stage's rise and fall (50 %); energy: its supply energy per transition. Score (lower is better): geometric mean over corners of delay, times area (tech/tune.tcl). Moves, the first one not yet tried: the last kept one-key move once more (repeated); one width moved by a seeded choice, 0.08, 0.04, 0.02 um by iteration (a finger count by 1). A candidate whose control pin has fewer than 2 access points is rejected.

Elmore (tcl/elmore.tcl): each candidate's R+C netlist at each corner, before any simulation, switch-level stages timed by the Elmore delay of their conducting network (device resistance and gate, junction and overlap capacitance per um measured from the kit's models by ngspice, AD/PD and wiring capacitance from the extraction), the bench's loads (the next stage's input net); the bench arc's output edges. Each step proposes 2 x the batch, ranks them by the score their Elmore figures give (scaled by the gap ngspice / Elmore of the best candidate so far) and simulates the batch's worth of the best ranked; the rest are listed as ranked out.

| # | widths (um) | tt_025C_1v80 tr/tf (ps) | Elmore tr/tf (ps) | E (fJ) | ss_100C_1v60 tr/tf (ps) | Elmore tr/tf (ps) | E (fJ) | area (um2) | access A/EN (worst) | score | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | nf 1 wn 0.65 wp 0.975 | 68.7 / 64.2 | 44.4 / 48.6 | 20.38 | 104.9 / 109.5 | 61.2 / 78.7 | 17.28 | 7.51 | 2/2 | 633.7 | start |
| 1 | nf 1 wn 0.57 wp 0.975 | 70.0 / 69.5 | 43.3 / 54.0 | 19.80 | 108.0 / 119.3 | 59.8 / 87.7 | 16.82 | 7.51 | 2/2 | 668.4 | no: seeded move: score not lower than the best |
| 2 | nf 2 wn 0.65 wp 0.975 | 64.2 / 60.9 | 38.2 / 41.8 | 35.76 | 99.6 / 105.3 | 53.8 / 69.2 | 30.96 | 12.51 | 2/2 | 1001.6 | no: seeded move: score not lower than the best |
| 3 | nf 1 wn 0.65 wp 0.895 | 69.9 / 63.9 | 47.4 / 47.5 | 19.91 | 107.4 / 109.2 | 65.4 / 77.2 | 16.91 | 7.51 | 2/2 | 639.0 | no: seeded move: score not lower than the best |
| 4 | nf 1 wn 0.61 wp 0.975 | 69.2 / 66.5 | 43.9 / 51.1 | 20.09 | 106.2 / 113.7 | 60.5 / 82.9 | 17.05 | 7.51 | 2/2 | 648.4 | no: seeded move: score not lower than the best |
| 5 | nf 1 wn 0.65 wp 0.935 | 69.3 / 64.0 | 45.8 / 48.1 | 20.15 | 106.1 / 109.3 | 63.2 / 77.9 | 17.09 | 7.51 | 2/2 | 636.0 | no: seeded move: score not lower than the best |
| 6 | nf 1 wn 0.63 wp 0.975 | 69.0 / 65.4 | 44.1 / 49.8 | 20.24 | 105.6 / 111.6 | 60.9 / 80.8 | 17.17 | 7.51 | 2/2 | 641.2 | no: seeded move: score not lower than the best |
| 7 | nf 1 wn 0.65 wp 0.955 | 69.0 / 64.1 | 45.1 / 48.3 | 20.27 | 105.5 / 109.4 | 62.2 / 78.3 | 17.19 | 7.51 | 2/2 | 634.7 | no: seeded move: score not lower than the best |

Chosen: nf 1 wn 0.65 wp 0.975 (score 633.7).
Elmore over ngspice at the chosen widths: tt_025C_1v80 rise 0.65, fall 0.76; ss_100C_1v60 rise 0.58, fall 0.72.
