# Cases and the decks that run them: what each instance in a deck is and
# measures, the SPICE lines of each, and the figures read back. Needs
# bench.tcl. Every output of the cell is on a node of its own in every case.

# A walk over the input states visiting every state and every single-input
# transition (both directions) once: an Euler circuit of the n-cube, 0...0 first.
proc bench::walk {n} {
    set unused {}
    for {set s 0} {$s < (1 << $n)} {incr s} {
        for {set b 0} {$b < $n} {incr b} { dict lappend unused $s [expr {$s ^ (1 << $b)}] }
    }
    set stack {0}
    set path {}
    while {[llength $stack]} {
        set s [lindex $stack end]
        set next [dict get $unused $s]
        if {[llength $next]} {
            dict set unused $s [lrange $next 1 end]
            lappend stack [lindex $next 0]
        } else {
            lappend path $s
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lmap s [lreverse $path] {
        set v {}
        for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { lappend v [expr {($s >> $b) & 1}] }
        set v
    }]
}

# --- cases -------------------------------------------------------------------------
# A case is a dict: kind, id, dut (subckt), and its own settings. hold is a
# dict input -> 0/1: the side inputs' levels.

# An input's two edges (a rise and a fall, each from the DC state of its
# first level) with output y loaded (the cell's other outputs unloaded); y
# empty: no output is meant to move (a pin with no arc: charge and energy
# only; the first output carries the load).
proc bench::arc {id dut pin slew load hold y} {
    dict create kind arc id $id dut $dut pin $pin slew $slew load $load hold $hold y $y
}
proc bench::static {id dut state} {
    dict create kind static id $id dut $dut state $state
}
proc bench::func {id dut args} {
    dict merge [dict create kind func id $id dut $dut cl 5e-15 rl 1e12 rh 1e12] $args
}

# Thresholds from spec.yaml, as fractions.
proc bench::thresholds {} {
    set t [spec liberty threshold_pct]
    dict create in [expr {[dict get $t input] / 100.0}] out [expr {[dict get $t output] / 100.0}] \
        lo [expr {[dict get $t slew_lower] / 100.0}] hi [expr {[dict get $t slew_upper] / 100.0}] \
        derate [spec liberty slew_derate_from_library]
}

# The full 0-100% ramp whose lo-hi part, derated, is the library slew.
proc bench::ramp {slew} {
    set t [thresholds]
    expr {$slew * [dict get $t derate] / ([dict get $t hi] - [dict get $t lo])}
}

# An edge's window: long enough for the output to settle (checked after
# the run: a window too short is a bench error, not a cell failure). A
# sequential cell's outputs (0.42 um devices) take flop_settle_r s/F
# instead of 3e4: fe_tdcbin_1's Q at ss into 167 fF was 0.9 % short of its
# rail after 16 ns.
namespace eval bench { variable flop_settle_r 1.2e5 }
proc bench::window {c} {
    expr {1e-9 + 2 * [ramp [dict get $c slew]] + 3e4 * [dict get $c load]}
}

# The DUT instance line: subckt pins mapped by name.
proc bench::inst {name dut pins map} {
    set nodes [lmap p $pins {
        if {![dict exists $map $p]} { error "bench: $dut pin $p not mapped" }
        dict get $map $p
    }]
    return "$name $nodes $dut"
}

# Supply and bulk pins to the instance's own supply node p or to ground
# (the model's pg: pin -> p or 0).
proc bench::pg_map {model p} {
    dict map {pin to} [dict get $model pg] { expr {$to eq "p" ? $p : 0} }
}

# Side inputs held at their levels, each by its own source (env_hold; a
# flop's clock by env_clkinit: one pulse first, so the state is known).
proc bench::holds {id hold {clock ""}} {
    set map {}
    set net {}
    dict for {pin v} $hold {
        set n h_${id}_[string tolower $pin]
        dict set map $pin $n
        set env [expr {$pin eq $clock ? "env_clkinit" : "env_hold"}]
        lappend net "Xh_${id}_[string tolower $pin] $n $env lvl=$v"
    }
    list $map $net
}

# The clock of a sequential cell's model, else empty.
proc bench::clock_of {model} {
    expr {[dict exists $model ff clock] ? [dict get $model ff clock] : ""}
}

# An output's node in an instance: y<inst>_<pin>.
proc bench::ynode {inst out} { return y${inst}_[string tolower $out] }

# Netlist, .meas and control lines of one case, and the time it needs. Each
# edge measures every output before (u) and after (v) it; the loaded output
# y its delay (d) and transition (s); the supply charge (q) and the input's (c).
proc bench::lines_arc {c pins vdd model} {
    variable flop_settle_r
    if {[dict get $c pin] eq [clock_of $model]} { return [lines_clkq $c $pins $vdd $model] }
    set id [dict get $c id]
    set y [dict get $c y]
    # a sequential cell's edges after its clock's first pulse (env_clkinit)
    set t0 [expr {[clock_of $model] ne "" ? 1.5e-9 : 0.2e-9}]
    set w [window $c]
    # a flop's outputs are small (0.42 um): longer per load (flop_settle_r)
    if {[clock_of $model] ne ""} { set w [expr {$w + ($flop_settle_r - 3e4) * [dict get $c load]}] }
    set th [thresholds]
    lassign [holds $id [dict get $c hold] [clock_of $model]] map hnet
    set vi [expr {[dict get $th in] * $vdd}]
    set vo [expr {[dict get $th out] * $vdd}]
    set vl [expr {[dict get $th lo] * $vdd}]
    set vh [expr {[dict get $th hi] * $vdd}]
    set net $hnet
    set m {}
    # edge 1: the input rises from 0 (instance a); edge 2: it falls from vdd (b)
    foreach k {1 2} edge {rise fall} x {a b} start {0 1} {
        set in in_$id$x; set p p_$id$x
        set mp [dict merge [pg_map $model $p] $map [dict create [dict get $c pin] $in]]
        foreach o [dict get $model outputs] { dict set mp $o [ynode $id$x $o] }
        # the env's load sits on y, or on the first output when none is measured
        set yl [ynode $id$x [expr {$y eq "" ? [lindex [dict get $model outputs] 0] : $y}]]
        lappend net [inst Xd_$id$x [dict get $c dut] $pins $mp] \
            [format "Xe_$id$x $in $yl $p env_arc tramp=%g cl=%g t0=%g s=%d" \
                 [ramp [dict get $c slew]] [dict get $c load] $t0 $start]
        if {$y ne ""} {
            set yn [ynode $id$x $y]
            lappend m ".meas tran ${id}_d$k trig v($in) val=$vi $edge=1 targ v($yn) val=$vo cross=1" \
                ".meas tran ${id}_s$k trig v($yn) val=$vl cross=1 targ v($yn) val=$vh cross=1"
        }
        lappend m ".meas tran ${id}_q$k integ i(v.xe_$id$x.vp) from=$t0 to=[expr {$t0 + $w}]" \
            ".meas tran ${id}_c$k integ i(v.xe_$id$x.vin) from=$t0 to=[expr {$t0 + $w}]"
        foreach o [dict get $model outputs] {
            set lo [string tolower $o]
            lappend m ".meas tran ${id}_u${k}_$lo find v([ynode $id$x $o]) at=$t0" \
                ".meas tran ${id}_v${k}_$lo find v([ynode $id$x $o]) at=[expr {$t0 + $w}]"
        }
    }
    return [dict create net $net meas $m ctl {} tstop [expr {$t0 + $w}]]
}

# A static state: the supply current and every output's DC level.
proc bench::lines_static {c pins vdd model} {
    set id [dict get $c id]
    lassign [holds $id [dict get $c state]] map hnet
    set map [dict merge [pg_map $model p_$id] $map]
    set ctl [list "let ${id}_i = i(v.xe_$id.vp)" "echo BENCH ${id}_i \$&${id}_i"]
    foreach o [dict get $model outputs] {
        dict set map $o [ynode $id $o]
        set k ${id}_y_[string tolower $o]
        lappend ctl "let $k = v([ynode $id $o])" "echo BENCH $k \$&$k"
    }
    set net [list [inst Xd_$id [dict get $c dut] $pins $map] {*}$hnet "Xe_$id p_$id env_static"]
    return [dict create net $net meas {} ctl $ctl tstop 0]
}

# Function instances share the vector sources f_<input> (bench::vector_sources);
# each output carries its own env_load and is sampled twice a vector: at
# its end (f) and a quarter step before (e), to show it had settled.
proc bench::lines_func {c pins vdd model samples {starts {}}} {
    set id [dict get $c id]
    set map [pg_map $model p_$id]
    foreach pin [dict get $model inputs] { dict set map $pin f_[string tolower $pin] }
    set net {}
    set m {}
    foreach o [dict get $model outputs] {
        set yn [ynode $id $o]
        dict set map $o $yn
        lappend net [format "Xl_${id}_[string tolower $o] $yn p_$id env_load cl=%g rl=%g rh=%g" \
                         [dict get $c cl] [dict get $c rl] [dict get $c rh]]
        set k 0
        foreach t $samples {
            lassign $t te tf
            incr k
            lappend m ".meas tran ${id}_f${k}_[string tolower $o] find v($yn) at=$tf" \
                ".meas tran ${id}_e${k}_[string tolower $o] find v($yn) at=$te"
        }
        # a sequential cell's holds: the state output's extremes over each
        # (from the start of its first vector to the end of its last)
        if {[dict exists $c watch] && $o in [dict get $c watch_outs]} {
            set k 0
            foreach w [dict get $c watch] {
                lassign $w i j
                set from [lindex $starts $i]
                set to [lindex $samples $j 1]
                incr k
                lappend m ".meas tran ${id}_wmax${k}_[string tolower $o] max v($yn) from=$from to=$to" \
                    ".meas tran ${id}_wmin${k}_[string tolower $o] min v($yn) from=$from to=$to"
            }
        }
    }
    set net [linsert $net 0 [inst Xd_$id [dict get $c dut] $pins $map] "Xe_$id p_$id env_static"]
    return [dict create net $net meas $m ctl {} tstop 0]
}

# Each vector of a walk is held vector_step: fe_dcdlnand_1's slowest edge at
# ss (S falling with IN high: RO rises through the Sb inverter and c, 0.34 ns
# at 5 fF) left RO at 93 % of VDD 0.48 ns after the edge; test 50 checks that
# every output has settled a quarter step before its sample.
namespace eval bench { variable vector_step 1e-9 }

# PWL sources for the vector walk (vectors in the order of inputs): each vector
# held for step (or its own duration, durs), inputs ramping in tr; returns
# {lines samples tstop starts}, the samples a pair {early end} a vector: at its
# end and a quarter of its duration before; starts: each vector's start.
proc bench::vector_sources {inputs vectors step tr vdd {durs {}}} {
    if {![llength $durs]} { set durs [lrepeat [llength $vectors] $step] }
    set starts {}
    set t 0
    foreach d $durs { lappend starts $t; set t [expr {$t + $d}] }
    set lines {}
    foreach pin $inputs b [lsearch -all $inputs *] {
        set v0 [lindex $vectors 0 $b]
        set pts [list 0 [expr {$v0 * $vdd}]]
        set prev $v0
        foreach v [lrange $vectors 1 end] t [lrange $starts 1 end] {
            set x [lindex $v $b]
            if {$x != $prev} {
                lappend pts $t [expr {$prev * $vdd}] [expr {$t + $tr}] [expr {$x * $vdd}]
            }
            set prev $x
        }
        lappend lines "Vf_[string tolower $pin] f_[string tolower $pin] 0 PWL([join $pts { }])"
    }
    set samples {}
    foreach t0 $starts d $durs {
        set t [expr {$t0 + $d - $tr}]
        lappend samples [list [expr {$t - $d / 4}] $t]
    }
    return [list $lines $samples [expr {$t0 + $d}] $starts]
}

# --- decks -----------------------------------------------------------------------

# The deck of one corner: duts is a dict subckt -> netlist text (the cell and
# its damaged variants, all of the cell model's pins); vectors and step drive
# the function cases; tmax bounds the time step (1 ps: delays of the fastest
# table point within 0.1%). Returns the deck text.
proc bench::deck {corner model duts cases {vectors {}} {step 2e-9} {tmax 1e-12} {durs {}}} {
    variable dir
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set out [list "* independent bench: $corner, [llength $cases] cases" \
        [model_cards [dict get $c models]] ".temp [dict get $c temp]" \
        ".param vdd=$vdd" ".include [file join $dir env.sp]"]
    dict for {name text} $duts { lappend out "* --- dut $name" [string trim $text] }
    set tstop 0
    set samples {}
    if {[llength $vectors]} {
        lassign [vector_sources [dict get $model inputs] $vectors $step 20e-12 $vdd $durs] src samples tstop starts
        lappend out {*}$src
    }
    set meas {}
    set ctl {}
    foreach cs $cases {
        set pins [pins [dict get $duts [dict get $cs dut]] [dict get $cs dut]]
        set kind [dict get $cs kind]
        set r [expr {$kind eq "func" ? [lines_func $cs $pins $vdd $model $samples $starts]
                     : [lines_$kind $cs $pins $vdd $model]}]
        lappend out "* case [dict get $cs id]" {*}[dict get $r net]
        lappend meas {*}[dict get $r meas]
        lappend ctl {*}[dict get $r ctl]
        set tstop [expr {max($tstop, [dict get $r tstop])}]
    }
    # KLU: a deck of many R+C instances solves up to twice as fast (the
    # trim cell's function deck: 41 s against 23 s, every figure the same)
    lappend out {*}$meas ".options klu" ".control" "set num_threads=1" "op" {*}$ctl
    if {$tstop > 0} { lappend out [format "tran %g %g 0 %g" $tmax [expr {$tstop + 0.1e-9}] $tmax] }
    lappend out "echo BENCH done 1" "quit" ".endc" ".end"
    return [join $out \n]\n
}

# A time-step bound for a window: 1/500 of it, within 2..20 ps. ngspice
# refines its steps at the edges; against a 1 ps bound this moved delays and
# transitions of a 4-bit trim stand-in by at most 0.02 ps at the lightest
# point, 0.2 ps at the middle one and 0.05% at the largest. Test 52 re-runs
# one arc of each cell with a 1 ps bound to show it holds.
proc bench::tmax_for {w} { expr {min(20e-12, max(2e-12, $w / 500.0))} }

# Decks of one corner for cases of a model: timed cases grouped by the time
# they need (a deck runs to its longest case, so a 20 ns point does not drag
# the 2 ns ones), at most chunk to a deck (a bigger matrix costs more than
# its share), each with its own step bound; the static cases in one deck of
# their own (an operating point, no transient). Returns jobs for bench::run
# (or run_cases): <cell>/<corner>/<k> -> {dir deck corner cases tmax model duts}.
proc bench::jobs {cell tag corner model duts cases {chunk 8}} {
    set timed {}
    set static {}
    foreach c $cases {
        if {[dict get $c kind] eq "arc"} { lappend timed [list [window $c] $c] } else { lappend static $c }
    }
    set groups {}
    set cur {}
    set w0 0
    foreach wc [lsort -real -index 0 $timed] {
        lassign $wc w c
        if {[llength $cur] && ($w > 1.5 * $w0 || [llength $cur] >= $chunk)} {
            lappend groups [list $w1 $cur]
            set cur {}
        }
        if {![llength $cur]} { set w0 $w }
        set w1 $w
        lappend cur $c
    }
    if {[llength $cur]} { lappend groups [list $w1 $cur] }
    if {[llength $static]} { lappend groups [list 0 $static] }
    set jobs {}
    set k 0
    foreach g $groups {
        lassign $g w cs
        set d [run_dir $cell $tag/$corner/[incr k]]
        dict for {name text} $duts { if {$name ne $cell} { spit [file join $d $name.spice] $text } }
        dict set jobs $cell/$corner/$k [list $d [deck $corner $model $duts $cs {} 2e-9 [tmax_for $w]] \
                                            $corner $cs [tmax_for $w] $model $duts]
    }
    return $jobs
}

# Run jobs of bench::jobs, then again every arc case whose output edge (20-80)
# was shorter than edge_steps steps of its deck's bound, with the bound an
# edge_steps-th of that edge: a slow input can still give a fast output (a
# gate chain inside the cell), and the window's bound is then too coarse
# (fe_dcdlnand_1's S->RO at IN&!RI, 1.5 ns slew, 0.5 fF: a 25 ps fall under
# a 12 ps bound read 2 ps long). The fastest such edge is run once more with
# a 1 ps bound: the two must agree within a tenth of the tolerance.
# Returns tag -> results, as bench::run.
namespace eval bench { variable edge_steps 10 }
proc bench::run_cases {jobs {width 2}} {
    variable edge_steps
    variable tol
    set res [run $jobs $width]
    set again {}
    set fastest {}
    dict for {tag j} $jobs {
        lassign $j d text corner cases tmax model duts
        if {![llength $cases] || [dict exists [dict get $res $tag] __error]} continue
        set r [dict get $res $tag]
        set fine {}
        foreach c $cases {
            if {[dict get $c kind] ne "arc" || [dict get $c y] eq "" || [dict exists $c energy_only]} continue
            if {[catch {tcl::mathfunc::min {*}[lmap k {1 2} {expr {abs([get $r [dict get $c id]_s$k])}}]} e]} continue
            if {$tmax * $edge_steps <= $e} continue
            lappend fine $c
            if {![llength $fastest] || $e < [lindex $fastest 0]} { set fastest [list $e $tag $c] }
            set b [expr {$e / $edge_steps}]
            set tmax_fine [expr {[info exists tmax_fine] ? min($tmax_fine, $b) : $b}]
        }
        if {[llength $fine]} {
            dict set again $tag.fine [list [run_dir_at $d/fine] [deck $corner $model $duts $fine {} 2e-9 $tmax_fine]]
            unset tmax_fine
        }
    }
    if {![dict size $again]} { return $res }
    lassign $fastest e tag c
    lassign [dict get $jobs $tag] d - corner - - model duts
    dict set again check [list [run_dir_at $d/check] [deck $corner $model $duts [list $c] {} 2e-9 1e-12]]
    set r2 [run $again $width]
    dict for {t r} $r2 {
        if {$t eq "check"} continue
        set base [string range $t 0 end-5]
        dict set res $base [dict merge [dict get $res $base] $r]
    }
    # the finer bound against 1 ps, on the fastest edge
    set vdd [vdd $corner]
    set f1 [arc_figures [dict get $r2 check] $c $vdd $model]
    set f [arc_figures [dict get $res $tag] $c $vdd $model]
    foreach {k kind} {cell_rise delay cell_fall delay rise_transition transition fall_transition transition} {
        set lim [expr {0.1 * max([dict get $tol $kind rel] * [dict get $f1 $k], [dict get $tol $kind abs])}]
        if {abs([dict get $f $k] - [dict get $f1 $k]) > $lim} {
            error "bench: $tag [dict get $c id]: an edge_steps-th of the edge moves $k by [fmt $kind [expr {abs([dict get $f $k] - [dict get $f1 $k])}]] from 1 ps (> a tenth of the tolerance)"
        }
    }
    puts "ok: bench step bound: [dict size $again] decks again at an edge_steps-th of their fastest output edge; the fastest ([dict get $c id], [fmt transition $e]) agrees with a 1 ps bound within a tenth of the tolerance"
    return $res
}

# --- figures from results -----------------------------------------------------------

# An arc case's figures, by output edge of y: cell_rise/fall,
# rise/fall_transition, rise/fall_energy (supply energy of the edge),
# cin_rise/fall (input charge / VDD on the input's edge) and the sense seen
# (another output may move too: its energy is in the supply's). A case with
# no y (no output may move): cin_rise/fall and in_rise/fall_energy (supply
# energy of the input's edge) only. Every output must have settled before
# and after each edge.
proc bench::arc_figures {r c vdd model} {
    variable settle
    set id [dict get $c id]
    set y [dict get $c y]
    set th [thresholds]
    set uv {}
    foreach o [dict get $model outputs] {
        set lo [string tolower $o]
        set vals [lmap k [list u1_$lo v1_$lo u2_$lo v2_$lo] {get $r ${id}_$k}]
        foreach v $vals {
            if {min($v, $vdd - $v) > $settle * $vdd} {
                error "bench: $id output $o not settled ($v V): window too short"
            }
        }
        dict set uv $o $vals
    }
    set f [dict create]
    foreach k {1 2} in {rise fall} {
        dict set f cin_$in [expr {abs([get $r ${id}_c$k]) / $vdd}]
    }
    if {$y eq ""} {
        dict for {o vals} $uv {
            lassign $vals u1 v1 u2 v2
            if {abs($v1 - $u1) > $settle * $vdd || abs($v2 - $u2) > $settle * $vdd} {
                error "bench: $id: output $o moved ($u1 -> $v1, $u2 -> $v2 V) on an input with no arc"
            }
        }
        foreach k {1 2} in {rise fall} {
            dict set f in_${in}_energy [expr {-$vdd * [get $r ${id}_q$k]}]
        }
        return $f
    }
    lassign [dict get $uv $y] u1 v1 u2 v2
    set out1 [expr {$v1 > $u1 ? "rise" : "fall"}]
    set out2 [expr {$v2 > $u2 ? "rise" : "fall"}]
    dict set f out_on_in_rise $out1
    dict set f out_on_in_fall $out2
    dict set f sense [expr {$out1 eq "fall" && $out2 eq "rise" ? "negative_unate"
        : $out1 eq "rise" && $out2 eq "fall" ? "positive_unate" : "non_unate"}]
    foreach k {1 2} out [list $out1 $out2] {
        dict set f cell_$out [get $r ${id}_d$k]
        dict set f ${out}_transition [expr {abs([get $r ${id}_s$k]) / [dict get $th derate]}]
        dict set f ${out}_energy [expr {-$vdd * [get $r ${id}_q$k]}]
    }
    return $f
}

# Why an arc case's figures could not be had (err) when the bench itself
# ran, by the output levels it measured at the start and the end of each
# input edge's window: the loaded output did not complete its edge (not one
# rail then the other), or another output sits off its rails there (where
# the cell's own netlist settles in the same window: arc_figures). A
# damaged netlist's figure, which its gate reports as a miss: "Z does not
# switch on D's rise (1.800 V before, 1.800 V after)", "Q does not fall on
# CLK's rise (...)", "Z off its rails on CLK's rise (0.986 V after)".
# Anything else -- a level not measured, every output where it should be --
# raises err again: a failure of the bench, never a catch.
proc bench::stuck {r c vdd model err} {
    set y [dict get $c y]
    set id [dict get $c id]
    set pin [dict get $c pin]
    set out {}
    # a clock's arc: both instances on the clock's rise, the output to rise
    # (the first) and to fall (lines_clkq); else the input's rise and fall
    set clk [expr {$pin eq [clock_of $model]}]
    foreach k {1 2} e {rise fall} {
        set edge [expr {$clk ? "$pin's rise" : "$pin's $e"}]
        foreach o [dict get $model outputs] {
            set lo [string tolower $o]
            set u [get $r ${id}_u${k}_$lo]
            set v [get $r ${id}_v${k}_$lo]
            set lu [level $u $vdd]
            set lv [level $v $vdd]
            if {$o eq $y && ($lu eq "bad" || $lv eq "bad" || $lu eq $lv)} {
                set how [expr {$clk ? "does not $e on $edge" : "does not switch on $edge"}]
                lappend out [format "%s %s (%.3f V before, %.3f V after)" $o $how $u $v]
            } elseif {$o ne $y && ($lu eq "bad" || $lv eq "bad")} {
                lappend out [format "%s off its rails on %s (%.3f V before, %.3f V after)" $o $edge $u $v]
            }
        }
    }
    if {![llength $out]} { error $err }
    join $out ", "
}

# Leakage power (W) and every output's level (out -> V) of a static case.
proc bench::static_figures {r c vdd model} {
    set id [dict get $c id]
    set y [dict create]
    foreach o [dict get $model outputs] { dict set y $o [get $r ${id}_y_[string tolower $o]] }
    dict create leakage [expr {-$vdd * [get $r ${id}_i]}] y $y
}

# A function case's sampled output voltages: out -> one per vector, at its
# end (which f), or a quarter step before (e).
proc bench::func_samples {r c n model {which f}} {
    set out {}
    foreach o [dict get $model outputs] {
        set l {}
        for {set k 1} {$k <= $n} {incr k} { lappend l [get $r [dict get $c id]_${which}${k}_[string tolower $o]] }
        dict set out $o $l
    }
    return $out
}

# Logic level of a voltage at full swing, or "bad" outside the swing limit.
proc bench::level {v vdd} {
    variable swing
    if {$v <= $swing * $vdd} { return 0 }
    if {$v >= (1 - $swing) * $vdd} { return 1 }
    return bad
}
