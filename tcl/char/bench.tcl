# The characterisation bench (namespace fetsize::char, see tcl/char.tcl):
# the deck, one edge's two runs, a table sweep per arc and state, leakage
# per input state and the capacitance of pins with no arc, all sent to the
# corner's one ngspice session (fetsize::spice::send).
#
# A subject is {name netlist info ?area?}: a cell, or a kit-built stage.
# A group (fetsize::char::timing) is what a sweep times: from, to, sense,
# side.

# Bench cards: the DUT with every input on a pulse source (altered per
# point), supplies from tech/liberty.tcl pg_pins, a load on each output
# (net out, or out_<pin> with several; load cl, or cl_<pin>).
proc fetsize::char::circuit {sub vdd} {
    set name [dict get $sub name]
    set path [dict get $sub netlist]
    set info [dict get $sub info]
    set lines [list ".include $path" "VDD vdd 0 $vdd"]
    foreach o [data sim options] { lappend lines ".options $o" }
    foreach pin [dict get $info inputs] {
        # a sequential cell's inputs: a second source in series, the
        # pre-cycle of a constraint trial (tcl/char/seq.tcl precondition)
        set lo [expr {[seq $info] ? "pre_$pin" : 0}]
        lappend lines "V$pin in_$pin $lo PULSE(0 0 0 1p 1p 1 2)"
        if {[seq $info]} { lappend lines "V${pin}_pre pre_$pin 0 PULSE(0 0 0 1p 1p 1 2)" }
    }
    set nets {}
    set outs [dict get $info output]
    foreach p [ports $path $name] {
        if {$p in [dict get $info inputs]} {
            lappend nets in_$p
        } elseif {$p in $outs} {
            lappend nets [onet $info $p]
        } elseif {[dict exists [data pg_pins] $p]} {
            lappend nets [data pg_pins $p net]
        } else {
            ::fetsize::fail 0444 "$name port $p is neither an input, an output nor a pg pin"
        }
    }
    lappend lines "XDUT [join $nets] $name"
    foreach o $outs { lappend lines "[load_of $info $o] [onet $info $o] 0 1f" }
    if {[seq $info]} { lappend lines {*}[force_cards $path $name $info] }
    return [join $lines \n]
}

# The load capacitor on an output: CL, or CL_<pin> with several outputs.
proc fetsize::char::load_of {info pin} {
    expr {[llength [dict get $info output]] == 1 ? "CL" : "CL_$pin"}
}

# The alter card that sets an output's load (pF).
proc fetsize::char::load_card {info pin load} {
    return "alter [string tolower [load_of $info $pin]] c=[num [expr {$load * 1e-12}]]"
}

proc fetsize::char::num {x} { format %.6g $x }

# A constant level on an input's pulse source.
proc fetsize::char::hold {pin v} {
    set v [num $v]
    return "alter @v[string tolower $pin]\[pulse\] = \[ $v $v 0 1e-12 1e-12 1 2 \]"
}

# The ramp (ns) of an input transition: full swing over slew / 0.6.
proc fetsize::char::ramp {slew} {
    set th [data thresholds]
    expr {$slew * 100.0 / ([dict get $th slew_upper] - [dict get $th slew_lower])}
}

# The time step bound (ns) for an output edge whose 20-80 transition is tr.
proc fetsize::char::step {tr} {
    set sim [data sim]
    expr {min(max([dict get $sim tmax_frac] * [ramp $tr], [dict get $sim tmax_min]),
              [dict get $sim tmax_max])}
}

# One edge of group g (its input from, its output on bench net `net` with
# load `cl`), from the DC operating point of the input's first level (e 1:
# the input rises, 2: it falls), the output loaded with load (pF), in two
# transients:
#  - energy: the simulator's own step control (chgtol in sim options) up to
#    energy_frac of the input's ramp (the short-circuit current lives there),
#    to hold after the ramp; supply and input charge over the whole run,
#    the output at its end (must have settled), and an estimate of the
#    output's 20-80 transition;
#  - timing: the step bounded by tmax_frac of the output's edge (full swing,
#    edge_trust * the estimate), stopped once the output is stop_pct past
#    its far threshold; 50-50 delay and 20-80 transition. A run whose own
#    edge wants a step smaller by more than step_slack is run again.
# Returns {d t e q s hold step} in s, C and V (hold, step in ns).
proc fetsize::char::edge {sVar g e slew load hold vdd} {
    upvar 1 $sVar s
    set pin [dict get $g from]
    set net [dict get $g net]
    set th [data thresholds]
    set sim [data sim]
    set n 1e-9
    set rp [ramp $slew]
    set t0 [dict get $sim t0]
    set end [expr {$t0 + $rp + $hold}]
    set o [lindex [out_edges [dict get $g sense]] $e-1]
    set in [expr {$e == 1 ? "rise" : "fall"}]
    lassign [expr {$e == 1 ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    set v [string tolower $pin]
    set pct [expr {$vdd / 100.0}]
    set vin  [num [expr {$pct * [dict get $th input]}]]
    set vout [num [expr {$pct * [dict get $th output]}]]
    set vlo  [num [expr {$pct * [dict get $th slew_lower]}]]
    set vhi  [num [expr {$pct * [dict get $th slew_upper]}]]
    set pulse "alter @v$v\[pulse\] = \[ [num $v0] [num $v1] [num [expr {$t0*$n}]] [num [expr {$rp*$n}]] [num [expr {$rp*$n}]] 1 2 \]"
    set L [list $pulse "alter [dict get $g cl] c=[num [expr {$load * 1e-12}]]"]
    set d "meas tran d trig v(in_$v) val=$vin $in=1 targ v($net) val=$vout $o=1"
    set t [expr {$o eq "rise" ? "meas tran t trig v($net) val=$vlo rise=1 targ v($net) val=$vhi rise=1"
                              : "meas tran t trig v($net) val=$vhi fall=1 targ v($net) val=$vlo fall=1"}]
    set he [expr {min(max([dict get $sim energy_frac] * $rp, [dict get $sim energy_min]), [dict get $sim energy_max])}]
    lappend L "tran [num [expr {[dict get $sim tmax_min]*$n}]] [num [expr {($end + $he)*$n}]] 0 [num [expr {$he*$n}]]" \
        $t "meas tran e integ i(vdd) from=0 to=[num [expr {$end*$n}]]" \
        "meas tran q integ i(v$v) from=0 to=[num [expr {$end*$n}]]" \
        "meas tran s find v($net) at=[num [expr {$end*$n}]]" \
        [expr {$o eq "rise" ? "meas tran z when v($net)=[num [expr {$vdd * (1 - [dict get $sim settle_tol])}]] rise=1"
                            : "meas tran z when v($net)=[num [expr {$vdd * [dict get $sim settle_tol]}]] fall=1"}]
    foreach m {t e q s} { lappend L "echo FSR $m \$&$m" }
    lappend L "if length(z) > 0" "echo FSR z \$&z" "end"
    lappend L "destroy all"
    set r [::fetsize::spice::send s $L]
    dict set r hold $hold
    # timing: stop past the far threshold
    set stop [expr {$o eq "rise" ? "v($net) > [num [expr {$pct * ([dict get $th slew_upper] + [dict get $sim stop_pct])}]]"
                                 : "v($net) < [num [expr {$pct * ([dict get $th slew_lower] - [dict get $sim stop_pct])}]]"}]
    set tr [expr {[dict get $sim edge_trust] * [dict get $r t] * 1e9}]
    for {set try 0} {$try < 2} {incr try} {
        set h [step $tr]
        set tstop [expr {$end + $h}]
        set T [::fetsize::spice::send s [list "stop when $stop" \
            "tran [num [expr {$h*$n}]] [num [expr {$tstop*$n}]] 0 [num [expr {$h*$n}]]" \
            $d $t "echo FSR d \$&d" "echo FSR t \$&t" "delete all" "destroy all"]]
        set tr [expr {[dict get $T t] * 1e9}]
        if {$h <= [step $tr] * (1 + [dict get $sim step_slack])} break
    }
    dict set r d [dict get $T d]
    dict set r t [dict get $T t]
    dict set r step $h
    return $r
}

# Whether an edge's output settled to its rail (within settle_tol).
proc fetsize::char::settled {g e r vdd} {
    set final [expr {[lindex [out_edges [dict get $g sense]] $e-1] eq "rise" ? $vdd : 0.0}]
    expr {abs([dict get $r s] - $final) <= [dict get [data sim] settle_tol] * $vdd}
}

# Every table point of group g, its side inputs held (the outputs not timed
# unloaded): both edges (fetsize::char::edge) at each slew and load. At the first
# slew of a load the hold is hold_min + settle_r * load; at the next ones
# hold_floor + settle_k * the time the output took to settle after the
# ramp at the slew before (a slower input settles no later after its ramp);
# times hold_grow while the output has not settled (at most `retries`).
# plan: the two edges of a point, {e sense pre} each (the input's edge
# 1 rise / 2 fall, the sense that gives the output's edge, control lines
# sent before it; "" sense: the group's); by default the input's rise
# and fall. Returns {slew load {d1 t1 e1 q1 d2 ...}} in table order
# (slew-major), 1 and 2 the plan's edges.
proc fetsize::char::sweep {sVar sub g vdd {plan {{1 "" {}} {2 "" {}}}}} {
    upvar 1 $sVar s
    set info [dict get $sub info]
    set sim [data sim]
    set pin [dict get $g from]
    set cond [dict get $g state]
    set what "[dict get $sub name] [dict get $s corner] $pin[expr {$cond eq "" ? "" : " state $cond"}][expr {[multi $info] ? "->[dict get $g to][expr {[dict get $g when] eq "" ? "" : " when [dict get $g when]"}]" : ""}]"
    # the edges' bench names: the output's net and its load
    dict set g net [onet $info [dict get $g to]]
    dict set g cl [string tolower [load_of $info [dict get $g to]]]
    set lines {}
    dict for {p b} [dict get $g side] { lappend lines [hold $p [expr {$b * $vdd}]] }
    if {[seq $info] && [dict get $g type] eq "combinational"} { lappend lines {*}[force_side $info [dict get $g side] $vdd] }
    foreach {o -} [outputs $info] {
        if {$o ne [dict get $g to]} { lappend lines [load_card $info $o 0] }
    }
    ::fetsize::spice::send s $lines
    set got {}
    foreach load [data loads] {
        set hold [expr {[dict get $sim hold_min] + [dict get $sim settle_r] * $load}]
        foreach slew [data slews] {
            set m {}
            set settle 0
            foreach k {1 2} step $plan {
                lassign $step e sense pre
                set ge [expr {$sense eq "" ? $g : [dict replace $g sense $sense]}]
                for {set try 0} {1} {incr try} {
                    if {[llength $pre]} { ::fetsize::spice::send s $pre }
                    set r [edge s $ge $e $slew $load $hold $vdd]
                    if {[settled $ge $e $r $vdd]} break
                    if {$try >= [dict get $sim retries]} {
                        ::fetsize::fail 0445 "$what slew $slew load $load edge $e: output not settled after a hold of $hold ns ([dict get $r s] V): raise hold_min or settle_r in tech/liberty.tcl"
                    }
                    set hold [expr {$hold * [dict get $sim hold_grow]}]
                }
                dict for {q x} $r { dict set m $q$k $x }
                set settle [expr {max($settle, [dict get $r z] * 1e9 - [dict get $sim t0] - [ramp $slew])}]
            }
            dict set got $slew $load $m
            # the next (slower) input settles no later after its ramp
            set hold [expr {[dict get $sim hold_floor] + [dict get $sim settle_k] * $settle}]
        }
    }
    set out {}
    foreach slew [data slews] { foreach load [data loads] { lappend out $slew $load [dict get $got $slew $load] } }
    return $out
}

# Leakage (nW by `when`): every input state, an operating point each.
proc fetsize::char::leakage {sVar info vdd} {
    upvar 1 $sVar s
    set pins [dict get $info inputs]
    set n [llength $pins]
    set out {}
    for {set st 0} {$st < (1 << $n)} {incr st} {
        set L {}
        foreach pin $pins b [state_bits $st $n] { lappend L [hold $pin [expr {$b * $vdd}]] }
        lappend L "op" "let lk = -[num $vdd]*i(vdd)" "echo FSR lk \$&lk" "destroy all"
        set r [::fetsize::spice::send s $L]
        dict set out [when $pins $st] [expr {[dict get $r lk] / [data scale leakage]}]
    }
    return $out
}

# Capacitance (pF {rise fall}) of the pins with no arc: each pin rises and
# falls in turn, every other input at 0, each output loaded as at cap_point
# and checked static (static_tol); a hold of cap_hold after each ramp (the pin's charge
# is in by then), the step bounded by tmax_frac of the ramp.
proc fetsize::char::static_caps {sVar info vdd} {
    upvar 1 $sVar s
    set arcs [arc_pins $info]
    set pins [lmap p [dict get $info inputs] { if {$p in $arcs} continue; set p }]
    if {![llength $pins]} { return {} }
    set sim [data sim]
    set cp [data cap_point]
    set slew [lindex [data slews] [dict get $cp slew]-1]
    set load [lindex [data loads] [dict get $cp load]-1]
    set rp [ramp $slew]
    set hold [dict get $sim cap_hold]
    set h [step $slew]
    set n 1e-9
    set tol [expr {[dict get $sim static_tol] * $vdd}]
    set L [lmap p [dict get $info inputs] { hold $p 0 }]
    set outs [dict keys [outputs $info]]
    foreach o $outs { lappend L [load_card $info $o $load] }
    # measure names: <pin>_s<k>, or <pin>_<out>_s<k> with several outputs
    set tag [lmap o $outs { expr {[llength $outs] == 1 ? "" : "_[string tolower $o]"} }]
    set at [dict get $sim t0]
    set w {}
    foreach p $pins {
        lappend L "alter @v[string tolower $p]\[pulse\] = \[ 0 [num $vdd] [num [expr {$at*$n}]] [num [expr {$rp*$n}]] [num [expr {$rp*$n}]] [num [expr {$hold*$n}]] 1 \]"
        dict set w $p [list $at [expr {$at + $rp + $hold}] [expr {$at + 2 * ($rp + $hold)}]]
        set at [expr {$at + 2 * ($rp + $hold)}]
    }
    lappend L "tran [num [expr {$h*$n}]] [num [expr {($at + $h)*$n}]] 0 [num [expr {$h*$n}]]"
    set ms {}
    dict for {p t} $w {
        set v [string tolower $p]
        foreach e {1 2} from [lrange $t 0 1] to [lrange $t 1 2] {
            lappend L "meas tran ${v}_q$e integ i(v$v) from=[num [expr {$from*$n}]] to=[num [expr {$to*$n}]]"
            lappend ms ${v}_q$e
        }
        foreach o $outs x $tag {
            foreach e {0 1 2} at $t {
                lappend L "meas tran ${v}${x}_s$e find v([onet $info $o]) at=[num [expr {$at*$n}]]"
                lappend ms ${v}${x}_s$e
            }
        }
    }
    foreach m $ms { lappend L "echo FSR $m \$&$m" }
    lappend L "destroy all"
    lappend L {*}[lmap p $pins { hold $p 0 }]
    set r [::fetsize::spice::send s $L]
    set out {}
    foreach p $pins {
        set v [string tolower $p]
        foreach o $outs x $tag {
            set s0 [dict get $r ${v}${x}_s0]
            foreach e {1 2} in {rise fall} {
                if {abs([dict get $r ${v}${x}_s$e] - $s0) > $tol} {
                    ::fetsize::fail 0449 "[dict get $s corner]: [expr {$x eq "" ? "the output" : $o}] moved on $p's $in ([dict get $r ${v}${x}_s$e] V from $s0 V): $p needs an arc"
                }
            }
        }
        foreach e {1 2} in {rise fall} sign {-1 1} {
            dict set out $p $in [expr {$sign * [dict get $r ${v}_q$e] / $vdd / [data scale cap]}]
        }
    }
    return $out
}
