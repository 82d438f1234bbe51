# Characterisation: NLDM tables, pin capacitance and leakage of a cell from
# its R+C extracted netlist, one ngspice session per corner with every table
# point inside it, driven a block at a time (fetsize::spice::send), so each
# run's step and hold come from what the runs before it measured.
#
# Each edge of an arc (its input rising, then falling; the side inputs held
# at their non-controlling values, for a `when` arc the condition pins at
# the state's levels) starts from the DC operating point of the input's
# first level and is simulated twice (fetsize::char::edge): for supply
# energy and input charge under the simulator's own step control to the end
# of a hold, where the output must have settled; for delay (50/50) and
# transition (20-80) with the step bounded by a fraction of the output's
# own edge, stopped once past the far threshold. Stimulus, thresholds and
# indices: tech/liberty.tcl.
#
# The cell's `info` dict (cells/<cell>/<cell>.tcl) is all the characteriser
# and the views know of its logic:
#   function  Liberty function of the output ("!(A&EN)", "!A")
#   inputs    input pins, in the order of leakage states (first = MSB)
#   output    the output pin
#   arcs      {pin {side value ...} ...}: one arc per pin to the output, its
#             side inputs held at these non-controlling values
#   sense     timing sense of every arc (negative_unate, positive_unate)
#   when      optional {pin {c0 c1 ..}}: the arc from pin has one timing
#             group per state of the condition pins c0.. (c0 the LSB: code
#             k = sum(ci * 2^i)), written MSB first as Liberty `when`
#             "!T3&!T2&T1&T0" and as `sdf_cond` / Verilog `if`
#             "T3==1'b0 && T2==1'b0 && T1==1'b1 && T0==1'b1"; plus a default
#             group (no when) equal to the slowest state's. Condition pins
#             change no logic value and need no arc.
#   widths    {nfet key pfet key}: _defaults key of each type's finger width
#   peers     {kit_cell pin ...}: kit cells the datasheet sets beside it
#   kit_stage optional {kit_cell {kit_pin pin ...} ...}: the same function
#             built from kit cells, extracted from the kit's layout (views/kit)
#
# Pin capacitance: charge into the pin over its edge / VDD at
# tech/liberty.tcl's cap_point; for an arc's input while that arc switches
# (Miller charge included; with `when`, the largest over the states), for a
# pin with no arc with the output static (every other input at 0).
#
namespace eval fetsize::char {
    variable defined {}
}

proc fetsize::char::define {name info} {
    variable defined
    conds $info
    dict set defined $name $info
}

# tech/liberty.tcl (loaded by fetsize::tech).
proc fetsize::char::data {args} {
    return [dict get [::fetsize::tech liberty] {*}$args]
}

# The cell's logic: the `info` dict of its own file, cells/<name>/<name>.tcl,
# checked; or one given by fetsize::char::define (a cell with no folder: a
# kit-built stage, tests' synthetic cells).
proc fetsize::char::cell {name} {
    variable defined
    if {[dict exists $defined $name]} { return [dict get $defined $name] }
    ::fetsize::extract::load_cell $name
    if {![info exists ::${name}::info]} {
        ::fetsize::fail 0441 "cells/$name/$name.tcl has no 'info' dict (function, inputs, output, arcs)"
    }
    set info [set ::${name}::info]
    conds $info
    return $info
}

# The condition pins (LSB first) shared by every arc with `when`, or {}.
# Condition pins are inputs with no arc and are no arc's side input.
proc fetsize::char::conds {info} {
    if {![dict exists $info when]} { return {} }
    set W {}
    dict for {pin ps} [dict get $info when] {
        if {![dict exists $info arcs $pin]} {
            ::fetsize::fail 0448 "when: $pin has no arc"
        }
        if {$W ne "" && $ps ne $W} {
            ::fetsize::fail 0448 "when: arcs condition on different pins ($W, $ps)"
        }
        set W $ps
    }
    foreach p $W {
        if {$p ni [dict get $info inputs] || [dict exists $info arcs $p]} {
            ::fetsize::fail 0448 "when: condition pin $p is not an input without an arc"
        }
    }
    dict for {pin side} [dict get $info arcs] {
        if {[dict exists $info when $pin]} {
            foreach {q v} $side {
                if {$q in $W} { ::fetsize::fail 0448 "when: $q is both a side input and a condition of $pin" }
            }
        }
    }
    return $W
}

# Liberty `when` of a condition state (MSB first): "!T3&!T2&T1&T0".
proc fetsize::char::cond_when {W s} {
    join [lmap p [lreverse $W] b [lreverse [lsb_bits $s [llength $W]]] {
        expr {$b ? $p : "!$p"}
    }] &
}

# sdf_cond and the Verilog specify condition of a state, the same string:
# "T3==1'b0 && T2==1'b0 && T1==1'b1 && T0==1'b1".
proc fetsize::char::cond_sdf {W s} {
    join [lmap p [lreverse $W] b [lreverse [lsb_bits $s [llength $W]]] {
        string cat $p "==1'b$b"
    }] " && "
}

# Bits of s, LSB first.
proc fetsize::char::lsb_bits {s n} {
    set b {}
    for {set i 0} {$i < $n} {incr i} { lappend b [expr {($s >> $i) & 1}] }
    return $b
}

# The corner's R+C netlist, extracted first when missing or older than the
# cell's generating Tcl.
proc fetsize::char::netlist {name corner} {
    set path [::fetsize::build_dir $name $name.$corner.rc.spice]
    set src [file join [::fetsize::cell_dir $name] $name.tcl]
    if {![file exists $path] || [file mtime $path] < [file mtime $src]} {
        ::fetsize::extract::all $name
    }
    return $path
}

# The subcircuit's ports. A netlist without both R and C elements is not a
# post-layout one (a schematic or LVS netlist fed by mistake): refused.
proc fetsize::char::ports {path name} {
    set text [::fetsize::read_file $path]
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(\[^\\n\]*)$" $text -> ports]} {
        ::fetsize::fail 0442 "$path has no .subckt $name"
    }
    set nr [regexp -all -nocase -line {^R\S*\s} $text]
    set nc [regexp -all -nocase -line {^C\S*\s} $text]
    if {!$nr || !$nc} {
        ::fetsize::fail 0443 "$path has $nr resistors and $nc capacitors: not an R+C extracted netlist"
    }
    return [string trim $ports]
}

# ---------------------------------------------------------------- the deck
# A subject is {name netlist info ?area?}: a cell, or a kit-built stage.

# Bench cards: the DUT with every input on a pulse source (altered per
# point), supplies from tech/liberty.tcl pg_pins, a load on the output.
proc fetsize::char::circuit {sub vdd} {
    set name [dict get $sub name]
    set path [dict get $sub netlist]
    set info [dict get $sub info]
    set lines [list ".include $path" "VDD vdd 0 $vdd"]
    foreach o [data sim options] { lappend lines ".options $o" }
    foreach pin [dict get $info inputs] {
        lappend lines "V$pin in_$pin 0 PULSE(0 0 0 1p 1p 1 2)"
    }
    set nets {}
    foreach p [ports $path $name] {
        if {$p in [dict get $info inputs]} {
            lappend nets in_$p
        } elseif {$p eq [dict get $info output]} {
            lappend nets out
        } elseif {[dict exists [data pg_pins] $p]} {
            lappend nets [data pg_pins $p net]
        } else {
            ::fetsize::fail 0444 "$name port $p is neither an input, the output nor a pg pin"
        }
    }
    lappend lines "XDUT [join $nets] $name" "CL out 0 1f"
    return [join $lines \n]
}

proc fetsize::char::num {x} { format %.6g $x }

# A constant level on an input's pulse source.
proc fetsize::char::hold {pin v} {
    set v [num $v]
    return "alter @v[string tolower $pin]\[pulse\] = \[ $v $v 0 1e-12 1e-12 1 2 \]"
}

# The levels (0/1) every input but pin holds for the arc from pin in
# condition state cond: its side inputs, the condition pins, others 0.
proc fetsize::char::levels {info pin cond} {
    set W [conds $info]
    set out {}
    foreach p [dict get $info inputs] {
        if {$p eq $pin} continue
        if {[dict exists $info arcs $pin $p]} {
            dict set out $p [dict get $info arcs $pin $p]
        } elseif {$p in $W && $cond ne ""} {
            dict set out $p [lindex [lsb_bits $cond [llength $W]] [lsearch $W $p]]
        } else {
            dict set out $p 0
        }
    }
    return $out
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

# The output edges of an input rise and fall, by the arc's sense.
proc fetsize::char::out_edges {info} {
    expr {[dict get $info sense] eq "negative_unate" ? {fall rise} : {rise fall}}
}

# One edge of the arc from pin, from the DC operating point of the input's
# first level (e 1: the input rises, 2: it falls), the output loaded with
# load (pF), in two transients:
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
proc fetsize::char::edge {sVar info pin e slew load hold vdd} {
    upvar 1 $sVar s
    set th [data thresholds]
    set sim [data sim]
    set n 1e-9
    set rp [ramp $slew]
    set t0 [dict get $sim t0]
    set end [expr {$t0 + $rp + $hold}]
    set o [lindex [out_edges $info] $e-1]
    set in [expr {$e == 1 ? "rise" : "fall"}]
    lassign [expr {$e == 1 ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    set v [string tolower $pin]
    set pct [expr {$vdd / 100.0}]
    set vin  [num [expr {$pct * [dict get $th input]}]]
    set vout [num [expr {$pct * [dict get $th output]}]]
    set vlo  [num [expr {$pct * [dict get $th slew_lower]}]]
    set vhi  [num [expr {$pct * [dict get $th slew_upper]}]]
    set pulse "alter @v$v\[pulse\] = \[ [num $v0] [num $v1] [num [expr {$t0*$n}]] [num [expr {$rp*$n}]] [num [expr {$rp*$n}]] 1 2 \]"
    set L [list $pulse "alter cl c=[num [expr {$load * 1e-12}]]"]
    set d "meas tran d trig v(in_$v) val=$vin $in=1 targ v(out) val=$vout $o=1"
    set t [expr {$o eq "rise" ? "meas tran t trig v(out) val=$vlo rise=1 targ v(out) val=$vhi rise=1"
                              : "meas tran t trig v(out) val=$vhi fall=1 targ v(out) val=$vlo fall=1"}]
    set he [expr {min(max([dict get $sim energy_frac] * $rp, [dict get $sim energy_min]), [dict get $sim energy_max])}]
    lappend L "tran [num [expr {[dict get $sim tmax_min]*$n}]] [num [expr {($end + $he)*$n}]] 0 [num [expr {$he*$n}]]" \
        $t "meas tran e integ i(vdd) from=0 to=[num [expr {$end*$n}]]" \
        "meas tran q integ i(v$v) from=0 to=[num [expr {$end*$n}]]" \
        "meas tran s find v(out) at=[num [expr {$end*$n}]]" \
        [expr {$o eq "rise" ? "meas tran z when v(out)=[num [expr {$vdd * (1 - [dict get $sim settle_tol])}]] rise=1"
                            : "meas tran z when v(out)=[num [expr {$vdd * [dict get $sim settle_tol]}]] fall=1"}]
    foreach m {t e q s} { lappend L "echo FSR $m \$&$m" }
    lappend L "if length(z) > 0" "echo FSR z \$&z" "end"
    lappend L "destroy all"
    set r [::fetsize::spice::send s $L]
    dict set r hold $hold
    # timing: stop past the far threshold
    set stop [expr {$o eq "rise" ? "v(out) > [num [expr {$pct * ([dict get $th slew_upper] + [dict get $sim stop_pct])}]]"
                                 : "v(out) < [num [expr {$pct * ([dict get $th slew_lower] - [dict get $sim stop_pct])}]]"}]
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
proc fetsize::char::settled {info e r vdd} {
    set final [expr {[lindex [out_edges $info] $e-1] eq "rise" ? $vdd : 0.0}]
    expr {abs([dict get $r s] - $final) <= [dict get [data sim] settle_tol] * $vdd}
}

# Every table point of the arc from pin in condition state cond ("" none):
# both edges (fetsize::char::edge) at each slew and load. At the first
# slew of a load the hold is hold_min + settle_r * load; at the next ones
# hold_floor + settle_k * the time the output took to settle after the
# ramp at the slew before (a slower input settles no later after its ramp);
# times hold_grow while the output has not settled (at most `retries`).
# Returns {slew load {d1 t1 e1 q1 d2 ...}} in table order (slew-major).
proc fetsize::char::sweep {sVar sub pin cond vdd} {
    upvar 1 $sVar s
    set info [dict get $sub info]
    set sim [data sim]
    set what "[dict get $sub name] [dict get $s corner] $pin[expr {$cond eq "" ? "" : " state $cond"}]"
    set lines {}
    dict for {p b} [levels $info $pin $cond] { lappend lines [hold $p [expr {$b * $vdd}]] }
    ::fetsize::spice::send s $lines
    set got {}
    foreach load [data loads] {
        set hold [expr {[dict get $sim hold_min] + [dict get $sim settle_r] * $load}]
        foreach slew [data slews] {
            set m {}
            set settle 0
            foreach e {1 2} {
                for {set try 0} {1} {incr try} {
                    set r [edge s $info $pin $e $slew $load $hold $vdd]
                    if {[settled $info $e $r $vdd]} break
                    if {$try >= [dict get $sim retries]} {
                        ::fetsize::fail 0445 "$what slew $slew load $load edge $e: output not settled after a hold of $hold ns ([dict get $r s] V): raise hold_min or settle_r in tech/liberty.tcl"
                    }
                    set hold [expr {$hold * [dict get $sim hold_grow]}]
                }
                dict for {k x} $r { dict set m $k$e $x }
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
# falls in turn, every other input at 0, the output loaded as at cap_point
# and checked static; the simulator's own step control (a charge).
proc fetsize::char::static_caps {sVar info vdd} {
    upvar 1 $sVar s
    set pins [lmap p [dict get $info inputs] { if {[dict exists $info arcs $p]} continue; set p }]
    if {![llength $pins]} { return {} }
    set sim [data sim]
    set cp [data cap_point]
    set slew [lindex [data slews] [dict get $cp slew]-1]
    set load [lindex [data loads] [dict get $cp load]-1]
    set rp [ramp $slew]
    set hold [expr {[dict get $sim hold_min] + [dict get $sim settle_r] * $load}]
    set h [dict get $sim energy_max]
    set n 1e-9
    set tol [expr {[dict get $sim settle_tol] * $vdd}]
    set L [lmap p [dict get $info inputs] { hold $p 0 }]
    lappend L "alter cl c=[num [expr {$load * 1e-12}]]"
    set at [dict get $sim t0]
    set w {}
    foreach p $pins {
        lappend L "alter @v[string tolower $p]\[pulse\] = \[ 0 [num $vdd] [num [expr {$at*$n}]] [num [expr {$rp*$n}]] [num [expr {$rp*$n}]] [num [expr {$hold*$n}]] 1 \]"
        dict set w $p [list $at [expr {$at + $rp + $hold}] [expr {$at + 2 * ($rp + $hold)}]]
        set at [expr {$at + 2 * ($rp + $hold)}]
    }
    lappend L "tran [num [expr {[dict get $sim tmax_min]*$n}]] [num [expr {($at + $h)*$n}]] 0 [num [expr {$h*$n}]]"
    set ms {}
    dict for {p t} $w {
        set v [string tolower $p]
        foreach e {1 2} from [lrange $t 0 1] to [lrange $t 1 2] {
            lappend L "meas tran ${v}_q$e integ i(v$v) from=[num [expr {$from*$n}]] to=[num [expr {$to*$n}]]"
            lappend ms ${v}_q$e
        }
        foreach e {0 1 2} at $t {
            lappend L "meas tran ${v}_s$e find v(out) at=[num [expr {$at*$n}]]"
            lappend ms ${v}_s$e
        }
    }
    foreach m $ms { lappend L "echo FSR $m \$&$m" }
    lappend L "destroy all"
    lappend L {*}[lmap p $pins { hold $p 0 }]
    set r [::fetsize::spice::send s $L]
    set out {}
    foreach p $pins {
        set v [string tolower $p]
        set s0 [dict get $r ${v}_s0]
        foreach e {1 2} in {rise fall} sign {-1 1} {
            if {abs([dict get $r ${v}_s$e] - $s0) > $tol} {
                ::fetsize::fail 0449 "[dict get $s corner]: the output moved on $p's $in ([dict get $r ${v}_s$e] V from $s0 V): $p needs an arc"
            }
            dict set out $p $in [expr {$sign * [dict get $r ${v}_q$e] / $vdd / [data scale cap]}]
        }
    }
    return $out
}

# Bits of state s, first input most significant.
proc fetsize::char::state_bits {s n} {
    set b {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend b [expr {($s >> $i) & 1}] }
    return $b
}

# Liberty `when` of state s: "!A&EN" style.
proc fetsize::char::when {pins s} {
    set terms {}
    foreach pin $pins b [state_bits $s [llength $pins]] {
        lappend terms [expr {$b ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# ---------------------------------------------------------------- run

# Characterise one corner in one ngspice session. Returns the result dict:
# corner vdd temp slews loads info leakage {when nW} caps {pin {rise fall}}
# timing {pin {cond {cell_rise rows ...}}} (cond "" or a condition state),
# default {pin state} (the slowest state of an arc with `when`),
# seconds points timepoints netlist.
proc fetsize::char::corner {name corner dir} {
    set sub [dict create name $name netlist [netlist $name $corner] info [cell $name]]
    return [run $sub $corner $dir]
}

proc fetsize::char::run {sub corner dir} {
    set t0 [clock milliseconds]
    set vdd [::fetsize::spice::corner $corner vdd]
    set info [dict get $sub info]
    set W [conds $info]
    set s [::fetsize::spice::start $dir $corner [circuit $sub $vdd] char]
    ::fetsize::spice::send s [list "save in_[join [dict get $info inputs] { in_}] out vdd#branch [join [lmap p [dict get $info inputs] {string cat v$p#branch}]]"]
    set r [dict create corner $corner vdd $vdd temp [::fetsize::spice::corner $corner temp] \
               slews [data slews] loads [data loads] info $info]
    dict set r leakage [leakage s $info $vdd]
    set k 0
    set pts {}
    foreach pin [dict keys [dict get $info arcs]] {
        set conds [expr {[dict exists $info when $pin] ? [states [llength $W]] : [list ""]}]
        foreach cond $conds {
            foreach {slew load m} [sweep s $sub $pin $cond $vdd] {
                lappend pts $pin $cond $slew $load $m
                incr k
            }
        }
    }
    dict set r caps [static_caps s $info $vdd]
    ::fetsize::spice::send s {"rusage all"}
    set log [::fetsize::read_file [file join $dir char.log]]
    ::fetsize::spice::stop s
    set r [tables $sub $r $pts]
    dict set r seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set r points $k
    set tp 0
    foreach {- v} [regexp -all -inline -line {^Transient timepoints = (\d+)} $log] { set tp [expr {max($tp, $v)}] }
    dict set r timepoints $tp
    dict set r netlist [dict get $sub netlist]
    if {[dict exists $sub area]} { dict set r area [dict get $sub area] }
    return $r
}

proc fetsize::char::states {n} {
    set out {}
    for {set s 0} {$s < (1 << $n)} {incr s} { lappend out $s }
    return $out
}

# Measures to Liberty quantities (ns, pF, pJ): tables, and the arcs' pin caps.
proc fetsize::char::tables {sub r pts} {
    set info [dict get $sub info]
    set sc [data scale]
    set vdd [dict get $r vdd]
    lassign [out_edges $info] out1 out2
    set cap [data cap_point]
    set cs [lindex [data slews] [dict get $cap slew]-1]
    set cl [lindex [data loads] [dict get $cap load]-1]
    set tab [dict create]
    foreach {pin cond slew load m} $pts {
        set half [expr {$load * $vdd * $vdd / 2.0}]   ;# pF * V^2 = pJ
        foreach e {1 2} o [list $out1 $out2] {
            dict lappend tab [list $pin $cond cell_$o] [expr {[dict get $m d$e] / [dict get $sc time]}]
            dict lappend tab [list $pin $cond ${o}_transition] [expr {[dict get $m t$e] / [dict get $sc time]}]
            set energy [expr {-$vdd * [dict get $m e$e] / [dict get $sc energy]}]
            dict lappend tab [list $pin $cond ${o}_power] [expr {$energy - $half}]
            if {$slew == $cs && $load == $cl} {
                # charge into the pin on its rise, back out on its fall;
                # over the condition states, the largest
                set in [expr {$e == 1 ? "rise" : "fall"}]
                set sign [expr {$e == 1 ? -1 : 1}]
                set q [expr {$sign * [dict get $m q$e] / $vdd / [dict get $sc cap]}]
                if {![dict exists $r caps $pin $in] || $q > [dict get $r caps $pin $in]} {
                    dict set r caps $pin $in $q
                }
            }
        }
    }
    # flat lists (slew-major) to rows of the load index
    set nl [llength [data loads]]
    dict for {pq flat} $tab {
        set rows {}
        for {set i 0} {$i < [llength $flat]} {incr i $nl} {
            lappend rows [lrange $flat $i [expr {$i + $nl - 1}]]
        }
        dict set r timing {*}$pq $rows
    }
    # the default group of an arc with `when`: its slowest state (largest
    # cell_rise + cell_fall summed over the table)
    dict for {pin byc} [dict get $r timing] {
        if {![dict exists $info when $pin]} continue
        set best ""
        dict for {c t} $byc {
            set sum [tcl::mathop::+ {*}[concat {*}[dict get $t cell_rise] {*}[dict get $t cell_fall]]]
            if {$best eq "" || $sum > $bsum} { set best $c; set bsum $sum }
        }
        dict set r default $pin $best
    }
    return $r
}

# ---------------------------------------------------------------- cache

# Cache key of a corner's Liberty: the netlist's elements (names stripped
# and sorted: Magic numbers them in a different order each run) and the
# code and data that shape the result (the generator gives the area).
proc fetsize::char::key {name corner} {
    set root $::fetsize::root
    set lines [lmap l [split [::fetsize::read_file [netlist $name $corner]] \n] {
        if {[string match {\**} $l] || $l eq ""} continue
        lrange $l 1 end
    }]
    set text [join [lsort $lines] \n]
    foreach f [list tcl/char.tcl tcl/views/liberty.tcl tcl/spice.tcl tech/liberty.tcl tech/corners.tcl \
                   cells/$name/$name.tcl] {
        append text [::fetsize::read_file [file join $root $f]]
    }
    append text [::fetsize::spice::models $corner]
    return [format %08x [zlib crc32 $text]]
}

# The regenerated Liberty of each corner under build/<cell>/char/, made
# only when missing or stale (cache key), the stale corners in parallel, one
# tclsh and one ngspice each. Returns {corner path ...}.
proc fetsize::char::libraries {name {corners ""} {force 0}} {
    if {$corners eq ""} { set corners [::fetsize::corners 1] }
    set dir [::fetsize::build_dir $name char]
    file mkdir $dir
    set out {}
    set jobs {}
    foreach corner $corners {
        set lib [file join $dir $name.$corner.lib]
        set key [key $name $corner]
        dict set out $corner $lib
        if {!$force && [file exists $lib] && [file exists $lib.key]
            && [::fetsize::read_file $lib.key] eq $key} continue
        file delete -force $lib $lib.key
        lappend jobs $corner $lib $key
    }
    foreach {corner lib key} $jobs {
        dict set chans $corner [spawn $name $corner $lib]
    }
    foreach {corner lib key} $jobs {
        set ch [dict get $chans $corner]
        set log [read $ch]
        if {[catch {close $ch} err] || ![file exists $lib]} {
            ::fetsize::fail 0446 "characterisation of $name at $corner failed: [string trim $log] $err"
        }
        puts [string trimright $log]
        ::fetsize::write_file $lib.key $key
    }
    return $out
}

# One corner in a child tclsh: characterise, write the Liberty.
proc fetsize::char::spawn {name corner lib} {
    set script [string map [list @TCL@ [file join $::fetsize::root tcl] @CELL@ $name \
                                @CORNER@ $corner @LIB@ $lib] {
        lappend auto_path @TCL@
        package require fetsize
        if {[catch {
            set dir [fetsize::run_dir @CELL@ char_@CORNER@]
            set r [fetsize::char::corner @CELL@ @CORNER@ $dir]
            fetsize::write_file @LIB@ [fetsize::views::liberty @CELL@ $r]
            puts "characterised @CELL@ @CORNER@: [dict get $r points] points x 2 edges, [dict get $r timepoints] time points, in [format %.1f [dict get $r seconds]] s"
        } msg]} { puts stderr $msg; exit 1 }
    }]
    return [open |[list [info nameofexecutable] << $script 2>@1] r]
}
