# The width loop's settings: counts, seed and the scoring bench. A cell's
# own file gives the ranges of its widths and its control pins.
set tune [dict create]
dict set tune iterations 24        ;# candidates after the start point (fingers and widths)
dict set tune seed       20261216  ;# fixed: the same run picks the same widths
dict set tune steps      {0.08 0.04 0.02}  ;# um, coarse to fine
dict set tune access_min 2         ;# access points a control pin needs
# Bench: the cell drives a copy of itself (FO1 of the ring) through a wire
# cap; a copy of itself drives it. Input ramp 20-80 % for the first stage.
dict set tune wire_cap   2e-15     ;# F on each stage output
dict set tune ramp       50e-12    ;# s, 20-80 % of the first stage's input
dict set tune period     4e-9      ;# s, one rise and one fall
dict set tune tstep      2e-12     ;# s, bounded step for delay measures
# score = geometric mean over corners of delay^delay_exp x energy^energy_exp,
# times area^area_exp. Area x delay is the aim (the datasheet compares each
# cell with kit cells on it); energy only breaks ties when given a weight.
dict set tune delay_exp  1.0
dict set tune energy_exp 0.0
dict set tune area_exp   1.0
# Trim cells (bench kind ring, tcl/codes.tcl): a candidate that is not
# strictly monotonic at a phase-1 corner is rejected; the rest rank by the
# delay step first, then energy per transition and area (lower is better):
#   score = w_dnl * worst-corner |DNL| (LSB)
#         + w_lsb * |ln(LSB at lsb_corner / lsb_target_ps)|
#         + w_energy * mean over corners of ln(E per transition / 1 fJ)
#         + w_area * ln(area / 1 um2)
# lsb_target_ps is the trim cell's own (16 fine codes cover one coarse step
# of the DCO). With these weights 0.1 LSB of DNL or a 10 % LSB error weighs
# as much as a 2.7x change in energy or area: the step decides first.
dict set tune ring {w_dnl 10.0 w_lsb 10.0 w_energy 1.0 w_area 1.0 lsb_corner tt_025C_1v80}
