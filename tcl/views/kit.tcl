# The kit's own cells beside ours: the kit cell of the same function whose
# input capacitance is nearest (read from the kit's Liberty), and a cell's
# function built from kit cells (info `kit_stage`), each extracted R+C from
# the kit's own layout with Magic, composed into one subcircuit with the
# cell's pins that a bench can run in place of the cell.

namespace eval fetsize::views::kit {
    variable scanned {}
}

# ---------------------------------------------------------------- nearest

# The kit Liberty of a corner (tech/corners.tcl kit_lib).
proc fetsize::views::kit::lib {corner} {
    file join [::fetsize::kit] libs.ref sky130_fd_sc_hd lib [::fetsize::spice::corner $corner kit_lib]
}

# Every single-output, non-tristate kit cell whose inputs are its function's
# variables and whose pg pins are ours (no keep-alive or level-shifter
# supplies): {cell {out pin function f inputs {pin cap ...}}}. A scan of the
# text (the files are 13 MB), once per file and process.
proc fetsize::views::kit::cells {file} {
    variable scanned
    if {[dict exists $scanned $file]} { return [dict get $scanned $file] }
    set text [::fetsize::read_file $file]
    set starts [regexp -all -indices -inline {\n    cell \("[^"]+"\)} $text]
    set out {}
    for {set i 0} {$i < [llength $starts]} {incr i} {
        set a [lindex $starts $i 0]
        set b [expr {$i + 1 < [llength $starts] ? [lindex $starts $i+1 0] : [string length $text]}]
        set c [string range $text $a $b]
        regexp {cell \("([^"]+)"\)} $c -> name
        set pins [regexp -all -indices -inline {\n\s+pin \("[^"]+"\) \{} $c]
        set ins {}
        set outs {}
        for {set j 0} {$j < [llength $pins]} {incr j} {
            set pa [lindex $pins $j 0]
            set pb [expr {$j + 1 < [llength $pins] ? [lindex $pins $j+1 0] : [string length $c]}]
            set p [string range $c $pa $pb]
            regexp {pin \("([^"]+)"\)} $p -> pin
            regexp {\n\s+direction : "(\w+)"} $p -> dir
            if {$dir eq "input" && [regexp {\n\s+capacitance : ([-0-9.eE]+);} $p -> cap]} {
                dict set ins $pin $cap
            } elseif {$dir eq "output"} {
                set f ""
                regexp {\n\s+function : "([^"]*)"} $p -> f
                lappend outs $pin $f [regexp {\n\s+three_state :} $p]
            }
        }
        set pg [lsort [lmap {- p} [regexp -all -inline {\n\s+pg_pin \("([^"]+)"\)} $c] { set p }]]
        if {$pg ne [lsort [dict keys [::fetsize::char::data pg_pins]]]} continue
        if {[llength $outs] != 3} continue
        lassign $outs pin f tri
        if {$f eq "" || $tri} continue
        if {[lsort [vars $f]] ne [lsort [dict keys $ins]]} continue
        dict set out $name [dict create out $pin function $f inputs $ins]
    }
    dict set scanned $file $out
    return $out
}

# Variables of a Liberty function, in order of appearance.
proc fetsize::views::kit::vars {f} {
    set v {}
    foreach t [regexp -all -inline {[A-Za-z_]\w*} $f] { if {$t ni $v} { lappend v $t } }
    return $v
}

# Truth table of a Liberty function over vars (first MSB): a list of 0/1.
proc fetsize::views::kit::truth {f vars} {
    set e [string map {+ | * &} [regsub -all {[A-Za-z_]\w*} $f {$v(&)}]]
    set n [llength $vars]
    set out {}
    for {set s 0} {$s < (1 << $n)} {incr s} {
        foreach x $vars b [::fetsize::char::state_bits $s $n] { set v($x) $b }
        lappend out [expr {!![expr $e]}]
    }
    return $out
}

proc fetsize::views::kit::permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    foreach x $l {
        foreach p [permutations [lsearch -all -inline -not -exact $l $x]] { lappend out [list $x {*}$p] }
    }
    return $out
}

# The kit cell of the cell's function (after renaming pins) whose input
# capacitance, on the pin that takes the place of pin, is nearest cin (pF),
# in the corner's kit Liberty: {cell pin cin}.
proc fetsize::views::kit::nearest {info pin cin corner} {
    set V [vars [dict get $info function]]
    set want [truth [dict get $info function] $V]
    set best {}
    dict for {name c} [cells [lib $corner]] {
        set K [dict keys [dict get $c inputs]]
        if {[llength $K] != [llength $V]} continue
        foreach perm [permutations $K] {
            if {[truth [dict get $c function] $perm] ne $want} continue
            set kp [lindex $perm [lsearch $V $pin]]
            set kc [dict get $c inputs $kp]
            set d [expr {abs($kc - $cin)}]
            if {![llength $best] || $d < [lindex $best 3]} { set best [list $name $kp $kc $d] }
        }
    }
    if {![llength $best]} {
        ::fetsize::fail 0470 "no kit cell has the function [dict get $info function]"
    }
    return [lrange $best 0 2]
}

# ---------------------------------------------------------------- kit stage

# The kit's layout of a kit cell.
proc fetsize::views::kit::mag {cell} {
    set f [file join [::fetsize::kit] libs.ref sky130_fd_sc_hd mag $cell.mag]
    if {![file exists $f]} { ::fetsize::fail 0471 "kit cell $cell: no layout $f" }
    return $f
}

# R+C netlist of a kit cell in a corner's extract style, extracted by the
# project's own recipe (fetsize::extract::rc) from a copy of the kit's .mag
# in build/kit/<cell>/<corner>/; kept while the .mag and recipe are
# unchanged. Claimed first (fetsize::cache_claim): parallel tests and
# kit references that want the same kit cell wait for one extraction.
proc fetsize::views::kit::extract {cell corner} {
    set src [mag $cell]
    set dir [::fetsize::build_dir kit $cell $corner]
    set out [file join $dir $cell.$corner.rc.spice]
    set key [format %08x [zlib crc32 "[::fetsize::read_file $src][info body ::fetsize::extract::rc][dict get [::fetsize::tech corners] $corner magic_ext]"]]
    set done [::fetsize::build_dir kit $cell $corner.$key]
    file mkdir [file dirname $done]
    while {![::fetsize::cache_claim $done]} {
        if {[file exists $out]} { return $out }
        file delete -force $done   ;# marked done, yet its netlist is gone
    }
    try {
        file delete -force $dir
        file mkdir $dir
        file copy $src $dir
        ::fetsize::extract::rc $cell $dir $corner
        ::fetsize::write_file $done "$out\n"
    } finally {
        ::fetsize::cache_release $done
    }
    return $out
}

# The stage subcircuit <name>_kit of a corner: the kit cells of info's
# kit_stage {kit_cell {kit_pin pin ...} ...} (pg pins by name), each R+C
# extracted, in one self-contained file build/kit/<name>.<corner>.stage.spice.
# Ports: the cell's inputs, output, then the pg pins. No wire is drawn
# between the kit cells. Returns {path subckt ports area cells}; the area is
# the sum of the kit cells' (kit Liberty).
proc fetsize::views::kit::stage {name corner {info ""}} {
    if {$info eq ""} { set info [::fetsize::char::cell $name] }
    if {![dict exists $info kit_stage]} {
        ::fetsize::fail 0472 "$name: no kit_stage in its info"
    }
    set sub ${name}_kit
    set ports [concat [dict get $info inputs] [dict get $info output] [dict keys [::fetsize::char::data pg_pins]]]
    set text "* $sub: $name's function from kit cells extracted R+C ([dict get [::fetsize::tech corners] $corner magic_ext]) from the kit's layout\n"
    set X {}
    set area 0
    set cells {}
    set k 0
    foreach {kc map} [dict get $info kit_stage] {
        set nl [extract $kc $corner]
        if {$kc ni $cells} {
            append text "\n[string trim [::fetsize::read_file $nl]]\n"
            lappend cells $kc
        }
        set nets {}
        foreach p [::fetsize::char::ports $nl $kc] {
            if {[dict exists $map $p]} {
                set n [dict get $map $p]
            } elseif {[dict exists [::fetsize::char::data pg_pins] $p]} {
                set n $p
            } else {
                ::fetsize::fail 0473 "$name kit_stage: $kc pin $p is not mapped"
            }
            if {$n ni $ports} { ::fetsize::fail 0473 "$name kit_stage: $kc pin $p maps to $n, not a pin of $name" }
            lappend nets $n
        }
        lappend X "X[incr k] [join $nets] $kc"
        set area [expr {$area + [::fetsize::views::lib::attr [::fetsize::views::lib::kit_cell [lib $corner] $kc] area]}]
    }
    append text "\n.subckt $sub [join $ports]\n[join $X \n]\n.ends\n"
    set path [::fetsize::build_dir kit $name.$corner.stage.spice]
    file mkdir [file dirname $path]
    ::fetsize::write_file $path $text
    return [dict create path $path subckt $sub ports $ports area $area cells [dict get $info kit_stage]]
}

# ---------------------------------------------------------------- kit bin

# A TDC bin of kit cells beside a TDC bin cell (info `ff`): the delay
# element and flop of tech/tdc_tau.tcl kit_bin (inv_1, inverting like the
# cell's element, into dfxtp_1, which samples its output: Z = !D, Q = Z
# as sampled), each R+C extracted from the kit's layout, as the stage
# <name>_kit with the cell's pins D CLK Z Q and the pg pins (kit::stage).
# Returns kit::stage's {path subckt ports area cells}.
proc fetsize::views::kit::bin {name corner} {
    set info [dict create inputs {D CLK} output {Z Q} kit_stage [::fetsize::tau::data kit_bin]]
    return [stage $name $corner $info]
}
