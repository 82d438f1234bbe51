# fe_dcdlnand_1: width tuning

Made by `make tune CELL=fe_dcdlnand_1`: 24 iterations after the start point (21 candidates evaluated, 8 more ranked out by their Elmore estimates; fewer when every move from the best was tried), seed 20261216, in batches of 8 (the best of a batch kept if it lowers the score). Each candidate is painted, extracted with R and C in each corner's Magic extract style and simulated with at most 3 others of its batch in one ngspice session per corner: the delay-line bench (tcl/line.tcl, tech/line.tcl): 4 units in a line, the first two passing the edge on (S = 1), the third turning it back, the fourth its load; the second measured on its own supply. tr/tf: its unit delay for a rising / falling edge, forward (IN -> FO) plus return (RI -> RO), 50 %; E: its supply energy per output transition. Score (lower is better): 10.0 x |ln(unit delay at tt_025C_1v80 / 287 ps)| + 10.0 x worst-corner |rise - fall| / unit delay + 1.0 x mean over corners of ln(E / 1 fJ) + 1.0 x ln(area / 1 um2) (tech/line.tcl). Moves, the first one not yet tried: the last kept one-key move once more (repeated); one width moved by a seeded choice, 0.08, 0.04, 0.02 um by iteration (a finger count by 1). A candidate whose control pin has fewer than 2 access points is rejected.

Elmore (tcl/elmore.tcl): each candidate's R+C netlist at each corner, before any simulation, switch-level stages timed by the Elmore delay of their conducting network (device resistance and gate, junction and overlap capacitance per um measured from the kit's models by ngspice, AD/PD and wiring capacitance from the extraction), the bench's loads (the next stage's input net); the bench arc's output edges. Each step proposes 2 x the batch, ranks them by the score their Elmore figures give (scaled by the gap ngspice / Elmore of the best candidate so far) and simulates the batch's worth of the best ranked; the rest are listed as ranked out.

| # | widths (um) | tt_025C_1v80 tr/tf (ps) | Elmore tr/tf (ps) | E (fJ) | ss_100C_1v60 tr/tf (ps) | Elmore tr/tf (ps) | E (fJ) | area (um2) | access IN/S/RI (worst) | score | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | wn1 0.47 wp1 0.84 wn2 0.65 wp2 0.84 | 286.4 / 291.1 | 208.6 / 212.3 | 20.75 | 474.0 / 471.0 | 313.5 / 319.7 | 17.30 | 22.52 | 2/2/2 | 6.287 | start |
| 1 | wn1 0.47 wp1 0.92 wn2 0.65 wp2 0.84 | 290.1 / 285.5 | 210.9 / 207.2 | 21.03 | 479.9 / 461.0 | 316.7 / 312.8 | 17.52 | 22.52 | 2/2/2 | 6.506 | no: seeded move: score not lower than the best |
| - | wn1 0.47 wp1 0.84 wn2 0.57 wp2 0.84 | - | 204.0 / 225.8 | - | - | 306.9 / 342.1 | - | 22.52 | 2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 4.393, rank 16 of 16 |
| - | wn1 0.47 wp1 0.76 wn2 0.65 wp2 0.84 | - | 206.3 / 218.9 | - | - | 310.4 / 328.6 | - | 22.52 | 2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 3.861, rank 12 of 16 |
| 2 | wn1 0.47 wp1 0.84 wn2 0.65 wp2 0.92 | 281.3 / 296.2 | 203.8 / 215.3 | 21.07 | 464.7 / 478.5 | 307.4 / 323.6 | 17.55 | 22.52 | 2/2/2 | 6.659 | no: seeded move: score not lower than the best |
| - | wn1 0.55 wp1 0.84 wn2 0.65 wp2 0.84 | - | 194.8 / 215.6 | - | - | 290.7 / 324.6 | - | 22.52 | 2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 4.295, rank 15 of 16 |
| - | wn1 0.42 wp1 0.84 wn2 0.65 wp2 0.84 | - | 220.1 / 210.2 | - | - | 332.6 / 316.6 | - | 22.52 | 2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 4.155, rank 14 of 16 |
| - | wn1 0.47 wp1 0.84 wn2 0.65 wp2 0.76 | - | 215.0 / 209.4 | - | - | 322.0 / 315.9 | - | 22.52 | 2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 3.715, rank 9 of 16 |
| 3 | wn1 0.47 wp1 0.8 wn2 0.65 wp2 0.84 | 284.5 / 294.5 | 207.4 / 215.4 | 20.61 | 471.0 / 477.1 | 311.9 / 323.8 | 17.19 | 22.52 | 2/2/2 | 6.493 | no: seeded move: score not lower than the best |
| - | wn1 0.47 wp1 0.84 wn2 0.61 wp2 0.84 | - | 206.3 / 218.5 | - | - | 310.2 / 330.0 | - | 22.52 | 2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 3.837, rank 11 of 16 |
| - | wn1 0.51 wp1 0.84 wn2 0.65 wp2 0.84 | - | 201.1 / 214.0 | - | - | 301.2 / 322.1 | - | 22.52 | 2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 3.790, rank 10 of 16 |
| 4 | wn1 0.47 wp1 0.84 wn2 0.65 wp2 0.8 | 289.6 / 288.5 | 211.5 / 210.8 | 20.59 | 479.8 / 467.3 | 317.4 / 317.8 | 17.18 | 22.52 | 2/2/2 | 6.394 | no: seeded move: score not lower than the best |
| 5 | wn1 0.47 wp1 0.84 wn2 0.65 wp2 0.88 | 283.6 / 293.7 | 206.0 / 213.8 | 20.91 | 469.0 / 474.7 | 310.2 / 321.6 | 17.43 | 22.52 | 2/2/2 | 6.477 | no: seeded move: score not lower than the best |
| - | wn1 0.43 wp1 0.84 wn2 0.65 wp2 0.84 | - | 217.6 / 210.6 | - | - | 328.4 / 317.2 | - | 22.52 | 2/2/2 | - | ranked out: seeded move: not simulated, Elmore estimate 3.960, rank 13 of 16 |
| 6 | wn1 0.47 wp1 0.88 wn2 0.65 wp2 0.84 | 288.2 / 288.1 | 209.7 / 209.6 | 20.89 | 476.9 / 465.7 | 315.1 / 316.0 | 17.41 | 22.52 | 2/2/2 | 6.351 | no: seeded move: score not lower than the best |
| 7 | wn1 0.47 wp1 0.84 wn2 0.65 wp2 0.86 | 284.9 / 292.4 | 207.2 / 213.0 | 20.83 | 471.4 / 472.8 | 311.8 / 320.6 | 17.36 | 22.52 | 2/2/2 | 6.383 | no: seeded move: score not lower than the best |
| 8 | wn1 0.47 wp1 0.84 wn2 0.63 wp2 0.84 | 284.8 / 295.2 | 207.4 / 215.3 | 20.65 | 471.5 / 478.7 | 311.9 / 324.6 | 17.22 | 22.52 | 2/2/2 | 6.524 | no: seeded move: score not lower than the best |
| 9 | wn1 0.47 wp1 0.82 wn2 0.65 wp2 0.84 | 285.4 / 292.7 | 208.0 / 213.8 | 20.68 | 472.5 / 473.9 | 312.7 / 321.7 | 17.25 | 22.52 | 2/2/2 | 6.387 | no: seeded move: score not lower than the best |
| 10 | wn1 0.49 wp1 0.84 wn2 0.65 wp2 0.84 | 282.3 / 292.2 | 204.7 / 213.1 | 20.84 | 463.0 / 472.8 | 307.1 / 320.9 | 17.37 | 22.52 | 2/2/2 | 6.424 | no: seeded move: score not lower than the best |
| 11 | wn1 0.47 wp1 0.86 wn2 0.65 wp2 0.84 | 287.3 / 289.5 | 209.1 / 210.9 | 20.82 | 475.5 / 468.2 | 314.3 / 317.8 | 17.36 | 22.52 | 2/2/2 | 6.270 | yes: seeded move: lower score than the best so far |
| 12 | wn1 0.45 wp1 0.84 wn2 0.65 wp2 0.84 | 291.0 / 289.9 | 212.8 / 211.5 | 20.67 | 486.5 / 469.1 | 320.6 / 318.4 | 17.23 | 22.52 | 2/2/2 | 6.545 | no: seeded move: score not lower than the best |
| 13 | wn1 0.47 wp1 0.84 wn2 0.65 wp2 0.82 | 287.9 / 289.8 | 210.0 / 211.6 | 20.67 | 476.8 / 469.1 | 315.4 / 318.7 | 17.24 | 22.52 | 2/2/2 | 6.288 | no: seeded move: score not lower than the best |
| 14 | wn1 0.47 wp1 0.9 wn2 0.65 wp2 0.84 | 289.2 / 286.7 | 210.3 / 208.4 | 20.96 | 478.4 / 463.3 | 315.9 / 314.3 | 17.46 | 22.52 | 2/2/2 | 6.429 | no: seeded move: score not lower than the best |
| 15 | wn1 0.43 wp1 0.86 wn2 0.65 wp2 0.84 | 297.3 / 287.2 | 218.2 / 209.2 | 20.65 | 502.5 / 464.6 | 329.2 / 315.3 | 17.21 | 22.52 | 2/2/2 | 7.025 | no: seeded move: score not lower than the best |
| 16 | wn1 0.47 wp1 0.86 wn2 0.61 wp2 0.84 | 284.2 / 298.3 | 206.9 / 217.2 | 20.61 | 470.4 / 484.5 | 311.0 / 328.2 | 17.19 | 22.52 | 2/2/2 | 6.690 | no: seeded move: score not lower than the best |
| 17 | wn1 0.47 wp1 0.86 wn2 0.65 wp2 0.82 | 288.9 / 288.2 | 210.6 / 210.2 | 20.74 | 478.3 / 466.4 | 316.2 / 316.8 | 17.30 | 22.52 | 2/2/2 | 6.370 | no: seeded move: score not lower than the best |
| 18 | wn1 0.47 wp1 0.86 wn2 0.63 wp2 0.84 | 285.7 / 293.7 | 208.0 / 213.9 | 20.72 | 472.9 / 475.9 | 312.7 / 322.8 | 17.27 | 22.52 | 2/2/2 | 6.432 | no: seeded move: score not lower than the best |
| 19 | wn1 0.47 wp1 0.86 wn2 0.65 wp2 0.86 | 285.9 / 290.8 | 207.8 / 211.6 | 20.90 | 472.9 / 470.1 | 312.6 / 318.7 | 17.42 | 22.52 | 2/2/2 | 6.289 | no: seeded move: score not lower than the best |
| 20 | wn1 0.49 wp1 0.86 wn2 0.65 wp2 0.84 | 283.2 / 290.7 | 205.2 / 211.7 | 20.91 | 464.4 / 470.0 | 307.8 / 319.0 | 17.43 | 22.52 | 2/2/2 | 6.330 | no: seeded move: score not lower than the best |
| 21 | wn1 0.45 wp1 0.86 wn2 0.65 wp2 0.84 | 292.0 / 288.4 | 213.4 / 210.1 | 20.73 | 488.0 / 466.4 | 321.4 / 316.5 | 17.29 | 22.52 | 2/2/2 | 6.627 | no: seeded move: score not lower than the best |

Chosen: wn1 0.47 wp1 0.86 wn2 0.65 wp2 0.84 (score 6.270).
Elmore over ngspice at the chosen widths: tt_025C_1v80 rise 0.73, fall 0.73; ss_100C_1v60 rise 0.66, fall 0.68.
