# The delay-line bench of coarse delay units (tcl/line.tcl, bench kind
# line): four units in a line, the first two passing the edge on (S = 1),
# the third turning it back (S = 0), the fourth its load; the second unit
# is the one measured, loaded by its neighbours as in a DCDL. Its delay
# step is the unit delay: forward (IN -> FO) plus return (RI -> RO), each
# edge, 50 %; the returned edge's rise and fall should match (a DCO's duty
# cycle). The input ramp, the wire on every node, the period and the time
# step are the chain bench's (tech/tune.tcl).
set line [dict create]
dict set line units 4                ;# in the line; unit 2 is measured
# The unit delay a coarse unit aims at: a ring period passes a coarse unit
# twice (on the rise and on the fall), so one coarse step is crossings x
# the unit delay; the trim's codes fine codes must cover it (step <= codes
# x LSB) and the code after its last one must still step forward (step >
# (codes - 1) x LSB). The target is the middle of that window: the unit
# delay = (codes - 0.5) x the trim's LSB target / crossings.
dict set line trim        fe_dcotrim4_1
dict set line codes       16
dict set line crossings   2
# Score (lower is better):
#   w_step * |ln(unit delay at step_corner / target)|
#   + w_match * worst-corner |rise - fall| / unit delay
#   + w_energy * mean over corners of ln(E per transition / 1 fJ)
#   + w_area * ln(area / 1 um2)
# A 10 % error of the step or a 10 % rise/fall mismatch weighs as much as
# a 2.7x change in energy or area: the step decides first.
dict set line w_step   10.0
dict set line w_match  10.0
dict set line w_energy 1.0
dict set line w_area   1.0
dict set line step_corner tt_025C_1v80
