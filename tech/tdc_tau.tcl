# Metastability time constant (tau) of a sampling flop (tcl/tau.tcl): the
# bench, the bisection and the fit. Times in s, unless named otherwise.
set tdc_tau [dict create]

# Stimulus: D and CLK are linear ramps whose 20-80 time is `slew` (the
# datasheet point's, tech/liberty.tcl), Q and Z each loaded by `load` (F).
# CLK rises at t_init (a first capture that sets Q to the old data), falls
# at t_low, and rises again at t_clk: the edge measured. D's edge moves
# around t_clk; the run ends `window` after t_clk: long enough for the
# slowest resolution the bisection's last steps ask for (the kit's dfxtp_1
# at ss, tau about 160 ps: CLK->Q near 4 ns at 1e-20 s from balance; a run
# still unresolved at its end counts as not captured, which biases s0 by
# less than the offset whose CLK->Q is the window).
dict set tdc_tau bench {t_init 0.1e-9 t_low 0.8e-9 t_clk 1.6e-9 window 4.5e-9 load 5e-15}

# Transient: the step bound (2 ps: tau within a tenth of the independent
# bench's 10 % of a run at 0.4 ps, tests/bench/converge.md, bench tau, on
# the cell and on the kit bin; at 5 ps the cell converged too, but the kit
# bin's CLK->Q was no longer straight in ln(1/dt), a residual of 200 ps),
# and tolerances far below the defaults so that Q's resolution is a
# smooth function of D's time at the bisection's last steps (reltol 1e-6
# moved CLK->Q by under 2 ps at 1e-18 s; tighter abstol and chgtol stop
# the hand CDL, which has no parasitic C, with "timestep too small").
dict set tdc_tau sim {tmax 2e-12 options {reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear}}

# Bisection on D's 50 % time before CLK's 50 % (the setup offset s): at
# s = +search the flop captures the new data, at -search it keeps the old;
# halved until the bracket is narrower than `tol` (the balance point s0).
dict set tdc_tau bisect {search 300e-12 tol 1e-20 iterations 64}

# Offsets dt = s - s0 at which CLK->Q is measured (half decades), and the
# fit: tcq = t0 + tau ln(1 / dt), least squares over the points with dt in
# [fit_min, fit_max] (the straight part: below fit_max the flop no longer
# sees the full data swing, above fit_min the bisection's bracket is far
# smaller than dt). A fit whose worst residual exceeds `resid` of tau is
# refused (the range is not straight).
dict set tdc_tau offsets {1e-12 1e-13 1e-14 3.16e-15 1e-15 3.16e-16 1e-16 3.16e-17 1e-17 3.16e-18 1e-18}
dict set tdc_tau fit {fit_min 1e-18 fit_max 1e-14 resid 0.1}

# The kit-built bin beside the cell (tcl/views/kit.tcl bin): a delay element
# of kit cells and the kit's flop sampling its output, {kit_cell {kit_pin
# pin ...} ...} on the bin's pins D CLK Z Q. inv_1: one inverting stage
# like the cell's element (Z = !D), the kit's smallest inverter (a buffer
# is two stages: twice the bin); dfxtp_1 the kit's plain rising-edge flop.
dict set tdc_tau kit_bin {sky130_fd_sc_hd__inv_1 {A D Y Z} sky130_fd_sc_hd__dfxtp_1 {D Z CLK CLK Q Q}}

# The data edges on D measured (rise: Z falls, the flop takes a 0 over the
# 1 its first capture set; fall: the other way); tau is the larger.
dict set tdc_tau edges {rise fall}
