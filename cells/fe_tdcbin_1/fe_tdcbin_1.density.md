# fe_tdcbin_1: code density

Made by `make views CELL=fe_tdcbin_1` (tcl/density.tcl, tech/tdc.tcl) from the cell's R+C extraction at each phase-1 corner, one ngspice session per corner. A line of 8 bins read, one more before them as START's driver and one after as the last one's load, 0.5 fF on each Z; START an ideal ramp into the first D, STOP an ideal ramp on every CLK (50.0 ps 20-80 %). The START-STOP interval (50 % to 50 %) is swept in steps of 0.1 of the expected bin (the line's crossings, first to last, over 7) from code 0 until code 8; every Q is read 0.6 ns after STOP, alternate bins' Q inverted (the element inverts). A code's width is its count of intervals times the step (so within one step); LSB = the mean width of codes 1..7 (0 and 8 are open); DNL = width / LSB - 1; INL = the running sum of the DNL (end points fitted).

| corner | LSB (ps) | widths 1..7 (ps) | DNL (LSB) | INL (LSB) | worst \|DNL\| | worst \|INL\| | step (ps) | runs | monotonic, no bubble | session (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | 83.82 | 88.4 80.4 80.4 80.4 88.4 80.4 88.4 | +0.05 -0.04 -0.04 -0.04 +0.05 -0.04 +0.05 | +0.05 +0.01 -0.03 -0.07 -0.01 -0.05 -0.00 | 0.055 | 0.068 | 8.04 | 75 | yes | 91 |
| ss_100C_1v60 | 131.98 | 141.1 115.5 141.1 128.3 141.1 115.5 141.1 | +0.07 -0.13 +0.07 -0.03 +0.07 -0.13 +0.07 | +0.07 -0.06 +0.01 -0.01 +0.06 -0.07 -0.00 | 0.125 | 0.069 | 12.83 | 76 | yes | 99 |

Goals (spec.yaml codes): a bin of at most 30 ps at tt_025C_1v80, |DNL| at most 0.5 LSB. Not met: the LSB at tt_025C_1v80 is 83.8 ps (UNMET).
