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
#   function  Liberty function of the output ("!(A&EN)", "!A"); with
#             several outputs, one per output {FO "(IN&S)" RO ...}
#   inputs    input pins, in the order of leakage states (first = MSB)
#   output    the output pin, or the output pins {FO RO}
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
#   timing    in place of arcs, sense and when (several outputs): a timing
#             group per record {from to side when sense} (tcl/char/info.tcl);
#             a sequential cell's clock arc {from CLK to Q type rising_edge}
#   ff, constraints  a sequential cell (tcl/char/ff.tcl): the Liberty ff
#             group, setup_rising / hold_rising / min_pulse_width; measured
#             by tcl/char/seq.tcl and constraint.tcl in the same session
#   widths    {nfet key pfet key}: _defaults key of each type's finger width
#   peers     {kit_cell pin ...}: kit cells the datasheet sets beside it
#   kit_stage optional {kit_cell {kit_pin pin ...} ...}: the same function
#             built from kit cells, extracted from the kit's layout (views/kit)
#   ring      optional {start cell stages n}: the ring a cell with `when` is
#             measured in (spec.yaml codes.trim_bench): the start gate (its
#             first arc input in the ring) and n stages at the same code
# Both forms come to every consumer as one list of timing groups
# (fetsize::char::timing) and the outputs with their functions
# (fetsize::char::outputs).
#
# Pin capacitance: charge into the pin over its edge / VDD at
# tech/liberty.tcl's cap_point; for an arc's input while that arc switches
# (Miller charge included; over several groups from the pin, the largest),
# for a pin with no arc with the outputs static (every other input at 0).
# With several outputs, the one timed is loaded and the others are not.
#
namespace eval fetsize::char {
    variable defined {}
}

proc fetsize::char::define {name info} {
    variable defined
    check $info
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
        ::fetsize::fail 0441 "cells/$name/$name.tcl has no 'info' dict (function, inputs, output, arcs or timing)"
    }
    set info [set ::${name}::info]
    check $info
    return $info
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

# ---------------------------------------------------------------- run

# Characterise one corner in one ngspice session. Returns the result dict:
# corner vdd temp slews loads info leakage {when nW} caps {pin {rise fall}}
# groups (fetsize::char::timing's records in order, each with `tables`
# {cell_rise rows ...}: a default's from its members), seconds points
# timepoints netlist; a sequential cell's also constraints (its info's,
# each with `tables` {rise_constraint rows fall_constraint rows}) and
# pin_power {pin {rise_power {..} fall_power {..} ?when w?}}.
proc fetsize::char::corner {name corner dir} {
    set sub [dict create name $name netlist [netlist $name $corner] info [cell $name]]
    return [run $sub $corner $dir]
}

proc fetsize::char::run {sub corner dir} {
    set t0 [clock milliseconds]
    set vdd [::fetsize::spice::corner $corner vdd]
    set info [dict get $sub info]
    set W [conds $info]
    set groups [timing $info]
    set s [::fetsize::spice::start $dir $corner [circuit $sub $vdd] char]
    set outs [lmap {o -} [outputs $info] { onet $info $o }]
    set force [expr {[seq $info] ? " fs fm vfs#branch vfm#branch" : ""}]
    ::fetsize::spice::send s [list "save in_[join [dict get $info inputs] { in_}] [join $outs] vdd#branch [join [lmap p [dict get $info inputs] {string cat v$p#branch}]]$force"]
    set r [dict create corner $corner vdd $vdd temp [::fetsize::spice::corner $corner temp] \
               slews [data slews] loads [data loads] info $info]
    set sq [seq $info]
    dict set r leakage [expr {$sq ? [seq_leakage s $info $vdd] : [leakage s $info $vdd]}]
    set k 0
    set pts {}
    set sim [lsearch -all -exact [lmap g $groups {dict get $g default}] 0]
    set n 0
    foreach i $sim {
        set g [lindex $groups $i]
        set plan [expr {[dict get $g type] eq "rising_edge" ? [edge_plan $info $g $vdd] : {{1 "" {}} {2 "" {}}}}]
        foreach {slew load m} [sweep s $sub $g $vdd $plan] {
            lappend pts $i $slew $load $m
            incr k
        }
        # progress: one line per group and corner
        set st [dict get $g state]
        set how [expr {$st ne "" ? " at code $st ([join $W {, }], LSB first)" : [dict get $g when] ne "" ? " when [dict get $g when]" : ""}]
        puts [format "characterise %s %s: %s->%s%s done (%d/%d, %.0f s)" [dict get $sub name] $corner \
                  [dict get $g from] [dict get $g to] $how \
                  [incr n] [llength $sim] [expr {([clock milliseconds] - $t0) / 1000.0}]]
        flush stdout
    }
    dict set r caps [static_caps s $info $vdd]
    if {$sq} {
        set t1 [clock milliseconds]
        dict set r constraints [constraints_run s $sub [clock_refs $groups $pts] $vdd]
        set pp [pin_power s $info $vdd]
        dict for {p d} $pp {
            if {[dict exists $d cap]} { dict set r caps $p [dict get $d cap]; dict unset d cap }
            dict set r pin_power $p $d
        }
        puts [format "characterise %s %s: constraints and pin power done (%.0f s)" [dict get $sub name] $corner \
                  [expr {([clock milliseconds] - $t1) / 1000.0}]]
        flush stdout
    }
    ::fetsize::spice::send s {"rusage all"}
    set log [::fetsize::read_file [file join $dir char.log]]
    ::fetsize::spice::stop s
    set r [tables $sub $r $groups $pts]
    if {$sq} { set r [clock_share $r] }
    dict set r seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set r points $k
    set tp 0
    foreach {- v} [regexp -all -inline -line {^Transient timepoints = (\d+)} $log] { set tp [expr {max($tp, $v)}] }
    dict set r timepoints $tp
    dict set r netlist [dict get $sub netlist]
    if {[dict exists $sub area]} { dict set r area [dict get $sub area] }
    return $r
}

# Measures to Liberty quantities (ns, pF, pJ): each simulated group's
# tables, the defaults' from their members (fetsize::char::defaults), the
# arcs' pin caps.
proc fetsize::char::tables {sub r groups pts} {
    set sc [data scale]
    set vdd [dict get $r vdd]
    set cap [data cap_point]
    set cs [lindex [data slews] [dict get $cap slew]-1]
    set cl [lindex [data loads] [dict get $cap load]-1]
    set tab [dict create]
    foreach {i slew load m} $pts {
        set g [lindex $groups $i]
        set pin [dict get $g from]
        lassign [out_edges [dict get $g sense]] out1 out2
        set half [expr {$load * $vdd * $vdd / 2.0}]   ;# pF * V^2 = pJ
        foreach e {1 2} o [list $out1 $out2] {
            dict lappend tab [list $i cell_$o] [expr {[dict get $m d$e] / [dict get $sc time]}]
            dict lappend tab [list $i ${o}_transition] [expr {[dict get $m t$e] / [dict get $sc time]}]
            set energy [expr {-$vdd * [dict get $m e$e] / [dict get $sc energy]}]
            dict lappend tab [list $i ${o}_power] [expr {$energy - $half}]
            if {$slew == $cs && $load == $cl && [dict get $g type] eq "combinational"} {
                # charge into the pin on its rise, back out on its fall;
                # over the groups from the pin, the largest
                set in [expr {$e == 1 ? "rise" : "fall"}]
                set sign [expr {$e == 1 ? -1 : 1}]
                set q [expr {$sign * [dict get $m q$e] / $vdd / [dict get $sc cap]}]
                set r [larger_cap $r $pin $in $q]
            }
        }
    }
    # flat lists (slew-major) to rows of the load index
    set nl [llength [data loads]]
    set T {}
    dict for {iq flat} $tab {
        set rows {}
        for {set j 0} {$j < [llength $flat]} {incr j $nl} {
            lappend rows [lrange $flat $j [expr {$j + $nl - 1}]]
        }
        dict set T {*}$iq $rows
    }
    set out {}
    foreach g $groups i [lsearch -all $groups *] {
        if {![dict get $g default]} { dict set g tables [dict get $T $i] }
        lappend out $g
    }
    dict set r groups [defaults $out]
    return $r
}

# r with caps(pin, edge) the larger of its own and q: a pin's capacitance
# is the largest over the groups from it (a load that sees the pin through
# any arc must be sized for its largest charge).
proc fetsize::char::larger_cap {r pin in q} {
    if {![dict exists $r caps $pin $in] || $q > [dict get $r caps $pin $in]} {
        dict set r caps $pin $in $q
    }
    return $r
}

# The groups with each default's tables: its slowest member's (largest
# cell_rise + cell_fall summed over the table; the first on a tie), or
# where the members differ in sense each entry the largest of theirs.
proc fetsize::char::defaults {groups} {
    set out {}
    foreach g $groups {
        if {[dict get $g default]} {
            set ms [lmap i [dict get $g members] { lindex $groups $i }]
            if {[dict get $g sense] eq "non_unate"} {
                set t {}
                foreach q [dict keys [dict get [lindex $ms 0] tables]] {
                    set rows [dict get [lindex $ms 0] tables $q]
                    foreach m [lrange $ms 1 end] {
                        set rows [lmap a $rows b [dict get $m tables $q] {
                            lmap x $a y $b { expr {max($x, $y)} }
                        }]
                    }
                    dict set t $q $rows
                }
            } else {
                set best ""
                foreach m $ms {
                    set mt [dict get $m tables]
                    set sum [tcl::mathop::+ {*}[concat {*}[dict get $mt cell_rise] {*}[dict get $mt cell_fall]]]
                    if {$best eq "" || $sum > $bsum} { set best $mt; set bsum $sum }
                }
                set t $best
            }
            dict set g tables $t
        }
        lappend out $g
    }
    return $out
}

# The CLK->Q of the rising_edge group at the constraint load, by clock
# transition: {transition {rise ns fall ns}} (the constraints' reference).
proc fetsize::char::clock_refs {groups pts} {
    set load [lindex [data loads] [dict get [data seq] load]-1]
    set out {}
    foreach {i slew l m} $pts {
        if {[dict get [lindex $groups $i] type] ne "rising_edge" || $l != $load} continue
        if {$slew ni [dict get [data seq] transitions]} continue
        dict set out $slew [dict create rise [expr {[dict get $m d1] * 1e9}] fall [expr {[dict get $m d2] * 1e9}]]
    }
    foreach t [dict get [data seq] transitions] {
        if {![dict exists $out $t]} { ::fetsize::fail 0487 "seq transition $t ns is not a table slew (tech/liberty.tcl): no CLK->Q to refer to" }
    }
    return $out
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
    set files [concat tcl/char.tcl [lsort [glob -tails -directory $root tcl/char/*.tcl]] \
                   tcl/views/liberty.tcl tcl/views/liberty_seq.tcl tcl/spice.tcl tech/liberty.tcl tech/corners.tcl]
    foreach f $files {
        append text [::fetsize::read_file [file join $root $f]]
    }
    append text [::fetsize::read_file [file join [::fetsize::cell_dir $name] $name.tcl]]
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
