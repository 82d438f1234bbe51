# Liberty characterisation data: what the characteriser simulates (table
# indices, thresholds, stimulus and settling rules), the units and header
# the writer follows (as the kit's sky130_fd_sc_hd Liberty). Each cell's
# logic (function, pins, arcs) lives in its own folder: cells/<cell>/<cell>.tcl.
set liberty [dict create]

# Table indices as sky130_fd_sc_hd__nand2_1's del_1_7_7 tables in the kit's
# tt Liberty (a comparable two-input gate): input transition (ns, 20-80)
# by total output capacitance (pF). Both corners use the same indices.
dict set liberty slews {0.0100000 0.0230506 0.0531329 0.1224740 0.2823110 0.6507430 1.5000000}
dict set liberty loads {0.0005000 0.00131655 0.00346659 0.00912787 0.0240345 0.0632852 0.166636}

# Measurement thresholds, percent of VDD (spec.yaml liberty).
dict set liberty thresholds {input 50 output 50 slew_lower 20 slew_upper 80}
dict set liberty slew_derate 1.0

# Units as the kit's Liberty header: energy comes out in V*pF = pJ.
dict set liberty units {time 1ns voltage 1V current 1mA leakage 1nW resistance 1kohm cap pf}
dict set liberty scale {time 1e-9 cap 1e-12 energy 1e-12 leakage 1e-9}
dict set liberty number_format %.10f
dict set liberty default_max_transition 1.5

# Power and ground pins: Liberty type and the bench net each is tied to.
dict set liberty pg_pins {
    VGND {type primary_ground bias VNB net 0}
    VNB  {type pwell net 0}
    VPB  {type nwell net vdd}
    VPWR {type primary_power bias VPB net vdd}
}

# Stimulus: each input edge is a linear ramp whose 20-80 time is the table's
# transition (full swing over transition / 0.6), the kit's "ramp" driver
# waveform, from the DC operating point of the input's first level. Times in
# ns, resistance in kohm (kohm * pF = ns). Each edge is simulated twice
# (fetsize::char::edge): for energy and input charge under the simulator's
# own step control to the end of a hold, and for delay and transition with
# a bounded step, stopped once past the far threshold.
#   t0          the edge starts here
#   hold_min, settle_r  the hold after the ramp at a load's first slew:
#               hold_min + settle_r * load; at the next slews hold_floor +
#               settle_k * the time the output took to settle at the one
#               before
#   settle_tol  the output must be this close to its rail (fraction of VDD)
#               at the end of the hold; if not the hold grows by hold_grow,
#               at most `retries` times, or the point is an error
#   energy_frac, energy_min, energy_max  the energy run's largest step: this
#               fraction of the input's ramp (the short-circuit current lives
#               there), clamped
#   tmax_frac   the timing run's step as a fraction of the output's edge
#               (full swing: 20-80 transition / 0.6; edge_trust * the energy
#               run's estimate), clamped to [tmax_min, tmax_max]; a run whose
#               own edge wants a step smaller by step_slack is run again.
#               tmax_frac and energy_frac: chosen by the convergence check
#               (tests/bench/converge.md, bench char: every entry within a
#               tenth of its gate's tolerance of runs at a fifth of both)
#   stop_pct    the timing run stops this far (% VDD) past the far threshold
#   cap_hold    hold after each edge of a pin with no arc (its capacitance)
#   static_tol  and the output must stay this close (fraction of VDD) to
#               where it was, or the pin changes a logic value (needs an arc)
#   options     ngspice .options of the bench: KLU (faster on cells with
#               many parasitics, the same figures); a charge tolerance far
#               below the default 1e-14 C, which a few fF of node charge does
#               not reach, so the step control follows the cell's own nodes
dict set liberty sim {t0 0.001 hold_min 2 settle_r 60 hold_floor 0.1 settle_k 1.5 settle_tol 0.002 hold_grow 1.5 retries 4
                      energy_frac 0.02 energy_min 0.05 energy_max 0.5 tmax_frac 0.05 tmax_min 0.0005 tmax_max 0.05
                      edge_trust 0.8 step_slack 0.1 stop_pct 10 cap_hold 0.3 static_tol 0.1 options {klu chgtol=1e-18}}

# Pin capacitance: input charge over a whole edge / VDD, at these 1-based
# table indices (slew 0.053 ns, load 0.5 fF: the lightest load, so little
# Miller charge from the output). capacitance = mean of rise and fall.
dict set liberty cap_point {slew 3 load 1}

# Verilog specify delays: min:typ:max read from these corners' Liberty at
# these 1-based indices (slew 0.053 ns, load 3.5 fF: about one ring-stage
# input). min equals typ until the fast corner (phase 2) is characterised.
dict set liberty verilog {min tt_025C_1v80 typ tt_025C_1v80 max ss_100C_1v60 slew 3 load 3}

# Datasheet point (input slew ns, load pF): where notes/spice.md reads the kit peers.
dict set liberty datasheet {slew 0.05 load 0.005}

# Regeneration compare: times use the spec's tolerance (passed in by the
# caller); other quantities the same relative tolerance above these floors
# (their units as the Liberty's), which only absorb round-off near zero.
dict set liberty compare_floor {energy 0.00001 cap 0.000001 leakage 0.000001 other 0}

# Sequential cells (info `ff`; tcl/char/seq.tcl, tcl/char/constraint.tcl).
#   transitions  the clock's (index_1) and the data's (index_2) transitions
#                of setup_rising / hold_rising, the clock's of
#                min_pulse_width (ns): four of the delay tables' slews, so
#                each has its CLK->Q in the table (the reference); 0.053
#                for the datasheet's 50 ps point: a pulse width between
#                0.01 and 0.122 (the ramp itself there, 0.204 ns) was
#                interpolated 6 % over the simulated one at 50 ps
#   load         the 1-based load index of every constraint run, on Q and Z
#                alike (about one bin's input)
#   degrade      the pass criterion: the output ends at the value the edge
#                must give (within settle_pct % of its rail, end_after ns
#                past the limit) and crosses 50 % at most degrade % later
#                after the clock's 50 % than the table's CLK->Q (the data
#                set long before): violation_delay_degrade_pct
#   steps        bisection steps per entry (fixed)
#   before, after  the setup/hold window beyond half the two ramps (ns):
#                before covers the data path to the master, after the
#                clock's own buffering; long: a pulse width window beyond
#                the ramp (ns)
#   tmax         the step bound (ns) of a constraint trial
#   pin_hold     the hold past the ramp of an input pin power edge (ns)
#   pre          every constraint trial is preconditioned by one clock
#                cycle, as a flop in use (tcl/char/seq.tcl precondition): a
#                flop idle since the operating point has the series nodes
#                of its feedback tristates at their leakage level, and
#                finds fe_tdcbin_1's D-falling setup 6-12 ps short (tt 104.4
#                ps against 110.8 after one cycle, ss 168.7 against 181.0).
#                slew: the cycle's edges (ns, the fastest table slew: their
#                ramps are simulated time of every trial; 0.122 ns moves no
#                entry by more than a step); phase: its high and its low
#                (ns), each above fe_tdcbin_1's min_pulse_width at ss (0.32
#                high, 0.36 low) so that it is a cycle the flop can take,
#                the hold trial's data move (`hold` after the capturing
#                rise, then its ramp) inside the high phase; wait: the time
#                after the cycle before the trial's own stimulus, by trial
#                kind (a kind not listed is not preconditioned), so that a
#                master that took a new value at the cycle's fall has
#                settled (about 0.9 ns at ss) when the measured edge comes:
#                setup 0 (its master keeps its value), hold 0.3 (its own
#                stimulus adds 0.6; ss hold, D rising: -82.6 ps at 0,
#                -87.6 from 0.3 on), a high pulse 1.0 (ss: 317.0 ps at
#                0.5, 312.1 from 1.0 on), a low pulse 0 (its master takes
#                the data in the pulse). The setup still creeps with a
#                longer high phase (the series node charges below
#                threshold): at ss +0.9 ps per doubling between 0.25 and
#                5 ns (tt +0.45), so a 5 ns high phase gives 2 % more than
#                this 0.4 ns. min_pulse_width moves by 0 to +7.3 ps (at
#                most 2.1 %) with the cycle, always up: preconditioned as
#                well. Cost: a corner of fe_tdcbin_1 380k -> 496k time
#                points (tt; ss 411k -> 526k), about 95 -> 135-150 s.
dict set liberty seq {transitions {0.0100000 0.0531329 0.1224740 1.5000000} load 3 degrade 10 settle_pct 10
                      end_after 0.3 steps 11 before 0.6 after 0.3 long 1.0 tmax 0.005 pin_hold 1.0
                      pre {slew 0.0100000 phase 0.4 hold 0.1 wait {setup 0 hold 0.3 high 1.0 low 0}}}
