# fe_tdcbin_1: code density

Made by `make views CELL=fe_tdcbin_1` (tcl/density.tcl, tech/tdc.tcl) from the cell's R+C extraction at each phase-1 corner, one ngspice session per corner for both START edges. A line of 8 bins read, one more before them as START's driver and one after as the last one's load, 0.5 fF on each Z; START an ideal ramp (rising, then falling) into bin 0's D (START's edge is named as driven there: bin 0 inverts it, so a rising START reaches the first bin read falling), STOP an ideal ramp on every CLK (50.0 ps 20-80 %). The START-STOP interval (50 % to 50 %) is swept in steps of 0.1 of the expected bin (the line's crossings, first to last, over 7) from code 0 until code 8; every Q is read 0.6 ns after STOP, alternate bins' Q inverted (the element inverts). Each code edge (the interval where the code reaches k) is then halved 4 times between the sweep's two runs around it (to 1/160 of the expected bin) and taken as the middle of what is left. A code's width is the interval between its two refined edges; LSB = the mean width of codes 1..7 (0 and 8 are open); DNL = width / LSB - 1; INL = the running sum of the DNL (end points fitted).

| corner | START | LSB (ps) | widths 1..7 (ps) | DNL (LSB) | INL (LSB) | worst \|DNL\| | worst \|INL\| | step (ps) | runs | monotonic, no bubble |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | rising | 83.82 | 86.90 79.37 87.40 78.87 87.41 78.87 87.91 | +0.037 -0.053 +0.043 -0.059 +0.043 -0.059 +0.049 | +0.037 -0.016 +0.027 -0.033 +0.010 -0.049 +0.000 | 0.059 | 0.049 | 8.04 | 75 | yes |
| tt_025C_1v80 | falling | 82.77 | 78.86 87.45 79.40 86.91 79.40 86.91 80.47 | -0.047 +0.056 -0.041 +0.050 -0.041 +0.050 -0.028 | -0.047 +0.009 -0.031 +0.019 -0.022 +0.028 -0.000 | 0.056 | 0.047 | 8.58 | 72 | yes |
| ss_100C_1v60 | rising | 133.01 | 141.95 118.69 143.55 120.30 142.75 120.30 143.55 | +0.067 -0.108 +0.079 -0.096 +0.073 -0.096 +0.079 | +0.067 -0.040 +0.039 -0.057 +0.016 -0.079 -0.000 | 0.108 | 0.079 | 12.83 | 76 | yes |
| ss_100C_1v60 | falling | 130.06 | 118.75 144.02 119.60 143.18 119.60 144.02 121.28 | -0.087 +0.107 -0.080 +0.101 -0.080 +0.107 -0.068 | -0.087 +0.020 -0.060 +0.041 -0.040 +0.068 +0.000 | 0.107 | 0.087 | 13.48 | 74 | yes |

Goals (spec.yaml codes): a bin of at most 30 ps at tt_025C_1v80, judged on the START edge with the larger LSB, and |DNL| at most 0.5 LSB on both edges. Not met: the LSB at tt_025C_1v80 is 83.8 ps (rising START, the larger) (UNMET).
