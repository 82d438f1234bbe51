# Timing constraints and pin power of a sequential cell (namespace
# fetsize::char; the bench's state forcing: tcl/char/seq.tcl; numbers:
# tech/liberty.tcl `seq`).
#
# Each constraint entry is found by bisection with a fixed step count over
# a window that its ramps set: a trial passes when the output ends at the
# value the edge must give (within settle_pct of its rail, end_after past
# the limit) and its last 50 % crossing that way comes at most degrade %
# later after the clock's 50 % than the CLK->Q of the table at the same
# clock transition and the constraint load (the data set long before).
# The answer is the window's passing end after the steps (conservative by
# at most one step). Each trial starts with one clock cycle, a flop in use
# (tcl/char/seq.tcl precondition), its stimulus below timed from the
# cycle's end as from t0. The reference needs none: the data set long
# before, CLK->Q after a cycle moves by at most 0.5 ps (ss; tt 0.03).
# Times are 50 % to 50 %:
#   setup_rising  data edge before the clock's rise (rise_constraint: the
#                 data rising); window -(rc + rd)/2 - after .. (rc + rd)/2
#                 + before, rc rd the clock's and the data's full ramps
#   hold_rising   data edge after the clock's rise, the value before it
#                 must be the one taken; window -(rc + rd)/2 - before ..
#                 (rc + rd)/2 + after
#   min_pulse_width  the clock high (rise_constraint: rise to fall, the
#                 slave must take the value) and low (fall_constraint: fall
#                 to rise, the master must take a new value, Q after the
#                 rise); window rc .. rc + long: a pulse narrower than its
#                 own ramp never reaches the rail, so a pulse that passes
#                 at rc gives rc. The larger of Q rising and Q falling.

# A trial at x (ns) of lane (kind setup|hold|high|low, edge rise|fall: the
# data's for setup and hold, the output's for a pulse; sc sd transitions,
# ref {rise d fall d} CLK->Q). Returns {pass 0|1 delay ns|"" end V}.
proc fetsize::char::trial {sVar info lane x vdd} {
    upvar 1 $sVar s
    set q [dict get $lane out]
    set qn [onet $info $q]
    set pin [dict get $lane pin]
    set c [clock_pin $info]
    set sq [data seq]
    set deg [expr {1 + [dict get $sq degrade] / 100.0}]
    set t0 [data sim t0]
    set rc [ramp [dict get $lane sc]]
    set kind [dict get $lane kind]
    lassign [window $lane] lo hi
    set n 1e-9
    set L {}
    set pre {}
    if {$kind in {setup hold}} {
        set rd [ramp [dict get $lane sd]]
        set v0 [expr {[dict get $lane edge] eq "rise" ? 0 : 1}]
        set v1 [expr {!$v0}]
        set n0 [next_state $info [list $pin $v0]]
        set n1 [next_state $info [list $pin $v1]]
        # setup: the new value must be taken; hold: the one before the edge
        lassign [expr {$kind eq "setup" ? [list $n0 $n1] : [list [expr {!$n0}] $n0]}] iq want
        # a flop in use: one clock cycle first, the data at the level of
        # state iq (hold: v1, then v0 before the measured edge)
        if {[dict exists $sq pre wait $kind]} {
            lassign [precondition $info $kind $vdd 0 [expr {$kind eq "hold" ? [list $pin [expr {$v1 - $v0}]] : {}}]] pre t0
        }
        if {$kind eq "setup"} {
            set tc [expr {$t0 + $hi + $rd / 2.0}]
            set td [expr {$tc - $x - $rd / 2.0}]
        } else {
            set tc [expr {$t0 + max($rc / 2.0, $rd / 2.0 - $lo)}]
            set td [expr {$tc + $x - $rd / 2.0}]
        }
        lappend L "alter @v[string tolower $pin]\[pulse\] = \[ [num [expr {$v0 * $vdd}]] [num [expr {$v1 * $vdd}]] [num [expr {$td * $n}]] [num [expr {$rd * $n}]] [num [expr {$rd * $n}]] 1 2 \]"
        set clk "0 [num $vdd] [num [expr {($tc - $rc / 2.0) * $n}]] [num [expr {$rc * $n}]] [num [expr {$rc * $n}]] 1 2"
        set clk0 0
        set qref [expr {[out_of_state $info $q $want] ? "rise" : "fall"}]
        set tend [expr {$tc + $deg * [dict get $lane ref $qref] + [dict get $sq end_after]}]
    } else {
        set w [expr {[dict get $lane edge] eq "rise" ? 1 : 0}]
        lassign [data_for $info $q $w] levels iq
        set want [expr {!$iq}]
        set clk0 [expr {$kind eq "low"}]
        if {[dict exists $sq pre wait $kind]} {
            # the pre-cycle with the data at the levels of state iq
            set pl [lindex [data_for $info $q [out_of_state $info $q $iq]] 0]
            lassign [precondition $info $kind $vdd $clk0 [concat {*}[lmap {p b} $levels { list $p [expr {[dict get $pl $p] - $b}] }]]] pre t0
        }
        foreach {p b} $levels { lappend L [hold $p [expr {$b * $vdd}]] }
        set pw [expr {max($x - $rc, 1e-6)}]
        set t1 [expr {$t0 + $rc / 2.0}]
        lassign [expr {$clk0 ? [list [num $vdd] 0] : [list 0 [num $vdd]]}] a b
        set clk "$a $b [num [expr {$t0 * $n}]] [num [expr {$rc * $n}]] [num [expr {$rc * $n}]] [num [expr {$pw * $n}]] 1"
        set tc [expr {$clk0 ? $t1 + $x : $t1}]
        set qref [dict get $lane edge]
        set tend [expr {$tc + max($deg * [dict get $lane ref $qref], $clk0 ? 0 : $x + $rc / 2.0) + [dict get $sq end_after]}]
    }
    lappend L {*}[force $info $iq $clk0 $vdd [release_at]] {*}$pre
    lappend L "alter @v[string tolower $c]\[pulse\] = \[ $clk \]"
    set h [dict get $sq tmax]
    set vh [num [expr {$vdd * [dict get [data thresholds] output] / 100.0}]]
    set vc [num [expr {$vdd * [dict get [data thresholds] input] / 100.0}]]
    lappend L "tran [num [expr {$h * $n}]] [num [expr {($tend + $h) * $n}]] 0 [num [expr {$h * $n}]]" \
        "meas tran c50 when v(in_[string tolower $c])=$vc rise=LAST" \
        "meas tran q50 when v($qn)=$vh [expr {[out_of_state $info $q $want] ? "rise" : "fall"}]=LAST" \
        "meas tran qe find v($qn) at=[num [expr {$tend * $n}]]" \
        "echo FSR c50 \$&c50" "echo FSR qe \$&qe" "if length(q50) > 0" "echo FSR q50 \$&q50" "end" "destroy all" \
        {*}[expr {[llength $pre] ? [pre_off $info] : {}}]
    set r [::fetsize::spice::send s $L]
    set final [expr {[out_of_state $info $q $want] * $vdd}]
    set ok [expr {abs([dict get $r qe] - $final) <= [dict get $sq settle_pct] / 100.0 * $vdd}]
    set d ""
    if {[dict exists $r q50]} {
        set d [expr {([dict get $r q50] - [dict get $r c50]) * 1e9}]
        if {$d > $deg * [dict get $lane ref $qref]} { set ok 0 }
    } else {
        set ok 0
    }
    return [dict create pass $ok delay $d end [dict get $r qe]]
}

# The search window {lo hi} (ns) of a lane: lo fails, hi passes.
proc fetsize::char::window {lane} {
    set sq [data seq]
    set rc [ramp [dict get $lane sc]]
    switch -- [dict get $lane kind] {
        setup - hold {
            set rd [ramp [dict get $lane sd]]
            set half [expr {($rc + $rd) / 2.0}]
            lassign [expr {[dict get $lane kind] eq "setup" ? [list after before] : [list before after]}] a b
            return [list [expr {-$half - [dict get $sq $a]}] [expr {$half + [dict get $sq $b]}]]
        }
        default { return [list $rc [expr {$rc + [dict get $sq long]}]] }
    }
}

# One entry: bisection, `steps` trials; the window's ends are tried only
# when no trial landed on their side (hi must pass; lo must fail, but a
# pulse that passes at its ramp's width gives that width).
proc fetsize::char::bisect {sVar info lane vdd} {
    upvar 1 $sVar s
    lassign [window $lane] lo hi
    set pass 0
    set fail 0
    for {set i 0} {$i < [dict get [data seq] steps]} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[dict get [trial s $info $lane $mid $vdd] pass]} { set hi $mid; incr pass } else { set lo $mid; incr fail }
    }
    set what "[dict get $s corner] [dict get $lane kind] [dict get $lane edge] at transitions [dict get $lane sc][expr {[dict exists $lane sd] ? "/[dict get $lane sd]" : ""}] ns"
    if {!$pass && ![dict get [trial s $info $lane $hi $vdd] pass]} {
        ::fetsize::fail 0486 "$what: fails at the window's passing end [format %.4f $hi] ns: widen seq before/after/long in tech/liberty.tcl"
    }
    if {!$fail} {
        lassign [window $lane] l0
        if {[dict get [trial s $info $lane $l0 $vdd] pass]} {
            if {[dict get $lane kind] in {high low}} { return $l0 }
            ::fetsize::fail 0486 "$what: passes at the window's failing end [format %.4f $l0] ns: widen seq before/after in tech/liberty.tcl"
        }
    }
    return $hi
}

# A pulse width over the state's two edges it was bisected for (Q rising
# and Q falling): the wider, since a pulse narrower than it loses one.
proc fetsize::char::pulse_width {per_edge} { tcl::mathfunc::max {*}$per_edge }

# Every constraint of the cell: {pin related type tables {rise_constraint
# rows fall_constraint rows}}; setup and hold rows by the clock's
# transition (index_1), entries by the data's (index_2); a pulse width one
# row by the clock's. refs: {clock_transition {rise d fall d}} (ns), the
# CLK->Q at the constraint load.
proc fetsize::char::constraints_run {sVar sub refs vdd} {
    upvar 1 $sVar s
    set info [dict get $sub info]
    set sq [data seq]
    set q [lindex [lmap g [timing $info] { if {[dict get $g type] ne "rising_edge"} continue; dict get $g to }] 0]
    set load [lindex [data loads] [dict get $sq load]-1]
    set L [list [load_card $info $q $load]]
    foreach {o -} [outputs $info] { if {$o ne $q} { lappend L [load_card $info $o $load] } }
    ::fetsize::spice::send s $L
    set ts [dict get $sq transitions]
    set out {}
    foreach con [constraints $info] {
        set type [dict get $con type]
        set pin [dict get $con pin]
        set t0 [clock milliseconds]
        set tabs {}
        foreach tab {rise_constraint fall_constraint} edge {rise fall} high {high low} {
            set rows {}
            foreach sc $ts {
                set lane [dict create pin $pin out $q sc $sc ref [dict get $refs $sc]]
                if {$type eq "min_pulse_width"} {
                    dict set lane kind $high
                    lappend rows [pulse_width [lmap e {rise fall} {
                        bisect s $info [dict replace $lane edge $e] $vdd
                    }]]
                } else {
                    dict set lane kind [expr {$type eq "setup_rising" ? "setup" : "hold"}]
                    dict set lane edge $edge
                    lappend rows [lmap sd $ts { bisect s $info [dict replace $lane sd $sd] $vdd }]
                }
            }
            dict set tabs $tab $rows
        }
        lappend out [dict merge $con [dict create tables $tabs]]
        puts [format "characterise %s %s: %s %s done (%.0f s)" [dict get $sub name] [dict get $s corner] \
                  $pin $type [expr {([clock milliseconds] - $t0) / 1000.0}]]
        flush stdout
    }
    return $out
}

# ---------------------------------------------------------------- pin power

# Supply energy (J) and input charge (C) of one edge of pin (e 1 rises, 2
# falls) at slew, from the operating point after pre, to pin_hold past the
# ramp under the simulator's step control (as fetsize::char::edge's energy
# run); with the output levels at the end {out V ..}.
proc fetsize::char::energy_run {sVar info pin e slew vdd pre} {
    upvar 1 $sVar s
    set sim [data sim]
    set n 1e-9
    set rp [ramp $slew]
    set t0 [dict get $sim t0]
    set end [expr {$t0 + $rp + [dict get [data seq] pin_hold]}]
    lassign [expr {$e == 1 ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    set v [string tolower $pin]
    set he [expr {min(max([dict get $sim energy_frac] * $rp, [dict get $sim energy_min]), [dict get $sim energy_max])}]
    set L $pre
    lappend L "alter @v$v\[pulse\] = \[ [num $v0] [num $v1] [num [expr {$t0*$n}]] [num [expr {$rp*$n}]] [num [expr {$rp*$n}]] 1 2 \]" \
        "tran [num [expr {[dict get $sim tmax_min]*$n}]] [num [expr {($end + $he)*$n}]] 0 [num [expr {$he*$n}]]" \
        "meas tran e integ i(vdd) from=0 to=[num [expr {$end*$n}]]" \
        "meas tran q integ i(v$v) from=0 to=[num [expr {$end*$n}]]" \
        "echo FSR e \$&e" "echo FSR q \$&q"
    foreach {o -} [outputs $info] {
        set m o_[string tolower $o]
        lappend L "meas tran $m find v([onet $info $o]) at=[num [expr {$end*$n}]]" "echo FSR $m \$&$m"
    }
    lappend L "destroy all"
    return [::fetsize::spice::send s $L]
}

# Input pin power and the clock's capacitance:
#   clock   each edge with the data steady at each level and the state the
#           one the edge keeps (the outputs must not move), the mean over
#           the data levels; capacitance: charge into the pin over its edge
#           / VDD at cap_point's transition, the same mean
#   data    (when the clock is high) a data edge with the clock high (the
#           master closed) less the same edge with the clock low (the
#           master following), the outputs at the lightest load: the arc
#           to the element's output, measured with the clock low, plus this
#           is the edge's energy with the clock high
# Returns {pin {rise_power {..} fall_power {..} ?when w? ?cap {rise fall}?}}.
proc fetsize::char::pin_power {sVar info vdd} {
    upvar 1 $sVar s
    set c [clock_pin $info]
    set ds [data_pins $info]
    set cs [lindex [data slews] [dict get [data cap_point] slew]-1]
    set pre [lmap {o -} [outputs $info] { load_card $info $o [lindex [data loads] 0] }]
    set out {}
    set tol [expr {[data sim static_tol] * $vdd}]
    foreach slew [data slews] {
        foreach e {1 2} tab {rise_power fall_power} in {rise fall} {
            set es {}
            set qs {}
            foreach st [states [llength $ds]] {
                set lv [concat {*}[lmap p $ds b [state_bits $st [llength $ds]] { list $p $b }]]
                set iq [next_state $info $lv]
                set L [concat $pre [lmap {p b} $lv { hold $p [expr {$b * $vdd}] }] \
                           [force $info $iq [expr {$e == 2}] $vdd [release_at]]]
                set r [energy_run s $info $c $e $slew $vdd $L]
                foreach g [timing $info] {
                    if {[dict get $g type] ne "rising_edge"} continue
                    set o [dict get $g to]
                    set want [expr {[out_of_state $info $o $iq] * $vdd}]
                    if {abs([dict get $r o_[string tolower $o]] - $want) > $tol} {
                        ::fetsize::fail 0479 "[dict get $s corner]: $o moved on a $c $in with the data steady ($lv): the state forcing does not hold the flop"
                    }
                }
                lappend es [expr {-$vdd * [dict get $r e] / [data scale energy]}]
                lappend qs [expr {($e == 1 ? -1 : 1) * [dict get $r q] / $vdd / [data scale cap]}]
            }
            dict set out $c $tab [concat [expr {[dict exists $out $c $tab] ? [dict get $out $c $tab] : {}}] \
                                      [expr {[tcl::mathop::+ {*}$es] / [llength $es]}]]
            if {$slew == $cs} { dict set out $c cap $in [expr {[tcl::mathop::+ {*}$qs] / [llength $qs]}] }
        }
        foreach p $ds {
            foreach e {1 2} tab {rise_power fall_power} {
                set E {}
                foreach clk {1 0} {
                    set L [concat $pre [list [hold $c [expr {$clk * $vdd}]]] [force $info 0 $clk $vdd]]
                    set r [energy_run s $info $p $e $slew $vdd $L]
                    lappend E [expr {-$vdd * [dict get $r e] / [data scale energy]}]
                }
                dict set out $p $tab [concat [expr {[dict exists $out $p $tab] ? [dict get $out $p $tab] : {}}] \
                                          [expr {[lindex $E 0] - [lindex $E 1]}]]
            }
            dict set out $p when $c
        }
    }
    # the operating points after these: every pin low again
    ::fetsize::spice::send s [lmap p [dict get $info inputs] { hold $p 0 }]
    return $out
}
