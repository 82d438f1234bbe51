# The code-to-period bench of trim cells (tcl/codes.tcl): a ring of the
# start gate and `stages` trim stages, every stage at the same code, on the
# R+C extracted netlists of a corner; one ngspice session per corner runs
# every code (the code sources altered between transients). start, stages,
# same_code, monotonic and dnl_lsb_max are spec.yaml `codes` values
# (tests/00_format/03_tech.tcl compares them). A cell's `bench` entry
# (kind ring) may name its own bits, in and out.
set codes [dict create]
dict set codes start       fe_dcoen_1  ;# its `bench` hold pins (EN) take the start edge
dict set codes stages      4           ;# trim stages: with the inverting start gate, 5 inversions
dict set codes same_code   true        ;# every stage's Ti from the same code source
dict set codes monotonic   strict      ;# every step P(k) - P(k+1) > 0
dict set codes dnl_lsb_max 0.5         ;# |step / LSB - 1| of every step at most this
dict set codes bits        {T0 T1 T2 T3}  ;# code pins, bit 0 (LSB) first
dict set codes in          A           ;# ring input and output of a trim stage
dict set codes out         Y
dict set codes wire_cap    0           ;# F on every ring node: none, as spec's trim_bench (the cells' own R+C only)
dict set codes t_start     0.1e-9      ;# s, the start edge on the start gate
dict set codes edge        20e-12      ;# s, its 0-100 % ramp
# Transients: a bounded step, and the period of the first whole cycle.
# Seen on a stand-in ring (LSB 5.8 ps): steps between codes at 5 ps agreed
# with 1 ps within 0.01 ps (10 ps: 0.25 ps; 20 ps: 1 ps), and the ring kept
# its period from its first cycle (8 cycles within 0.03 ps). On the first
# fe_dcotrim4_1 layout settle 0 / measure 1 gave the DNL of settle 1 /
# measure 2 within 0.003 LSB. On the drawn cell 10 ps put every period
# 0.07 % above the independent bench's ring (tests/benches, 5 ps), past its
# 0.1 % once the datasheet rounds to 1 ps: 5 ps it is (twice the time).
# The retuned cell (mf 3, a slower ring: 1.43 ns at code 0, tt) is not
# settled in its first cycle: settle 0 gave 1433.49 ps at code 0, settle 1
# 1434.86 ps, as the independent bench's ring (1435 ps, which skips one):
# one period is skipped (code 15: 871.00 ps either way).
# The convergence check (tests/bench/converge.md, bench ring) holds the
# code steps at 5 ps within a tenth of the DNL tolerance of a run at 1 ps,
# but not every period within a tenth of tests/benches' 0.1 %: code 15 is
# 0.03 % long at 5 ps, 0.014 % at 2 ps against 0.4 ps, and 1 ps and 0.4 ps
# differ by as much again (UNMET: ring convergence).
dict set codes tstep       5e-12       ;# s, maximum time step
dict set codes settle      1           ;# whole periods skipped after the first rise of the start gate's output
dict set codes measure     1           ;# whole periods measured (period and supply charge)
# The first code run (0, the slowest) runs for tstop0, then twice as long
# until its periods are in (at most tstop_tries runs); every later code for
# t_start + (settle + measure + 1) of that period, times tstop_margin (the
# last rise measured comes 0.4 period earlier, so a later code may be up
# to 1.3x slower and still be measured).
dict set codes tstop0      4e-9        ;# s: 2.4 periods of the trim ring at ss
dict set codes tstop_tries 4           ;# up to 32 ns (the kit-built stage: 4.4 ns periods at tt)
dict set codes tstop_margin 1.1
# The same ring with the cell's stage built of kit cells (the datasheet's
# comparison): its periods are 4 to 7 ns at code 0 and its LSB about 220 ps
# at tt (25 times the cell's), so a 20 ps step (1 ps on a 5.8 ps LSB ring,
# measured above: far under 0.1 % of these periods) and a first transient
# long enough for code 0 at ss on the first try.
dict set codes kit_tstep   20e-12      ;# s
dict set codes kit_tstop0  12e-9       ;# s
# The routed block's ring (tcl/blockcodes.tcl: the flow's merged GDS, R+C,
# the whole block simulated from its ports): each block with a ring and
# its code count (spec.yaml blocks <block>.codes). Each code: a rising clk
# at t_clk1 registers the code with en low, so the ring stops (in half a
# period after en_q falls), en rises after clk_high, a second rising clk
# starts the ring. Code 0 (the slowest) waits `wait` for it; every later
# code wait_frac of the code before's period plus wait_add (the flop's
# clk->Q and margin), and runs until settle + measure + 1/2 of that period
# past the second edge, times tstop_margin, plus wait_add; the run checks
# that code 0's half period is inside `wait` (FE-0679). The start gate's
# output is read as the trim ring reads it (settle, measure). The step:
# the block's netlist is about 6,000 R, 4,500 C and 740 devices, about
# 40 ms a time point under load, so a 5 ps bound costs 8 s per ns of
# transient (about 80 minutes a corner for 64 codes); at 10 ps code 63 at
# tt is 1456.98 ps against 1455.99 ps at 5 ps (+0.07 %, about as the trim
# ring's note above: every code moves alike, the steps keep it out of the
# DNL) in 47 s against 83 s for 10 ns. At ss every edge is about 1.7 times
# slower (code 0: 6.35 ns against 3.75 ns), so the same step relative to
# the edges is 17 ps: 15 ps there. The ring's first rise after the second
# edge comes about 0.26 of a period later than half a period at tt (the
# clock tree and the flop's clk->Q), so the window is settle + measure + 1
# periods.
dict set codes block_ring {
    blocks       {dco64 64}
    t_clk1       0.1e-9
    clk_high     0.5e-9
    wait         4e-9
    wait_frac    0.7
    wait_add     0.4e-9
    tstep        {tt_025C_1v80 10e-12 ss_100C_1v60 15e-12}
    settle       1
    measure      1
    tstop0       21e-9
    tstop_tries  3
    tstop_margin 1.05
}
