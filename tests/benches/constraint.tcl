# A sequential cell's constraints found again by the benches' own search:
# setup and hold of a data pin against the clock's rising edge, and the
# clock's minimum pulse width high and low. Each is a bisection over one
# time (the data edge before or after the clock, the pulse's width) in one
# ngspice session per deck: every search of a table point is an instance
# of its own with its own sources, and each round of a .control loop moves
# every instance's source (alter) and runs one transient for all.
#
# The criterion (the one the Liberty states: pushout, a fraction): a trial
# passes when the flop takes the state it must (setup: the new data's;
# hold: the data's before its edge; a pulse: the data's) with the output
# past 50 % within (1 + pushout) times the reference clock-to-output delay
# (the same clock slew and load, the data settled long before and after),
# and at the end of the run still at that level within the swing. Needs
# bench.tcl and seq.tcl.

namespace eval bench {
    # rounds of the bisection after the two bracket runs; a bracket 0.7 ns
    # wider than the ramps, so 11 rounds leave 0.4 ps at the fastest slews
    # (the tolerance: 2 ps)
    variable search_rounds 11
}

# A search case: kind (setup hold mpw_high mpw_low), edge (the data's
# edge, rise or fall; for a pulse the data's edge before it), the clock's
# and data's slews (s, the Liberty's 20-80), the load on every output (F),
# and tag (id-safe).
proc bench::search {tag kind edge cslew dslew load} {
    dict create tag $tag kind $kind edge $edge cslew $cslew dslew $dslew load $load
}

# Times of a deck (s): every instance shares them (one clock and data slew
# to a deck). t1: the first rising clock (captures the state before); its
# fall; tc: the clock edge searched; the end.
proc bench::search_times {cslew dslew} {
    set rc [ramp $cslew]
    set rd [ramp $dslew]
    set t1 0.05e-9
    set fall [expr {$t1 + $rc + 0.5e-9}]
    set tc [expr {$fall + $rc + 0.2e-9 + 2 * $rd + 0.7e-9 + $rc}]
    set tend [expr {$tc + $rc + 0.7e-9 + 2 * $rd + 1.0e-9}]
    dict create rc $rc rd $rd t1 $t1 fall $fall tc $tc tc50 [expr {$tc + $rc / 2}] tend $tend
}

# The bracket {lo hi} of a kind's searched time (s): lo must fail, hi pass.
proc bench::search_bracket {kind tm} {
    set rc [dict get $tm rc]
    set rd [dict get $tm rd]
    set half [expr {($rc + $rd) / 2}]
    switch $kind {
        setup    { list [expr {-$half - 0.2e-9}] [expr {$half + 0.5e-9}] }
        hold     { list [expr {-$half - 0.5e-9}] [expr {$half + 0.2e-9}] }
        mpw_high - mpw_low { list $rc [expr {$rc + 0.7e-9}] }
    }
}

# Netlist lines of one search instance and the control lines that set its
# searched time to the ngspice variable named by var (alter). The state
# output changes at the edge searched to level `want` (the data's state
# there, by the ff's next_state). The clock is two sources in series: the
# first capture, then the edge (or pulse) searched.
proc bench::search_lines {model dut pins s tm k vdd} {
    set ff [dict get $model ff]
    set clk [dict get $ff clock]
    set kind [dict get $s kind]
    set rc [dict get $tm rc]
    set rd [dict get $tm rd]
    # data levels: `new` is the level after the data's edge
    set hi [expr {[dict get $s edge] eq "rise"}]
    set map [pg_map $model p_k$k]
    set net [list "Xe_k$k p_k$k env_static"]
    foreach o [dict get $model outputs] { dict set map $o [ynode k$k $o] }
    dict set map $clk c_k$k
    set first [list [num [dict get $tm t1]] [num $rc] [num $rc] [num [expr {[dict get $tm fall] - [dict get $tm t1] - $rc}]]]
    switch $kind {
        setup {
            # data old -> new at tc50 - s; the edge captures new
            set old [expr {!$hi}]; set new $hi; set want [next_of $model [dict create [lindex [dict get $ff data] 0] $new]]
            set dsrc [list [expr {$old * $vdd}] [expr {$new * $vdd}] {$td} [num $rd] [num $rd] 100e-9 200e-9]
            set alter [list "let td_k$k = [num [expr {[dict get $tm tc50] - $rd / 2}]] - \$VAR" \
                           "set tdv_k$k = \"\$&td_k$k\"" "alter @vd_k$k\[pulse\] = \[ [lreplace $dsrc 2 2 \$tdv_k$k] \]"]
            set csec "0 [num $vdd] [num [dict get $tm tc]] [num $rc] [num $rc] 100e-9 200e-9"
            set t50 [num [dict get $tm tc50]]
        }
        hold {
            # data: a0 (captured first) -> a1 (held at the edge) -> back to
            # a0 at tc50 + h; the edge must capture a1. The data's edge after
            # the clock is `edge`: a0 is its far side.
            set a0 $hi; set a1 [expr {!$hi}]; set want [next_of $model [dict create [lindex [dict get $ff data] 0] $a1]]
            set td1 [expr {[dict get $tm fall] + $rc + 0.2e-9}]
            set dsrc [list [expr {$a0 * $vdd}] [expr {$a1 * $vdd}] [num $td1] [num $rd] [num $rd] {$pw} 200e-9]
            set alter [list "let pw_k$k = [num [expr {[dict get $tm tc50] - $rd / 2 - $td1 - $rd}]] + \$VAR" \
                           "set pwv_k$k = \"\$&pw_k$k\"" "alter @vd_k$k\[pulse\] = \[ [lreplace $dsrc 5 5 \$pwv_k$k] \]"]
            set csec "0 [num $vdd] [num [dict get $tm tc]] [num $rc] [num $rc] 100e-9 200e-9"
            set t50 [num [dict get $tm tc50]]
        }
        mpw_high {
            # data settled to the level whose state differs from the first
            # capture's; a high pulse of width w (50-50) at tc must capture it
            set a0 $hi; set new [expr {!$hi}]; set want [next_of $model [dict create [lindex [dict get $ff data] 0] $new]]
            set td1 [expr {[dict get $tm fall] + $rc + 0.2e-9}]
            set dsrc [list [expr {$a0 * $vdd}] [expr {$new * $vdd}] [num $td1] [num $rd] [num $rd] 100e-9 200e-9]
            set alter [list "let pw_k$k = \$VAR - [num $rc]" "set pwv_k$k = \"\$&pw_k$k\"" \
                           "alter @vc_k$k\[pulse\] = \[ 0 [num $vdd] [num [dict get $tm tc]] [num $rc] [num $rc] \$pwv_k$k 200e-9 \]"]
            set csec "0 [num $vdd] [num [dict get $tm tc]] [num $rc] [num $rc] 1e-9 200e-9"
            set t50 [num [dict get $tm tc50]]
        }
        mpw_low {
            # the first capture's clock stays high; the data moves; a low
            # pulse of width w (50-50) from the same time as tc: the rising
            # edge that ends it must capture the new data
            set a0 $hi; set new [expr {!$hi}]; set want [next_of $model [dict create [lindex [dict get $ff data] 0] $new]]
            set td1 [expr {[dict get $tm t1] + $rc + 0.5e-9}]
            set dsrc [list [expr {$a0 * $vdd}] [expr {$new * $vdd}] [num $td1] [num $rd] [num $rd] 100e-9 200e-9]
            set first [list [num [dict get $tm t1]] [num $rc] [num $rc] 100e-9]
            set tf [expr {[dict get $tm tc] - $rc}]
            set alter [list "let pw_k$k = \$VAR - [num $rc]" "set pwv_k$k = \"\$&pw_k$k\"" \
                           "alter @vc_k$k\[pulse\] = \[ 0 [num -$vdd] [num $tf] [num $rc] [num $rc] \$pwv_k$k 200e-9 \]" \
                           "let t50_k$k = [num [expr {$tf + 1.5 * $rc}]] + pw_k$k" "set t50v_k$k = \"\$&t50_k$k\""]
            set csec "0 [num -$vdd] [num $tf] [num $rc] [num $rc] 1e-9 200e-9"
            set t50 "\$t50v_k$k"
        }
    }
    lappend net "Vca_k$k cm_k$k 0 PULSE(0 [num $vdd] [join $first { }] 200e-9)" \
        "Vc_k$k c_k$k cm_k$k PULSE($csec)"
    set d0 [string map [list {$td} 100e-9 {$pw} 100e-9] $dsrc]
    lappend net "Vd_k$k d_k$k 0 PULSE([join $d0 { }])"
    foreach p [dict get $ff data] { dict set map $p d_k$k }
    set q [lindex [state_outputs $model] 0]
    lappend net [inst Xd_k$k $dut $pins $map]
    foreach o [dict get $model outputs] { lappend net [format "Cl_k${k}_[string tolower $o] [ynode k$k $o] 0 %g" [dict get $s load]] }
    set wantq [out_of $model $q [dict create [dict get $ff state] $want]]
    list $net $alter $t50 [ynode k$k $q] $wantq
}

proc bench::num {x} { format %.6g $x }

# The reference instance of a deck: setup's stimulus with the data moved
# as early as the first capture allows (0.8 ns and more before the clock);
# its output edge (rise or fall) measured from tc50.
proc bench::search_ref {model dut pins tm load k vdd edge} {
    set s [search ref$k setup $edge 0 0 $load]
    lassign [search_lines $model dut_placeholder $pins $s $tm $k $vdd] net alter t50 y want
    set net [string map [list dut_placeholder $dut] $net]
    # the data edge as soon as the first capture's clock has fallen
    set td [num [expr {[dict get $tm fall] + [dict get $tm rc] + 0.1e-9}]]
    set net [lmap l $net { expr {[string match "Vd_k$k *" $l] ? [string map [list " 100e-9 [num [dict get $tm rd]]" " $td [num [dict get $tm rd]]"] $l] : $l} }]
    list $net $y $want
}

# The deck of one (clock slew, data slew, load): the searches, two
# references (the state output rising and falling), and the control loop.
# Returns {deck ids}, the searches' results echoed as BENCH <tag>_lo/_hi
# (the last failing and first passing time), <tag>_l0/_h0 (1 when the
# bracket's ends failed and passed as they must), ref<edge>.
proc bench::search_deck {corner model dut duts searches pushout} {
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set s0 [lindex $searches 0]
    set tm [search_times [dict get $s0 cslew] [dict get $s0 dslew]]
    set pins [pins [dict get $duts $dut] $dut]
    set out [list "* independent bench: constraint searches, $corner" \
        [model_cards [dict get $c models]] ".temp [dict get $c temp]" \
        ".param vdd=$vdd" ".include [file join $bench::dir env.sp]"]
    dict for {name text} $duts { lappend out "* --- dut $name" [string trim $text] }
    set sw $bench::swing
    set tmax [num [expr {min(10e-12, max(5e-12, [dict get $tm rc] / 10))}]]
    set tran "tran $tmax [num [dict get $tm tend]] 0 $tmax"
    set ctl [list "set num_threads=1"]
    set refs {}
    foreach edge {rise fall} k {r f} {
        lassign [search_ref $model $dut $pins $tm [dict get $s0 load] $k $vdd $edge] net y want
        lappend out "* reference $edge" {*}$net
        dict set refs $want $y
    }
    set k 0
    set tests {}
    foreach s $searches {
        incr k
        lassign [search_lines $model $dut $pins $s $tm $k $vdd] net alter t50 y want
        lappend out "* search [dict get $s tag]" {*}$net
        lassign [search_bracket [dict get $s kind] $tm] lo hi
        lappend ctl "set lo_k$k = [num $lo]" "set hi_k$k = [num $hi]"
        lappend tests [list $k $alter $t50 $y $want [dict get $s tag]]
    }
    # the references: the first run (every search at its bracket's lo)
    set one [list apply {{tests var vdd sw pushout tend} {
        set L {}
        foreach t $tests {
            lassign $t k alter t50 y want
            set L [concat $L [string map [list \$VAR "\$${var}_k$k"] $alter]]
        }
        return $L
    }}]
    set judge [list apply {{tests vdd sw pushout tend refs res} {
        set L {}
        foreach t $tests {
            lassign $t k alter t50 y want
            set r [dict get $refs $want]
            lappend L "let tq_k$k = $t50 + [expr {1 + $pushout}] * \$refd_$want" "set tqv_k$k = \"\$&tq_k$k\"" \
                "meas tran qa_k$k find v($y) at=\$tqv_k$k" "meas tran qe_k$k find v($y) at=[bench::num [expr {$tend - 0.05e-9}]]"
            if {$want} {
                lappend L "let ok_k$k = qa_k$k gt [bench::num [expr {$vdd / 2}]] and qe_k$k gt [bench::num [expr {(1 - $sw) * $vdd}]]"
            } else {
                lappend L "let ok_k$k = qa_k$k lt [bench::num [expr {$vdd / 2}]] and qe_k$k lt [bench::num [expr {$sw * $vdd}]]"
            }
            lappend L {*}[string map [list K $k] $res]
        }
        return $L
    }}]
    set tend [dict get $tm tend]
    lappend ctl {*}[{*}$one $tests lo $vdd $sw $pushout $tend] $tran
    foreach want {1 0} {
        set y [dict get $refs $want]
        lappend ctl "meas tran rt_$want when v($y)=[num [expr {$vdd / 2}]] [expr {$want ? "rise" : "fall"}]=1 td=[num [dict get $tm tc]]" \
            "let refd_$want = rt_$want - [num [dict get $tm tc50]]" "set refd_$want = \"\$&refd_$want\"" "echo BENCH ref$want \$refd_$want"
    }
    lappend ctl {*}[{*}$judge $tests $vdd $sw $pushout $tend $refs {{set l0_kK = "$&ok_kK"}}] "destroy all"
    lappend ctl {*}[{*}$one $tests hi $vdd $sw $pushout $tend] $tran
    lappend ctl {*}[{*}$judge $tests $vdd $sw $pushout $tend $refs {{set h0_kK = "$&ok_kK"}}] "destroy all"
    variable search_rounds
    lappend ctl "repeat $search_rounds"
    foreach t $tests {
        lassign $t k
        lappend ctl "let mid_k$k = (\$lo_k$k + \$hi_k$k) / 2" "set mid_k$k = \"\$&mid_k$k\""
    }
    lappend ctl {*}[{*}$one $tests mid $vdd $sw $pushout $tend] $tran
    lappend ctl {*}[{*}$judge $tests $vdd $sw $pushout $tend $refs {{if ok_kK} {set hi_kK = $mid_kK} else {set lo_kK = $mid_kK} end}] "destroy all" "end"
    foreach t $tests {
        lassign $t k - - - - tag
        lappend ctl "echo BENCH ${tag}_lo \$lo_k$k" "echo BENCH ${tag}_hi \$hi_k$k" \
            "echo BENCH ${tag}_l0 \$l0_k$k" "echo BENCH ${tag}_h0 \$h0_k$k"
    }
    lappend out ".options klu" ".control" {*}$ctl "echo BENCH done 1" "quit" ".endc" ".end"
    return [join $out \n]\n
}

# A search's result from a deck's results: the constraint (s), the midpoint
# of the last failing and the first passing time. A bracket whose ends did
# not fail and pass is a bench error (but a pulse passing at its ramp).
proc bench::search_value {r tag} {
    # a pulse that passes at its bracket's low end (its own ramp, as narrow
    # as a full-swing pulse goes) gives that width, as the Liberty says
    if {[string match mpw_* $tag] && [get $r ${tag}_l0] == 1 && [get $r ${tag}_h0] == 1} {
        return [get $r ${tag}_lo]
    }
    if {[get $r ${tag}_l0] != 0 || [get $r ${tag}_h0] != 1} {
        error "bench: search $tag: its bracket's low end [expr {[get $r ${tag}_l0] ? "passed" : "failed"}], its high end [expr {[get $r ${tag}_h0] ? "passed" : "failed"}]: widen the bracket (search_bracket)"
    }
    expr {([get $r ${tag}_lo] + [get $r ${tag}_hi]) / 2}
}

# --- what the Liberty states ---------------------------------------------------------

# The criterion the Liberty states for its constraints: {pushout fraction
# load F}: every constraint group's violation_delay_degrade_pct (one
# value), the load its header comment gives ("every output loaded with X
# pF"). Missing: an error (a constraint without its criterion).
proc bench::criterion {L cell model} {
    set pct {}
    foreach con [dict get $model constraints] {
        foreach t [lib::groups [lib::pin $L $cell [dict get $con pin]] timing] {
            lappend pct [lib::attr $t violation_delay_degrade_pct ""]
        }
    }
    set pct [lsort -unique $pct]
    if {[llength $pct] != 1 || ![string is double -strict [lindex $pct 0]]} {
        error "liberty: the constraint groups state violation_delay_degrade_pct '[join $pct {', '}]', not one value"
    }
    if {![regexp {every output loaded with ([0-9.eE+-]+) pF} [dict get $L text] -> ld]} {
        error "liberty: the header comment states no load for the constraints ('every output loaded with <x> pF')"
    }
    dict create pushout [expr {[lindex $pct 0] / 100.0}] load [expr {$ld * 1e-12}]
}

# The constraint group of a pin and type.
proc bench::constraint_group {L cell pin type} {
    set g [lmap t [lib::groups [lib::pin $L $cell $pin] timing] {
        expr {[lib::attr $t timing_type ""] eq $type ? $t : [continue]}
    }]
    if {[llength $g] != 1} { error "liberty: [llength $g] $type groups on $pin" }
    lindex $g 0
}
