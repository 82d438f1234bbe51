# fe_dcoen_1: width tuning

Made by `make tune CELL=fe_dcoen_1`: 8 candidates after the start point, seed 20261216. Each candidate is painted, extracted with R and C in each corner's Magic extract style and simulated in one ngspice session per corner: the cell between two copies of itself (FO1, 2.0 fF wire on each output). Delay: mean of the middle stage's rise and fall (50 %); energy: its supply energy per transition. Score (lower is better): geometric mean over corners of delay x energy, times area. A candidate whose control pin has fewer than 2 access points is rejected.

| # | widths (um) | tt_025C_1v80 tr/tf (ps) | E (fJ) | ss_100C_1v60 tr/tf (ps) | E (fJ) | area (um2) | access A/EN (worst) | score | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | wn 0.55 wp 0.55 | 87.2 / 72.6 | 17.29 | 140.7 / 129.7 | 14.98 | 10.01 | 2/2 | 16739.5 | start |
| 1 | wn 0.55 wp 0.63 | 79.1 / 70.6 | 17.89 | 126.6 / 124.7 | 15.47 | 10.01 | 2/2 | 16146.4 | yes |
| 2 | wn 0.47 wp 0.63 | 79.8 / 75.0 | 17.29 | 129.1 / 137.4 | 15.00 | 10.01 | 2/2 | 16372.5 | no |
| 3 | wn 0.63 wp 0.63 | 77.6 / 65.0 | 18.47 | 122.8 / 114.1 | 15.93 | 10.01 | 2/2 | 15787.2 | yes |
| 4 | wn 0.63 wp 0.59 | 82.6 / 66.5 | 18.14 | 131.3 / 117.6 | 15.65 | 10.01 | 2/2 | 16245.4 | no |
| 5 | wn 0.63 wp 0.67 | 75.3 / 64.7 | 18.72 | 118.8 / 113.1 | 16.13 | 10.01 | 2/2 | 15670.4 | yes |
| 6 | wn 0.59 wp 0.67 | 75.9 / 67.2 | 18.43 | 120.4 / 117.8 | 15.90 | 10.01 | 2/2 | 15820.8 | no |
| 7 | wn 0.63 wp 0.68 | 74.8 / 64.6 | 18.78 | 117.9 / 112.9 | 16.18 | 10.01 | 2/2 | 15650.3 | yes |
| 8 | wn 0.65 wp 0.68 | 74.6 / 63.5 | 18.93 | 117.3 / 110.8 | 16.29 | 10.01 | 2/2 | 15600.3 | yes |

Chosen: wn 0.65 wp 0.68 (score 15600.3).
