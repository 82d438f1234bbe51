# fe_dcotrim4_1: kit reference

Figures of circuits built of the kit's own cells, each extracted R+C by Magic from the kit's layout, in the benches this cell is measured in: what its datasheet sets beside it. They change only when the kit or the bench does, so they are simulated here once and read by the views. CI re-simulates the points listed below and compares them with this report (tests/02_cells/47_kitref.tcl).

Made by `make kitref CELL=fe_dcotrim4_1` (`tclsh tcl/main.tcl kitref -cell fe_dcotrim4_1`): 2026-12-18, commit 427783f, sky130A, open_pdks 1.0.493, sky130_fd_sc_hd 2a8fc29, ngspice-45; the phase-1 corners tt_025C_1v80, ss_100C_1v60, 196 s.

## Ring of kit-built stages

The ring bench (tcl/codes.tcl, tech/codes.tcl kit_tstep, kit_tstop0) with the cell's stage built of inv_1 + einvp_1 + einvp_2 + einvp_4 + einvp_8. Re-simulated in CI: codes 0, 1, 2, 7, 8, 15.

| code | period tt_025C_1v80 ns | period ss_100C_1v60 ns |
| --- | --- | --- |
| 0 | 4.2081 | 7.0623 |
| 1 | 2.8516 | 4.8140 |
| 2 | 2.3298 | 3.9340 |
| 3 | 1.9179 | 3.2363 |
| 4 | 1.7662 | 2.9755 |
| 5 | 1.5494 | 2.6081 |
| 6 | 1.4281 | 2.4013 |
| 7 | 1.3026 | 2.1878 |
| 8 | 1.3239 | 2.2176 |
| 9 | 1.2204 | 2.0436 |
| 10 | 1.1584 | 1.9389 |
| 11 | 1.0874 | 1.8204 |
| 12 | 1.0575 | 1.7690 |
| 13 | 1.0047 | 1.6792 |
| 14 | 0.9720 | 1.6235 |
| 15 | 0.9316 | 1.5559 |
| LSB ns | 0.2184 | 0.3671 |
| margin LSB | -0.098 | -0.081 |
| energy per period pJ | 0.8842 | 0.7468 |

## Figures

Read by the views and the tests; written with the tables above, do not edit.

```tcl
figures {ring {tt_025C_1v80 {period {4.20812 2.85161 2.3298099999999997 1.9179000000000002 1.76616 1.54942 1.42812 1.30257 1.32387 1.22038 1.1583599999999998 1.08741 1.0575299999999999 1.0046599999999999 0.97198 0.931561} lsb 0.21843726666666666 dnl {5.2100667193845736 1.3887865287943848 0.8857130300415756 -0.305338313761479 -0.00777004168092188 -0.4446918245635132 -0.4252354375428611 -1.097510833774091 -0.5262255311135858 -0.716074088700981 -0.6751927860905305 -0.8632101543112755 -0.7579625454630908 -0.8503918287447292 -0.8149628924734758} margin -0.098 energy 0.8842386250000001} ss_100C_1v60 {period {7.06229 4.81403 3.9340300000000004 3.23634 2.9755399999999996 2.60809 2.40132 2.18783 2.2175800000000003 2.04363 1.9388699999999999 1.82043 1.76898 1.67919 1.62352 1.55586} lsb 0.3670953333333333 dnl {5.12445813349121 1.3971974582442694 0.9005689711845981 -0.28955784419306096 0.0009661432180199103 -0.43674031995321905 -0.41843444845389766 -1.0810416186167815 -0.5261448887936461 -0.7146245389481025 -0.6773590148244873 -0.8598456713333319 -0.7554041366184625 -0.8483500198858424 -0.8156882045172644} margin -0.081 energy 0.7468484374999999}}}
```
