# The TDC bin's benches (tcl/tdc.tcl: the loop's bench kind `bins`;
# tcl/density.tcl: the code density). Times in s, capacitances in F.
set tdc [dict create]

# ---- the line of bins (bench kind bins) -------------------------------------
# Two lines of `bins` bins (START rising into one, falling into the
# other), each Z into the next one's D, the edge from an ideal ramp into
# the first D; bin `measured` (the middle) of each on its own supply and
# CLK source, the others' CLK held low after the initial pulse (every
# master transparent: the load the line sees while a TDC waits for STOP).
# Its D->Z 50 % delay for each edge is the bin width.
dict set tdc bins      4           ;# the fourth loads the third as a line does
dict set tdc measured  3
# Z to the next bin's D: abutted bins, a met1 hop of about 5 um (about
# 0.1 fF/um); the same wire in the code-density line.
dict set tdc wire_cap  0.5e-15
dict set tdc ramp      50e-12      ;# 20-80 % of START (the first D) and of every CLK edge
# Every CLK pulse is clk_high wide (ramps aside); Q is read at its end.
# The drawn cell's CLK->Q is 0.38-0.40 ns at ss (R+C): a pulse of 0.4 ns
# could leave the slave as it was. After a pulse its master needs CLK low
# for about 0.4 ns at ss before it follows D again (clk_low).
dict set tdc clk_high  0.6e-9
dict set tdc clk_low   0.5e-9
# Transient 1: the initial pulse (every flop takes its line's idle state,
# so no slave starts from the DC solution's arbitrary one), START's edge
# at t_edge, then on line A's measured bin two pulses with D steady from
# t_sample (the second: energy per sample, Q unchanged).
dict set tdc t_init    0.05e-9     ;# the initial pulse's rise; it ends at 0.82 ns
dict set tdc t_edge    1.3e-9      ;# START's edge (its ramp's start)
dict set tdc t_sample  2.4e-9      ;# the line settled (at ss its last Z 0.6 ns after START)
dict set tdc tstep     5e-12       ;# bounded step: every figure within a tenth of 1 % of 1 ps's (tests/bench/converge.md, bench bins)
# The flop's sampling point for each edge of Z: the STOP (CLK 50 %) time
# after Z's 50 % crossing at which the measured bin's Q just takes the new
# value, bisected in `offset_steps` short transients (both lines in each)
# over the window: 250 ps / 2^11 = 0.12 ps (a point on its edge is an
# error: widen it). The sampling offset is the rising edge's point less
# the falling one's. A 5 ps step moved the offset by 0.1-0.2 ps against
# 2 ps (hand CDL, tt and ss) at a quarter less time.
dict set tdc offset_window {-100e-12 150e-12}
dict set tdc offset_steps  11
dict set tdc offset_tstep  5e-12

# ---- score (lower is better) ------------------------------------------------
# The line alternates edges, so its bins alternate widths
#   w_r = tr + off,  w_f = tf - off   (off: the sampling offset),
# the LSB is their mean and each bin's DNL is +-(w_r - w_f) / (w_r + w_f).
#   w_bin    * mean over corners of ln(LSB / 1 ps)
#   + w_spread * worst-corner |DNL of alternate bins| (LSB)
#   + w_energy * mean over corners of ln(E per conversion / 1 fJ)
#   + w_area   * ln(area / 1 um2)
# E per conversion of a bin = transitions x E per transition + E per
# sample (START out and back through the line, one sample): LSB x E is the
# TDC's figure of merit, so their weights are equal. 0.1 LSB of DNL weighs
# as much as 2.7x in LSB x E. The offset moves with Z's slews (on the drawn
# cell -2 to -43 ps at tt over the range's corners), so the spread has
# its optimum inside the range of wp / wn; the LSB falls as the element
# grows against the flop's fixed load while the energy, mostly the flop's,
# barely grows (19.4 to 21.8 fJ over the range).
dict set tdc w_bin       1.0
dict set tdc w_spread    10.0
dict set tdc w_energy    1.0
dict set tdc w_area      0.5
dict set tdc transitions 2
# The goal (spec.yaml codes.tdc_bin_ps_max at limit_corner; tests/02_cells/
# 25_density.tcl compares): a gate on the code density, not a score term
# (on the drawn cell the range's widest element gives 72 ps at tt).
dict set tdc limit_corner tt_025C_1v80
dict set tdc bin_ps_max  30

# ---- code density (tcl/density.tcl) -----------------------------------------
# A line of density_bins bins read, one before them as START's driver (as
# a START buffer: START straight into a read bin made its code 40 % narrow)
# and one after as the last one's load; START (an ideal ramp) into the
# first D, STOP (an ideal ramp) on every CLK after the initial pulse (as
# the line of bins). A first transient with STOP late measures the line
# (the expected bin: Z's crossings first to last over bins - 1); STOP is
# stepped back a bin at a time until the code is 0, then forward by
# step_frac of the expected bin until the code is density_bins for tail
# steps (at most max_runs transients). Q is read q_read after STOP. The
# sweep runs for each START edge (rising, falling) in the same session;
# after it, each code edge (the interval where the code reaches k) is
# halved `bisect` times between the sweep's two runs around it: 4 halvings
# of a tenth of a bin leave 1/160 of a bin, under the hundredth the
# widths are to be known to.
dict set tdc density_bins 8
dict set tdc bisect       4
dict set tdc step_frac    0.1       ;# of the expected bin (the issue: no coarser than 0.1)
dict set tdc tail         1         ;# code N is open: one run of it ends the sweep
dict set tdc max_runs     150       ;# at 0.1 bin a step: 15 bins' worth
dict set tdc t_start      1.05e-9   ;# START rises: the initial pulse ends at 0.82 ns, bin 0 delays the edge
dict set tdc q_read       0.6e-9    ;# CLK->Q of the drawn cell is 0.4 ns at ss
# Bounded step of its transients, chosen by the convergence check
# (tests/bench/converge.md, bench density): at 20 ps every crossing of the
# line lies within a tenth of dnl_lsb_max of a bin of a run at 4 ps (25 ps
# came within 77 % of that limit, 20 ps 49 %), and the codes at a fixed
# list of intervals are the same.
dict set tdc density_tstep 20e-12
dict set tdc dnl_lsb_max  0.5       ;# spec.yaml codes.dnl_lsb_max (25_density compares)
