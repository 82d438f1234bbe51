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
# Batches (tcl/batch.tcl): `batch` candidates a loop iteration proposes
# are painted and extracted at once (a worker each, at most FETSIZE_JOBS
# at a time, else one per core) and simulated together. `per_session`, by
# bench kind: the most candidates one ngspice session holds: a count (0:
# the whole batch, one session per corner, the models loaded once), or
# {jobs n}: as few as keep the sessions within the workers, at least n
# (the whole batch when the workers are no more than the corners, as on
# two cores). A chain's session is mostly the model library's loading
# (4-7 s against 0.5 s of transient per candidate), but a deck of many
# costs more per candidate than one alone (8 candidates at tt: 6.3 s of
# transient against 8 x 0.49 s), so where cores are free a batch of 8
# takes two sessions per corner (tests/bench/batch.tcl, 8 workers on 8
# cores, simulation against one at a time: two sessions per corner 5.3x
# under a load of 7 from others, 5.0x under 2.5; one 4.1x and 3.7x; four
# 2.7x and 6.6x: four is the quickest only on an idle machine). A
# ring's session is mostly transient (16 codes, 80-120 s) and its cost per
# ring grows fast with the rings in a deck (code 15 at tt: 4.2 s of
# analysis for one ring alone, 14.9 s for two, 85 s for four; 37 s with
# KLU), so each ring has a session of its own: a batch of rings gains from
# the cores, not from sharing the models.
dict set tune batch       8
# A TDC bin's session (bins) is mostly transient too (the line, then a
# dozen bisection runs of its flop's sampling point): four candidates in
# one deck took 183 s a corner against 29 s alone (hand CDL, tt and ss at
# once on two cores), so each has its own session.
dict set tune per_session {chain {jobs 4} ring 1 line {jobs 4} bins 1}
# Elmore ordering (tcl/elmore.tcl): a loop step proposes elmore_pool times
# the batch, paints and extracts them all, ranks them by the score their
# Elmore estimates give (scaled by the gap ngspice / Elmore measured on the
# best candidate so far) and simulates the batch's worth of the best ranked.
dict set tune elmore_pool 2
