# The independent verification bench: plain SPICE decks with .meas, run by
# ngspice, parsed here. It shares no code with the characteriser
# (tcl/char.tcl, tcl/spice.tcl, tcl/views.tcl): only the cell's extracted
# netlist, the models and spec.yaml come in from outside.
# Needs tests/lib.tcl loaded first (spec, and the package for extraction).
namespace eval bench {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $dir .. ..]]
}
source [file join $bench::dir liberty.tcl]
source [file join $bench::dir tolerances.tcl]

# --- corner, netlists --------------------------------------------------------

# A corner from spec.yaml: models section, temperature, supply.
proc bench::corner {name} {
    set c [spec corners $name]
    return [dict create name $name models [dict get $c models] \
                temp [dict get $c temp] vdd [dict get $c vdd]]
}

proc bench::models {} {
    string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [spec models]
}

# The committed cell's R+C netlist of a corner, as the suite rebuilt it from
# source (tests/lib.tcl built); re-extracted if older than any of its sources
# (the cell's generating Tcl, the painter, the template, the tech data).
proc bench::netlist {cell corner} {
    variable root
    set dir [built $cell]
    set f [file join $dir $cell.$corner.rc.spice]
    set srcs [list [file join $root cells $cell $cell.tcl] {*}[glob -directory [file join $root tech] *.tcl] \
                  [file join $root tcl paint.tcl] [file join $root tcl template.tcl]]
    set newest [tcl::mathfunc::max {*}[lmap s $srcs {file mtime $s}]]
    if {![file exists $f] || [file mtime $f] < $newest} {
        fetsize::extract::all $cell {} $dir
    }
    return $f
}

# A view the bench compares with must exist: a clear failure, never a skip.
proc bench::need {f what} {
    if {![file exists $f]} { error "bench: $what [file tail $f] is missing ($f)" }
    return $f
}

proc bench::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc bench::spit {f t} {
    file mkdir [file dirname $f]
    set h [open $f w]; puts -nonewline $h $t; close $h
    return $f
}

# Pins of a subckt, in order.
proc bench::pins {text name} {
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)\$" $text -> p]} {
        error "bench: no .subckt $name"
    }
    return [string toupper [string trim $p]]
}

# The netlist with its subckt renamed, so damaged variants sit in one deck.
proc bench::rename {text from to} {
    regsub -nocase -line "^(\\.subckt\\s+)$from\\M" $text "\\1$to" text
    return $text
}

# --- device edits for damaged copies -------------------------------------------

# Extracted device lines: X<n> d g s b model params. A node's base name drops
# Magic's .tN/.nN suffix.
proc bench::base {node} { regsub {\.[tn][0-9]+$} $node "" }

# Apply cmd to each device line of model type (nfet/pfet) whose gate is pin and
# that touches node (any terminal, by base name); count: how many (all or N).
# cmd gets the word list {name d g s b model ...} and returns the new list.
proc bench::edit {text type pin touch count cmd} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]] && [llength $w] >= 6
            && [string match *__${type}_01v8 [lindex $w 5]]
            && [base [lindex $w 2]] eq $pin
            && $touch in [lmap t [lrange $w 1 4] {base $t}]
            && ($count eq "all" || $n < $count)} {
            incr n
            set line [join [{*}$cmd $w] " "]
        }
        lappend out $line
    }
    if {!$n} { error "bench: no $type device with gate $pin touching $touch" }
    return [join $out \n]
}

# Terminal(s) on node cut off to a fresh dangling node.
proc bench::cut {node w} {
    set i 0
    foreach k {1 3} {
        if {[base [lindex $w $k]] eq $node} { lset w $k cut_[lindex $w 0]_$k }
    }
    return $w
}

proc bench::remodel {model w} { lset w 5 $model; return $w }

# The gates of two devices exchanged: A's nMOS driven by EN and EN's by A.
proc bench::swap_gates {text type a b} {
    set map [list]
    set out {}
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]] && [llength $w] >= 6
            && [string match *__${type}_01v8 [lindex $w 5]]} {
            set g [lindex $w 2]
            if {[base $g] eq $a} { lset w 2 [string replace $g 0 [string length $a]-1 $b] }
            if {[base $g] eq $b} { lset w 2 [string replace $g 0 [string length $b]-1 $a] }
            set line [join $w " "]
        }
        lappend out $line
    }
    return [join $out \n]
}

# --- the vectors -------------------------------------------------------------------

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
    set path [lreverse $path]
    return [lmap s $path {
        set v {}
        for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { lappend v [expr {($s >> $b) & 1}] }
        set v
    }]
}

# --- cases: what each instance in a deck is and measures ---------------------------
# A case is a dict: kind, id, dut (subckt), and its own settings.

proc bench::arc {id dut pin slew load} {
    dict create kind arc id $id dut $dut pin $pin slew $slew load $load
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

# An arc's half period: long enough for the output to settle (checked after
# the run: a window too short is a bench error, not a cell failure).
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

# Netlist, .meas and control lines of one case, and the time it needs.
proc bench::lines_arc {c pins vdd} {
    set id [dict get $c id]
    set t0 1e-9
    set w [window $c]
    set th [thresholds]
    set in in_$id; set y y_$id; set p p_$id
    set map [dict create VGND 0 VNB 0 VPB $p VPWR $p Y $y A oth_$id EN oth_$id]
    dict set map [dict get $c pin] $in
    set net [list [inst Xd_$id [dict get $c dut] $pins $map] \
        [format "Xe_$id $in oth_$id $y $p env_arc tramp=%g cl=%g t0=%g w=%g" \
             [ramp [dict get $c slew]] [dict get $c load] $t0 $w]]
    set vi [expr {[dict get $th in] * $vdd}]
    set vo [expr {[dict get $th out] * $vdd}]
    set vl [expr {[dict get $th lo] * $vdd}]
    set vh [expr {[dict get $th hi] * $vdd}]
    set m {}
    foreach k {1 2} edge {rise fall} from [list $t0 [expr {$t0 + $w}]] {
        set to [expr {$from + $w}]
        lappend m ".meas tran ${id}_d$k trig v($in) val=$vi $edge=1 targ v($y) val=$vo cross=$k" \
            ".meas tran ${id}_s$k trig v($y) val=$vl cross=$k targ v($y) val=$vh cross=$k" \
            ".meas tran ${id}_q$k integ i(v.xe_$id.vp) from=$from to=$to" \
            ".meas tran ${id}_c$k integ i(v.xe_$id.vin) from=$from to=$to" \
            ".meas tran ${id}_v$k find v($y) at=$to"
    }
    lappend m ".meas tran ${id}_v0 find v($y) at=$t0"
    return [dict create net $net meas $m ctl {} tstop [expr {$t0 + 2 * $w}]]
}

proc bench::lines_static {c pins vdd} {
    set id [dict get $c id]
    lassign [dict get $c state] a en
    set map [dict create VGND 0 VNB 0 VPB p_$id VPWR p_$id Y y_$id A a_$id EN en_$id]
    set net [list [inst Xd_$id [dict get $c dut] $pins $map] \
        "Xe_$id a_$id en_$id y_$id p_$id env_static va=$a ven=$en"]
    set ctl {}
    foreach {k v} [list i "i(v.xe_$id.vp)" y "v(y_$id)" ia "i(v.xe_$id.va)" ien "i(v.xe_$id.ven)"] {
        lappend ctl "let ${id}_$k = $v" "echo BENCH ${id}_$k \$&${id}_$k"
    }
    return [dict create net $net meas {} ctl $ctl tstop 0]
}

# Function instances share the vector sources fa/fen (bench::vector_sources).
proc bench::lines_func {c pins vdd samples} {
    set id [dict get $c id]
    set map [dict create VGND 0 VNB 0 VPB p_$id VPWR p_$id Y y_$id A fa EN fen]
    set net [list [inst Xd_$id [dict get $c dut] $pins $map] \
        [format "Xe_$id y_$id p_$id env_func cl=%g rl=%g rh=%g" \
             [dict get $c cl] [dict get $c rl] [dict get $c rh]]]
    set m {}
    set k 0
    foreach t $samples { lappend m ".meas tran ${id}_f[incr k] find v(y_$id) at=$t" }
    return [dict create net $net meas $m ctl {} tstop 0]
}

# PWL sources for the vector walk: each vector held for step, inputs ramping in
# tr; returns {lines samples tstop}, a sample at the end of each vector.
proc bench::vector_sources {vectors step tr vdd} {
    set lines {}
    foreach name {fa fen} b {0 1} {
        set v0 [lindex $vectors 0 $b]
        set pts [list 0 [expr {$v0 * $vdd}]]
        set prev $v0
        set k 0
        foreach v [lrange $vectors 1 end] {
            set t [expr {[incr k] * $step}]
            set x [lindex $v $b]
            if {$x != $prev} {
                lappend pts $t [expr {$prev * $vdd}] [expr {$t + $tr}] [expr {$x * $vdd}]
            }
            set prev $x
        }
        lappend lines "V$name $name 0 PWL([join $pts { }])"
    }
    set samples {}
    for {set k 1} {$k <= [llength $vectors]} {incr k} {
        lappend samples [expr {$k * $step - $tr}]
    }
    return [list $lines $samples [expr {[llength $vectors] * $step}]]
}

# --- decks and runs -------------------------------------------------------------

# The deck of one corner: duts is a dict subckt -> netlist text; vectors and
# step drive the function cases; tmax bounds the time step (1 ps: delays of
# the fastest table point within 0.1%). Returns the deck text.
proc bench::deck {corner duts cases {vectors {}} {step 2e-9} {tmax 1e-12}} {
    variable dir
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set out [list "* independent bench: $corner, [llength $cases] cases" \
        ".lib [models] [dict get $c models]" ".temp [dict get $c temp]" \
        ".param vdd=$vdd" ".include [file join $dir env.sp]"]
    dict for {name text} $duts { lappend out "* --- dut $name" [string trim $text] }
    set tstop 0
    set samples {}
    if {[llength $vectors]} {
        lassign [vector_sources $vectors $step 20e-12 $vdd] src samples tstop
        lappend out {*}$src
    }
    set meas {}
    set ctl {}
    foreach cs $cases {
        set pins [pins [dict get $duts [dict get $cs dut]] [dict get $cs dut]]
        set kind [dict get $cs kind]
        set r [expr {$kind eq "func" ? [lines_func $cs $pins $vdd $samples]
                     : [lines_$kind $cs $pins $vdd]}]
        lappend out "* case [dict get $cs id]" {*}[dict get $r net]
        lappend meas {*}[dict get $r meas]
        lappend ctl {*}[dict get $r ctl]
        set tstop [expr {max($tstop, [dict get $r tstop])}]
    }
    lappend out {*}$meas ".control" "set num_threads=1" "op" {*}$ctl
    if {$tstop > 0} { lappend out [format "tran %g %g 0 %g" $tmax [expr {$tstop + 0.1e-9}] $tmax] }
    lappend out "echo BENCH done 1" "quit" ".endc" ".end"
    return [join $out \n]\n
}

# A run folder of the benches' own: build/<cell>/run/<tag>/ with .spiceinit.
proc bench::run_dir {cell tag} {
    variable root
    set d [file join $root build $cell run $tag]
    file delete -force $d
    file mkdir $d
    spit [file join $d .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    return $d
}

# Run decks (a dict tag -> {dir deck}) at most two at a time, one ngspice session
# each; returns tag -> results (name -> value, lower case).
proc bench::run {jobs} {
    set res [dict create]
    set tags [dict keys $jobs]
    while {[llength $tags]} {
        set batch [lrange $tags 0 1]
        set tags [lrange $tags 2 end]
        set chans {}
        foreach tag $batch {
            lassign [dict get $jobs $tag] d text
            spit [file join $d bench.sp] $text
            set cwd [pwd]; cd $d
            lappend chans $tag [open "|ngspice -b bench.sp >& bench.out" w]
            cd $cwd
        }
        foreach {tag ch} $chans {
            catch {close $ch}
            dict set res $tag [parse [lindex [dict get $jobs $tag] 0]]
        }
    }
    return $res
}

proc bench::parse {d} {
    set out [slurp [file join $d bench.out]]
    set r [dict create]
    foreach line [split $out \n] {
        if {[regexp {^BENCH (\S+) (\S+)} $line -> k v]} {
            dict set r [string tolower $k] $v
        } elseif {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)(\s|$)} $line -> k v]} {
            dict set r $k $v
        }
    }
    if {![dict exists $r done]} {
        error "bench: ngspice did not finish in $d: [lrange [split [string trim $out] \n] end-8 end]"
    }
    return $r
}

proc bench::get {r key} {
    set key [string tolower $key]
    if {![dict exists $r $key]} { error "bench: measurement $key failed (see bench.out)" }
    return [dict get $r $key]
}

# --- figures from results -----------------------------------------------------------

# An arc case's figures, by output edge: cell_rise/fall, rise/fall_transition,
# rise/fall_energy (supply energy of the edge), cin_rise/fall (input charge /
# VDD on the input's edge), and the sense seen.
proc bench::arc_figures {r c vdd} {
    variable settle
    set id [dict get $c id]
    set th [thresholds]
    lassign [lmap k {0 1 2} {get $r ${id}_v$k}] v0 v1 v2
    foreach v [list $v1 $v2] {
        if {min($v, $vdd - $v) > $settle * $vdd} {
            error "bench: $id output not settled ($v V): window too short"
        }
    }
    set out1 [expr {$v1 > $v0 ? "rise" : "fall"}]
    set out2 [expr {$v2 > $v1 ? "rise" : "fall"}]
    set f [dict create out_on_in_rise $out1 out_on_in_fall $out2]
    dict set f sense [expr {$out1 eq "fall" && $out2 eq "rise" ? "negative_unate"
        : $out1 eq "rise" && $out2 eq "fall" ? "positive_unate" : "non_unate"}]
    foreach k {1 2} out [list $out1 $out2] in {rise fall} {
        dict set f cell_$out [get $r ${id}_d$k]
        dict set f ${out}_transition [expr {abs([get $r ${id}_s$k]) / [dict get $th derate]}]
        dict set f ${out}_energy [expr {-$vdd * [get $r ${id}_q$k]}]
        dict set f cin_$in [expr {abs([get $r ${id}_c$k])}]
    }
    dict set f cin_rise [expr {[dict get $f cin_rise] / $vdd}]
    dict set f cin_fall [expr {[dict get $f cin_fall] / $vdd}]
    return $f
}

# Leakage power (W) and output level of a static case.
proc bench::static_figures {r c vdd} {
    set id [dict get $c id]
    dict create leakage [expr {-$vdd * [get $r ${id}_i]}] y [get $r ${id}_y]
}

# A function case's sampled output voltages, one per vector.
proc bench::func_samples {r c n} {
    set out {}
    for {set k 1} {$k <= $n} {incr k} { lappend out [get $r [dict get $c id]_f$k] }
    return $out
}

# Logic level of a voltage at full swing, or "bad" outside the swing limit.
proc bench::level {v vdd} {
    variable swing
    if {$v <= $swing * $vdd} { return 0 }
    if {$v >= (1 - $swing) * $vdd} { return 1 }
    return bad
}

# --- comparison --------------------------------------------------------------------------

# Does the Liberty value lib match the bench value sim for an entry of kind?
proc bench::within {kind lib sim} {
    variable tol
    set t [dict get $tol $kind]
    expr {abs($lib - $sim) <= max([dict get $t rel] * abs($lib), [dict get $t abs])}
}

# A value of an entry kind in the unit people read it in.
proc bench::fmt {kind v} {
    lassign [dict get {delay {1e-12 ps} transition {1e-12 ps} energy {1e-15 fJ}
        leakage {1e-12 pW} capacitance {1e-15 fF} area {1 um2}} $kind] u name
    format "%.4g %s" [expr {$v / $u}] $name
}

# Compare; error "mismatch: ..." on a miss, else an ok line.
proc bench::compare {kind what lib sim} {
    set msg "$what: liberty [fmt $kind $lib], bench [fmt $kind $sim]"
    if {![within $kind $lib $sim]} { error "mismatch: $msg" }
    return $msg
}

# The Liberty values just past the tolerance (must fail) and just inside
# (must pass), on each side of the bench value sim: {fail_hi fail_lo pass_hi pass_lo}.
proc bench::just_past {kind sim} {
    variable tol
    set rel [dict get $tol $kind rel]
    set abs [dict get $tol $kind abs]
    set hi [expr {max($sim + $abs, $sim > 0 ? $sim / (1 - $rel) : $sim / (1 + $rel))}]
    set lo [expr {min($sim - $abs, $sim > 0 ? $sim / (1 + $rel) : $sim / (1 - $rel))}]
    set e [expr {0.1 * min($hi - $sim, $sim - $lo)}]
    list [expr {$hi + $e}] [expr {$lo - $e}] [expr {$hi - $e}] [expr {$lo + $e}]
}

# --- the Verilog model ---------------------------------------------------------------------

# Y of the committed Verilog model for each vector, from Icarus: each vector
# held for step ns, Y sampled at the end of it.
proc bench::verilog_expect {vfile module vectors step_ns run} {
    need $vfile "Verilog model"
    set tb [list "`timescale 1ns/1ps" "module bench_tb;" "reg A, EN;" "wire Y;" \
        "$module dut (.A(A), .EN(EN), .Y(Y));" "initial begin"]
    foreach v $vectors {
        lassign $v a en
        lappend tb "  A = 1'b$a; EN = 1'b$en; #$step_ns \$display(\"VEC %b %b %b\", A, EN, Y);"
    }
    lappend tb "  \$finish;" "end" "endmodule"
    spit [file join $run bench_tb.v] [join $tb \n]\n
    set sim [file join $run bench_tb.vvp]
    exec iverilog -g2012 -o $sim [file join $run bench_tb.v] $vfile 2>@1
    set out [exec vvp -n $sim]
    set ys {}
    foreach line [split $out \n] {
        if {[regexp {^VEC (\S) (\S) (\S)} $line -> a en y]} { lappend ys $y }
    }
    if {[llength $ys] != [llength $vectors]} { error "bench: Verilog run gave [llength $ys] vectors: $out" }
    return $ys
}
