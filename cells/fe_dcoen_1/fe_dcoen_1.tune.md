# fe_dcoen_1: width tuning

Made by `make tune CELL=fe_dcoen_1`: 8 iterations after the start point (6 candidates evaluated; an iteration whose every move was already tried evaluates none), seed 20261216. Each candidate is painted, extracted with R and C in each corner's Magic extract style and simulated in one ngspice session per corner: the cell between two copies of itself (FO1, 2.0 fF wire on each output). Delay: mean of the middle stage's rise and fall (50 %); energy: its supply energy per transition. Score (lower is better): geometric mean over corners of delay x energy, times area. A candidate whose control pin has fewer than 2 access points is rejected.

| # | widths (um) | tt_025C_1v80 tr/tf (ps) | E (fJ) | ss_100C_1v60 tr/tf (ps) | E (fJ) | area (um2) | access A/EN (worst) | score | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | wn 0.65 wp 0.68 | 74.6 / 63.5 | 18.93 | 117.3 / 110.8 | 16.29 | 10.01 | 2/2 | 15600.3 | start |
| 1 | wn 0.65 wp 0.6 | 81.7 / 65.3 | 18.35 | 129.5 / 115.2 | 15.82 | 10.01 | 2/2 | 16173.0 | no: score not lower than the best |
| 2 | wn 0.57 wp 0.68 | 75.8 / 68.6 | 18.34 | 120.6 / 120.4 | 15.83 | 10.01 | 2/2 | 15912.5 | no: score not lower than the best |
| 4 | wn 0.65 wp 0.64 | 76.8 / 63.8 | 18.68 | 121.1 / 111.8 | 16.10 | 10.01 | 2/2 | 15709.4 | no: score not lower than the best |
| 5 | wn 0.61 wp 0.68 | 75.1 / 65.8 | 18.64 | 118.7 / 115.1 | 16.06 | 10.01 | 2/2 | 15717.6 | no: score not lower than the best |
| 7 | wn 0.65 wp 0.66 | 75.6 / 63.7 | 18.81 | 119.1 / 111.3 | 16.20 | 10.01 | 2/2 | 15648.1 | no: score not lower than the best |
| 8 | wn 0.63 wp 0.68 | 74.8 / 64.6 | 18.78 | 117.9 / 112.9 | 16.18 | 10.01 | 2/2 | 15650.3 | no: score not lower than the best |

Chosen: wn 0.65 wp 0.68 (score 15600.3).
