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
