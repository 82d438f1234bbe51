# Is a netlist offered as "R+C extracted" really the extraction of the
# layout? It is compared with the layout's own LVS extraction (Magic, the
# same .mag): the same devices (model, count, W and L of each, the nets on
# its gate, source/drain and bulk), each with its diffusion areas and
# perimeters (as ad ps pd) present and equal, and parasitic R and C
# elements present. A hand CDL or a pre-layout netlist has no diffusion
# geometry and no parasitics; an LVS netlist has no parasitics; another
# cell's or another width's extraction has other devices.

namespace eval fetsize::netlist {}

# A SPICE number with its scale suffix (0.65, 650n, 1.2u, 3e-3) as a double.
proc fetsize::netlist::num {v} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+0-9.e]+?)(meg|[tgkmunpf])?[a-z]*$} $v -> x s]
        && [string is double -strict $x]} {
        return [expr {$s eq "" ? double($x) : $x * [dict get $scale [string tolower $s]]}]
    }
    ::fetsize::fail 0493 "'$v' is not a SPICE number"
}

# A net as the layout names it: Magic's resistor network splits a net into
# nodes Y.t2, Y.n0 ..., and its LVS netlist marks generated names with '#'.
proc fetsize::netlist::net {name} {
    regsub {(\.[tn][0-9]+)+$} $name {} name
    return [string trimright $name #]
}

# The subcircuit `cell` of a SPICE file: {ports {...} devices {...} r N c N}.
# A device is an X or M card whose model is a kit device (sky130_fd_pr__*,
# the project's and the kit cells' alike), as {model w l d g s b as ad ps
# pd} (a missing parameter is "").
proc fetsize::netlist::parse {path cell} {
    # continuation lines joined to their card
    set cards {}
    foreach line [split [::fetsize::read_file $path] \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else { lappend cards $line }
    }
    set in 0
    set out [dict create ports {} devices {} r 0 c 0]
    foreach card $cards {
        set t [regexp -all -inline {\S+} $card]
        set head [string tolower [lindex $t 0]]
        if {$head eq ".subckt" && [string equal -nocase [lindex $t 1] $cell]} {
            set in 1
            dict set out ports [lrange $t 2 end]
            continue
        }
        if {!$in} continue
        if {$head eq ".ends"} { return $out }
        switch -glob -- $head {
            r* { dict incr out r }
            c* { dict incr out c }
            x* - m* {
                set k [lsearch -glob $t *=*]
                set last [expr {$k < 0 ? [llength $t] - 1 : $k - 1}]
                set model [string tolower [lindex $t $last]]
                if {![string match sky130_fd_pr__* $model]} continue
                set d [dict create model $model]
                foreach pin {d g s b} n [lrange $t 1 4] { dict set d $pin [net $n] }
                foreach p {w l as ad ps pd} { dict set d $p "" }
                foreach kv [lrange $t [expr {$last + 1}] end] {
                    lassign [split $kv =] k v
                    set k [string tolower $k]
                    if {$k in {w l as ad ps pd}} { dict set d $k [num $v] }
                }
                dict lappend out devices $d
            }
        }
    }
    if {!$in} { ::fetsize::fail 0490 "$path has no .subckt $cell" }
    return $out
}

# A device for comparison: model, W, L, gate and bulk nets, and its two
# diffusions {net area perimeter} in sorted order (source and drain are
# interchangeable).
proc fetsize::netlist::signature {d} {
    set f {apply {{v} { expr {$v eq "" ? "-" : [format %.6g $v]} }}}
    set sd [lsort [list [list [dict get $d d] [{*}$f [dict get $d ad]] [{*}$f [dict get $d pd]]] \
                        [list [dict get $d s] [{*}$f [dict get $d as]] [{*}$f [dict get $d ps]]]]]
    return [list [dict get $d model] w=[{*}$f [dict get $d w]] l=[{*}$f [dict get $d l]] \
                g=[dict get $d g] b=[dict get $d b] {*}$sd]
}

# The differences of an offered netlist from the layout's LVS netlist of
# the same cell, as sentences; empty when the offered one is the layout's
# R+C extraction.
proc fetsize::netlist::diffs {offered lvs cell} {
    set o [parse $offered $cell]
    set l [parse $lvs $cell]
    set out {}
    if {[lsort [dict get $o ports]] ne [lsort [dict get $l ports]]} {
        lappend out "ports [lsort [dict get $o ports]], the layout's [lsort [dict get $l ports]]"
    }
    set no [llength [dict get $o devices]]
    set nl [llength [dict get $l devices]]
    if {$no != $nl} { lappend out "$no devices, the layout has $nl" }
    set bare 0
    foreach d [dict get $o devices] {
        foreach p {as ad ps pd} { if {[dict get $d $p] eq ""} { incr bare; break } }
    }
    if {$bare} { lappend out "$bare of $no devices have no diffusion area/perimeter (as ad ps pd)" }
    set count [dict create]
    foreach d [dict get $l devices] { dict incr count [signature $d] 1 }
    foreach d [dict get $o devices] { dict incr count [signature $d] -1 }
    set miss [dict filter $count script {k v} { expr {$v > 0} }]
    set more [dict filter $count script {k v} { expr {$v < 0} }]
    if {[dict size $miss] || [dict size $more]} {
        set ex [lindex [dict keys [expr {[dict size $miss] ? $miss : $more}]] 0]
        lappend out "[dict size $miss] device kind(s) of the layout unmatched, [dict size $more] not in the layout (e.g. [expr {[dict size $miss] ? {layout} : {offered}}]: $ex)"
    }
    foreach {k what} {r resistors c capacitors} {
        if {![dict get $o $k]} { lappend out "no parasitic $what" }
    }
    return $out
}

# The layout's LVS netlist of dir/<cell>.mag, extracted again when missing
# or older than the layout.
proc fetsize::netlist::lvs_of {cell dir} {
    set mag [file join $dir $cell.mag]
    if {![file exists $mag]} {
        ::fetsize::fail 0491 "no layout $mag to compare a netlist of $cell with"
    }
    set lvs [file join $dir $cell.lvs.spice]
    if {![file exists $lvs] || [file mtime $lvs] < [file mtime $mag]} {
        set lvs [::fetsize::extract::lvs $cell $dir]
    }
    return $lvs
}

# The folder of the layout a netlist of `cell` must come from: beside the
# netlist (a loop candidate, a kit cell's copy), else the project cell's
# build; "" for a subcircuit with no layout of its own (a stage composed
# of kit cells, each compared with its own layout when it was extracted).
proc fetsize::netlist::layout_dir {path cell} {
    set dir [file dirname [file normalize $path]]
    if {[file exists [file join $dir $cell.mag]]} { return $dir }
    if {[file exists [file join $::fetsize::root cells $cell $cell.tcl]]} {
        return [::fetsize::build_dir $cell]
    }
    return ""
}

# What a composite netlist (no layout of its own) lacks: parasitic R and C
# anywhere in the file (its parts' extractions).
proc fetsize::netlist::parasitics {path} {
    set text [::fetsize::read_file $path]
    set out {}
    foreach {k what} {R resistors C capacitors} {
        if {![regexp -nocase -line "^$k\\S*\\s" $text]} { lappend out "no parasitic $what" }
    }
    return $out
}

# Refuse a netlist that is not the R+C extraction of dir/<cell>.mag.
proc fetsize::netlist::verify {cell path dir} {
    set d [diffs $path [lvs_of $cell $dir] $cell]
    if {[llength $d]} {
        ::fetsize::fail 0492 "$path is not an R+C extracted netlist of [file join $dir $cell.mag]: [join $d {; }]"
    }
    return $path
}
