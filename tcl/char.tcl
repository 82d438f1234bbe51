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
# indices: tech/liberty.tcl; the bench itself: tcl/char/bench.tcl.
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
#   ring      optional {start cell stages n}: the ring a cell with `when` is
#             measured in (spec.yaml codes.trim_bench): the start gate (its
#             first arc input in the ring) and n stages at the same code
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

# The subcircuit's ports. The netlist must be the R+C extraction of the
# cell's layout (fetsize::netlist compares it with that layout's LVS
# netlist: same devices with their diffusion geometry, parasitic R and C);
# a schematic, hand CDL or LVS netlist fed by mistake is refused. A
# subcircuit with no layout of its own (a kit-built stage) needs the
# parasitics of its parts.
proc fetsize::char::ports {path name} {
    set text [::fetsize::read_file $path]
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(\[^\\n\]*)$" $text -> ports]} {
        ::fetsize::fail 0442 "$path has no .subckt $name"
    }
    set dir [::fetsize::netlist::layout_dir $path $name]
    if {$dir eq ""} {
        set d [::fetsize::netlist::parasitics $path]
    } else {
        set d [::fetsize::netlist::diffs $path [::fetsize::netlist::lvs_of $name $dir] $name]
    }
    if {[llength $d]} {
        ::fetsize::fail 0443 "$path: [join $d {; }]: not an R+C extracted netlist"
    }
    return [string trim $ports]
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
    set groups {}
    foreach pin [dict keys [dict get $info arcs]] {
        set conds [expr {[dict exists $info when $pin] ? [states [llength $W]] : [list ""]}]
        foreach cond $conds { lappend groups $pin $cond }
    }
    set n 0
    foreach {pin cond} $groups {
        foreach {slew load m} [sweep s $sub $pin $cond $vdd] {
            lappend pts $pin $cond $slew $load $m
            incr k
        }
        # progress: one line per arc (per condition state) and corner
        puts [format "characterise %s %s: %s->%s%s done (%d/%d, %.0f s)" [dict get $sub name] $corner \
                  $pin [dict get $info output] [expr {$cond eq "" ? "" : " at code $cond ([join $W {, }], LSB first)"}] \
                  [incr n] [expr {[llength $groups] / 2}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
        flush stdout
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
    foreach f [list tcl/char.tcl tcl/char/bench.tcl tcl/views/liberty.tcl tcl/spice.tcl \
                   tech/liberty.tcl tech/corners.tcl cells/$name/$name.tcl] {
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
    # the corners' progress lines are passed on as they come
    variable pending [expr {[llength $jobs] / 3}]
    variable results {}
    variable logs {}
    foreach {corner lib key} $jobs {
        set ch [spawn $name $corner $lib]
        fconfigure $ch -blocking 0 -buffering line
        fileevent $ch readable [list ::fetsize::char::relay $ch $corner]
    }
    if {$pending} { vwait ::fetsize::char::pending_done }
    foreach {corner lib key} $jobs {
        lassign [dict get $results $corner] bad log
        if {$bad || ![file exists $lib]} {
            ::fetsize::fail 0446 "characterisation of $name at $corner failed: [string trim $log]"
        }
        ::fetsize::write_file $lib.key $key
    }
    return $out
}

# A child's lines to stdout as they come; its log and exit kept at its end.
proc fetsize::char::relay {ch corner} {
    variable pending
    variable results
    variable logs
    while {[gets $ch line] >= 0} {
        puts $line
        flush stdout
        dict append logs $corner "$line\n"
    }
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set bad [catch {close $ch} err]
    set log [expr {[dict exists $logs $corner] ? [dict get $logs $corner] : ""}]
    dict set results $corner [list $bad "$log[expr {$bad ? $err : {}}]"]
    if {[incr pending -1] == 0} { set ::fetsize::char::pending_done 1 }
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
