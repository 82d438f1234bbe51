# Characterisation: NLDM tables, pin capacitance and leakage of a cell from
# its R+C extracted netlist, one ngspice session per corner with every table
# point inside it (sources and load altered between transients).
#
# Each point is one transient with two input edges on the arc's input, the
# side inputs held at their non-controlling values: the first edge (input
# rising) gives the output edge of the arc's sense, the second the other.
# Per edge: delay (50/50), transition (20-80), supply energy and input
# charge over the edge's window, and the output's final value, which must
# have settled. Stimulus, thresholds and indices: tech/liberty.tcl.

namespace eval fetsize::char {}

# tech/liberty.tcl (loaded by fetsize::tech).
proc fetsize::char::data {args} {
    return [dict get [::fetsize::tech liberty] {*}$args]
}

# The cell's logic (function, pins, arcs, sense, peers): the `info` dict of
# its own file, cells/<name>/<name>.tcl.
proc fetsize::char::cell {name} {
    ::fetsize::extract::load_cell $name
    if {![info exists ::${name}::info]} {
        ::fetsize::fail 0441 "cells/$name/$name.tcl has no 'info' dict (function, inputs, output, arcs)"
    }
    return [set ::${name}::info]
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

# Bench cards: the DUT with inputs on pulse sources (altered per point),
# supplies from tech/liberty.tcl pg_pins, a load capacitor on the output.
proc fetsize::char::circuit {name path vdd} {
    set info [cell $name]
    set lines [list ".include $path" "VDD vdd 0 $vdd"]
    dict for {k v} [data sim options] { lappend lines ".options $k=$v" }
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

# Timing of one point (ns): ramp, edge starts, stop time and step bound.
proc fetsize::char::timing {slew load} {
    set th [data thresholds]
    set sim [data sim]
    set ramp [expr {$slew * 100.0 / ([dict get $th slew_upper] - [dict get $th slew_lower])}]
    set hold [expr {[dict get $sim settle_min] + [dict get $sim settle_r] * $load}]
    set t0 [dict get $sim t0]
    set t1 [expr {$t0 + $ramp + $hold}]
    set edge [expr {[dict get $sim edge_min] + [dict get $sim edge_r] * $load}]
    set tmax [expr {min(max([dict get $sim tmax_frac] * $edge, [dict get $sim tmax_min]),
                        [dict get $sim tmax_max])}]
    return [dict create ramp $ramp hold $hold t0 $t0 t1 $t1 t2 [expr {$t1 + $ramp + $hold}] tmax $tmax]
}

# Control lines of point k: arc input pin, its side inputs, slew and load.
# Edge 1 is the input rising, edge 2 falling; the output edges follow sense.
proc fetsize::char::point {k name pin slew load vdd} {
    set info [cell $name]
    set th [data thresholds]
    set t [timing $slew $load]
    dict with t {}
    set n [expr {1e-9}]
    set vin  [num [expr {$vdd * [dict get $th input] / 100.0}]]
    set vout [num [expr {$vdd * [dict get $th output] / 100.0}]]
    set vlo  [num [expr {$vdd * [dict get $th slew_lower] / 100.0}]]
    set vhi  [num [expr {$vdd * [dict get $th slew_upper] / 100.0}]]
    set out1 [expr {[dict get $info sense] eq "negative_unate" ? "fall" : "rise"}]
    set out2 [expr {$out1 eq "fall" ? "rise" : "fall"}]
    set v [string tolower $pin]
    set L {}
    foreach {q val} [dict get $info arcs $pin] { lappend L [hold $q [expr {$val * $vdd}]] }
    lappend L "alter @v$v\[pulse\] = \[ 0 [num $vdd] [num [expr {$t0*$n}]] [num [expr {$ramp*$n}]] [num [expr {$ramp*$n}]] [num [expr {$hold*$n}]] [num [expr {4*$t2*$n}]] \]"
    lappend L "alter cl c=[num [expr {$load * 1e-12}]]"
    # one step past the last edge's window, so `find ... at=t2` is inside
    lappend L "tran [num [expr {$tmax*$n}]] [num [expr {($t2 + $tmax)*$n}]] 0 [num [expr {$tmax*$n}]]"
    set p p${k}_
    foreach e {1 2} in {rise fall} o [list $out1 $out2] from [list $t0 $t1] to [list $t1 $t2] {
        set from [num [expr {$from*$n}]]
        set to [num [expr {$to*$n}]]
        lappend L "meas tran ${p}d$e trig v(in_$v) val=$vin $in=1 targ v(out) val=$vout $o=1"
        if {$o eq "rise"} {
            lappend L "meas tran ${p}t$e trig v(out) val=$vlo rise=1 targ v(out) val=$vhi rise=1"
        } else {
            lappend L "meas tran ${p}t$e trig v(out) val=$vhi fall=1 targ v(out) val=$vlo fall=1"
        }
        lappend L "meas tran ${p}e$e integ i(vdd) from=$from to=$to"
        lappend L "meas tran ${p}q$e integ i(v$v) from=$from to=$to"
        lappend L "meas tran ${p}s$e find v(out) at=$to"
    }
    foreach q {d t e q s} { foreach e {1 2} { lappend L "echo FSR $p$q$e \$&$p$q$e" } }
    lappend L "destroy all"
    return $L
}

# Leakage lines: every input state, an operating point each.
proc fetsize::char::leakage {name vdd} {
    set L {}
    set pins [dict get [cell $name] inputs]
    set n [llength $pins]
    for {set s 0} {$s < (1 << $n)} {incr s} {
        foreach pin $pins b [state_bits $s $n] { lappend L [hold $pin [expr {$b * $vdd}]] }
        lappend L "op" "let lk$s = -[num $vdd]*i(vdd)" "echo FSR lk$s \$&lk$s" "destroy all"
    }
    return $L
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

# Characterise one corner in one ngspice session. Returns the result dict:
# corner vdd temp slews loads leakage {when nW} caps {pin {rise fall}}
# arcs {pin {cell_rise rows ...}} seconds points.
proc fetsize::char::corner {name corner dir} {
    set t0 [clock milliseconds]
    set path [netlist $name $corner]
    set vdd [::fetsize::spice::corner $corner vdd]
    set slews [data slews]
    set loads [data loads]
    set info [cell $name]
    set ctl [list "save in_[join [dict get $info inputs] { in_}] out vdd#branch [join [lmap p [dict get $info inputs] {string cat v$p#branch}]]"]
    lappend ctl {*}[leakage $name $vdd]
    set k 0
    set pts {}
    foreach pin [dict keys [dict get $info arcs]] {
        foreach slew $slews {
            foreach load $loads {
                lappend ctl {*}[point [incr k] $name $pin $slew $load $vdd]
                lappend pts $k $pin $slew $load
            }
        }
    }
    set res [::fetsize::spice::run $dir $corner [circuit $name $path $vdd] \
                 [join $ctl \n] char]
    set r [tables $name $corner $vdd $res $pts]
    dict set r seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set r points $k
    dict set r netlist $path
    return $r
}

# Raw measures to Liberty quantities (ns, pF, pJ, nW), settling checked.
proc fetsize::char::tables {name corner vdd res pts} {
    set get [list apply {{res k} {
        if {![dict exists $res $k]} {
            ::fetsize::fail 0447 "measure $k missing from the ngspice run (see char.log)"
        }
        dict get $res $k
    }} $res]
    set info [cell $name]
    set sc [data scale]
    set tol [expr {[dict get [data sim] settle_tol] * $vdd}]
    set pins [dict get $info inputs]
    set r [dict create corner $corner vdd $vdd temp [::fetsize::spice::corner $corner temp] \
               slews [data slews] loads [data loads]]
    for {set s 0} {$s < (1 << [llength $pins])} {incr s} {
        dict set r leakage [when $pins $s] \
            [expr {[{*}$get lk$s] / [dict get $sc leakage]}]
    }
    set neg [expr {[dict get $info sense] eq "negative_unate"}]
    set cap [data cap_point]
    set cs [lindex [data slews] [dict get $cap slew]-1]
    set cl [lindex [data loads] [dict get $cap load]-1]
    set tab [dict create]
    foreach {k pin slew load} $pts {
        set half [expr {$load * $vdd * $vdd / 2.0}]   ;# pF * V^2 = pJ
        foreach e {1 2} {
            set p p${k}_
            set o [expr {($e == 1) == $neg ? "fall" : "rise"}]
            set final [expr {$o eq "rise" ? $vdd : 0.0}]
            if {abs([{*}$get ${p}s$e] - $final) > $tol} {
                ::fetsize::fail 0445 "$name $corner $pin slew $slew load $load: output not settled ([{*}$get ${p}s$e] V, wants $final): raise settle_r in tech/liberty.tcl"
            }
            dict lappend tab [list $pin cell_$o] [expr {[{*}$get ${p}d$e] / [dict get $sc time]}]
            dict lappend tab [list $pin ${o}_transition] [expr {[{*}$get ${p}t$e] / [dict get $sc time]}]
            set energy [expr {-$vdd * [{*}$get ${p}e$e] / [dict get $sc energy]}]
            dict lappend tab [list $pin ${o}_power] [expr {$energy - $half}]
            if {$slew == $cs && $load == $cl} {
                # charge into the pin on its rise, back out on its fall
                set in [expr {$e == 1 ? "rise" : "fall"}]
                set sign [expr {$e == 1 ? -1 : 1}]
                dict set r caps $pin $in [expr {$sign * [{*}$get ${p}q$e] / $vdd / [dict get $sc cap]}]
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
        dict set r arcs {*}$pq $rows
    }
    return $r
}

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
            puts "characterised @CELL@ @CORNER@: [dict get $r points] points x 2 edges in [format %.1f [dict get $r seconds]] s"
        } msg]} { puts stderr $msg; exit 1 }
    }]
    return [open |[list [info nameofexecutable] << $script 2>@1] r]
}
