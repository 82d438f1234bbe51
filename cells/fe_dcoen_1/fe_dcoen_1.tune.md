# fe_dcoen_1: width tuning

Made by `make tune CELL=fe_dcoen_1`: 8 candidates after the start point, seed 20261216. Each candidate is painted, extracted with R and C in each corner's Magic extract style and simulated in one ngspice session per corner: the cell between two copies of itself (FO1, 2.0 fF wire on each output). Delay: mean of the middle stage's rise and fall (50 %); energy: its supply energy per transition. Score (lower is better): geometric mean over corners of delay x energy, times area. A candidate whose control pin has fewer than 2 access points is rejected.

| # | widths (um) | tt_025C_1v80 tr/tf (ps) | E (fJ) | ss_100C_1v60 tr/tf (ps) | E (fJ) | area (um2) | access A/EN (worst) | score | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | wn 0.55 wp 0.55 | 86.4 / 71.9 | 17.12 | 139.1 / 128.3 | 14.81 | 10.01 | 2/2 | 16392.9 | start |
| 1 | wn 0.55 wp 0.63 | 78.3 / 70.0 | 17.72 | 125.2 / 123.4 | 15.30 | 10.01 | 2/2 | 15823.5 | yes |
| 2 | wn 0.47 wp 0.63 | 78.9 / 74.3 | 17.12 | 127.6 / 135.9 | 14.83 | 10.01 | 2/2 | 16021.1 | no |
| 3 | wn 0.63 wp 0.63 | 76.9 / 64.5 | 18.31 | 121.6 / 113.0 | 15.77 | 10.01 | 2/2 | 15490.8 | yes |
| 4 | wn 0.63 wp 0.59 | 81.9 / 65.9 | 17.98 | 130.0 / 116.4 | 15.49 | 10.01 | 2/2 | 15934.5 | no |
| 5 | wn 0.63 wp 0.67 | 74.7 / 64.1 | 18.56 | 117.7 / 112.0 | 15.97 | 10.01 | 2/2 | 15380.2 | yes |
| 6 | wn 0.59 wp 0.67 | 75.3 / 66.6 | 18.26 | 119.2 / 116.6 | 15.73 | 10.01 | 2/2 | 15517.9 | no |
| 7 | wn 0.63 wp 0.68 | 74.2 / 64.1 | 18.62 | 116.8 / 111.8 | 16.02 | 10.01 | 2/2 | 15361.0 | yes |
| 8 | wn 0.65 wp 0.68 | 73.9 / 63.0 | 18.77 | 116.2 / 109.8 | 16.13 | 10.01 | 2/2 | 15316.0 | yes |

Chosen: wn 0.65 wp 0.68 (score 15316.0).
