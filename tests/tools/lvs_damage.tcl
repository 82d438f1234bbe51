# The LVS damage tests' own tools (tests/02_cells/11, 12, 13), sourced
# after lib.tcl: the judge of a damaged copy, the targets of a damage found
# in the copy's own layout and extraction (never asked of the generator),
# the kit's netgen tolerances, and copies of the hand CDL.

# ---- the judge ----------------------------------------------------------------

# The LVS gate (fetsize::signoff::lvs) on a layout netlist and a
# schematic, run in dir. Returns {outcome detail}:
#   caught  a problem of the class named (the start of one of the gate's
#           problems: "pins do not match", "badnets", "property errors",
#           "ports by position" ...), detail that problem
#   passed  the gate found nothing
#   other   problems, none of that class (another reason), detail them all
#   failed  the gate could not judge (netgen did not compare, a netlist
#           missing or unreadable: an error), detail the error
proc lvs_judge {class cell dir lay sch} {
    if {[catch {fetsize::signoff::lvs $dir $lay $sch $cell} p]} { return [list failed $p] }
    if {![llength $p]} { return {passed {}} }
    foreach q $p {
        if {[string match "$class*" $q]} { return [list caught $q] }
    }
    return [list other [join $p {; }]]
}

# A damaged copy judged: must fail (caught by the class named, nothing
# else will do) or pass (the gate finds nothing). Prints the caught/ok
# line; any other outcome is an error naming it.
proc lvs_expect {must class what cell dir lay sch} {
    lassign [lvs_judge $class $cell $dir $lay $sch] outcome detail
    if {$must eq "fail"} {
        if {$outcome ne "caught"} { error "not caught by LVS as '$class': $what: $outcome: $detail" }
        puts "caught: $what (LVS: $detail)"
    } else {
        if {$outcome ne "passed"} { error "$what should pass LVS: $outcome: $detail" }
        puts "ok: $what passes LVS"
    }
}

# A copy that crashes the gate's input (a netlist missing or unreadable):
# the judge must call it a failure of the bench (the gate's FE error), not
# caught. Prints the ok line.
proc lvs_crash {what cell dir lay sch} {
    lassign [lvs_judge "" $cell $dir $lay $sch] outcome detail
    if {$outcome ne "failed" || ![string match "FE-0506:*" $detail]} {
        error "$what: the judge says '$outcome' ($detail), not a failure of the bench"
    }
    regexp {\(([^()]*)\)$} $detail -> why
    puts "ok: bench failure, not caught: $what (FE-0506, netgen did not compare: $why)"
}

# Every damaged copy carries a note, its first lines: a deliberate test bug,
# what it is and the gate that must catch it.
proc bug_note {dir test what gate} {
    fetsize::write_file [file join $dir BUG] \
        "Deliberate test bug, made by tests/02_cells/$test: $what.\nThe gate that must catch it: $gate.\n"
}

# ---- targets found in the layout ------------------------------------------------

# The devices and nodes of dir's LVS extraction (ext_lvs/<cell>.ext,
# written by fetsize::extract::lvs), in .mag units: devices {model x y l w
# gate t1 t2}, x y the lower-left corner of the gate's first tile; nodes
# {name {x y type}}, type the node's first tile's.
proc ext_of {cell dir} {
    set f [file join $dir ext_lvs $cell.ext]
    if {![file exists $f]} { error "no extraction $f" }
    set devs {}; set nodes {}
    foreach line [split [fetsize::read_file $f] \n] {
        switch -- [lindex $line 0] {
            device {
                lassign $line - - model x y - - l w - gate - - t1 - - t2
                lappend devs [list $model $x $y [string range $l 2 end] [string range $w 2 end] $gate $t1 $t2]
            }
            node { dict set nodes [lindex $line 1] [lrange $line 4 6] }
        }
    }
    if {![llength $devs]} { error "no device in $f" }
    return [dict create devices $devs nodes $nodes]
}

# The rectangles of one Magic type in a .mag text, in .mag units.
proc mag_rects {text type} {
    set out {}; set in 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> t]} { set in [expr {$t eq $type}]; continue }
        if {$in && [lindex $line 0] eq "rect"} { lappend out [lrange $line 1 4] }
    }
    return $out
}

# A node of an nMOS series stack: a node Magic named (no label) that is
# the source or drain of exactly two nMOS of one row and nothing else, the
# diffusion between their gates without a contact. Returns {node x1 y1 x2
# y2} in um, the diffusion between the two gates; {} when the layout has
# none.
proc series_node {cell dir} {
    set e [ext_of $cell $dir]
    set text [fetsize::read_file [file join $dir $cell.mag]]
    set u [fetsize::lef::mag_unit $text]
    set cuts [mag_rects $text ndiffc]
    set uses {}
    foreach d [dict get $e devices] {
        lassign $d model x y l w gate t1 t2
        foreach t [list $gate $t1 $t2] k {g sd sd} { dict lappend uses $t [list $k $d] }
    }
    foreach {node at} [dict get $e nodes] {
        if {![string match *# $node] || [lindex $at 2] ne "ndif" || [llength [dict get $uses $node]] != 2} continue
        lassign [dict get $uses $node] a b
        if {[lindex $a 0] ne "sd" || [lindex $b 0] ne "sd"} continue
        lassign [lindex $a 1] ma xa ya la wa
        lassign [lindex $b 1] mb xb yb lb wb
        if {![string match *nfet* $ma] || ![string match *nfet* $mb] || $ya != $yb || $wa != $wb} continue
        if {$xa > $xb} { lassign [list $xa $la $xb $lb] xb lb xa la }
        set x1 [expr {$xa + $la}]; set x2 $xb; set y1 $ya; set y2 [expr {$ya + $wa}]
        set contacted 0
        foreach r $cuts {
            lassign $r c1 d1 c2 d2
            if {$c1 < $x2 && $c2 > $x1 && $d1 < $y2 && $d2 > $y1} { set contacted 1 }
        }
        if {$contacted || $x2 <= $x1} continue
        return [list $node {*}[lmap v [list $x1 $y1 $x2 $y2] { fetsize::um [expr {$v * $u}] }]]
    }
    return {}
}

# The poly contacts of an input pin's net (um), from the GDS as the LEF
# writer reads it: an input touches only gates, so each of its licon cuts
# is a poly contact.
proc gate_contacts {cell gds pin} {
    set L [fetsize::lef::layout $gds $cell]
    set d [dict get $L dbu]
    lmap r [fetsize::lef::net_rects $L $pin licon] { lmap v $r { fetsize::um [expr {$v * $d}] } }
}

# The devices of an LVS netlist whose gate is on net, sorted: each its
# model, W and its two diffusion nets (an inner net, not a port, as *).
proc gated_by {lay cell net} {
    set out {}
    set n [fetsize::netlist::parse $lay $cell]
    foreach d [dict get $n devices] {
        if {[dict get $d g] ne $net} continue
        set sd [lsort [lmap x [list [dict get $d d] [dict get $d s]] { expr {$x in [dict get $n ports] ? $x : "*"} }]]
        lappend out [list [dict get $d model] [dict get $d w] {*}$sd]
    }
    return [lsort $out]
}

# ---- the kit's netgen tolerances and the hand CDL -----------------------------------

# The relative W and L tolerance the kit's netgen setup gives a device model
# ({w 0.01 l 0.01}): its sky130A_setup.tcl run in an interpreter of its own
# where `property` records the tolerances it sets for circuit 1 (the
# layout), `cells` lists only that model, and netgen's other commands do
# nothing.
proc kit_tolerance {model} {
    set f [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    if {![file exists $f]} { error "no kit netgen setup $f" }
    set i [interp create -safe]
    $i eval [list set models [list $model]]
    $i eval {
        set tol {}
        proc cells {args} { return $::models }
        # every other netgen command (permute, equate, model ...) does nothing
        proc unknown {args} { return 0 }
        proc puts {args} {}
        proc property {args} {
            lassign $args which what
            if {$what eq "tolerance" && [string match "-circuit1 *" $which]} {
                foreach kv [lrange $args 2 end] { dict set ::tol [lindex $which 1] {*}$kv }
            }
        }
    }
    $i eval [fetsize::read_file $f]
    set tol [$i eval {set tol}]
    interp delete $i
    if {![dict exists $tol $model w] || ![dict exists $tol $model l]} {
        error "the kit's netgen setup gives $model no W and L tolerance"
    }
    return [dict get $tol $model]
}

# The device cards of the hand CDL's .SUBCKT: {line index, name d g s b
# model w l} (w and l as numbers).
proc cdl_cards {cdl cell} {
    set lines [split [fetsize::read_file $cdl] \n]
    set out {}; set in 0; set i -1
    foreach line $lines {
        incr i
        set t [string tolower [lindex $line 0]]
        if {$t eq ".subckt" && [string equal -nocase [lindex $line 1] $cell]} { set in 1; continue }
        if {$t eq ".ends"} { set in 0 }
        if {!$in || ![string match x* $t]} continue
        set c [dict create line $i name [lindex $line 0] d [lindex $line 1] g [lindex $line 2] \
                   s [lindex $line 3] b [lindex $line 4] model [lindex $line 5]]
        foreach kv [lrange $line 6 end] {
            lassign [split $kv =] k v
            dict set c [string tolower $k] [fetsize::netlist::num $v]
        }
        lappend out $c
    }
    return $out
}

# netgen's parallel merge of the schematic (the kit setup: parallel
# enable, {w add}, {l critical}): the devices of card c's kind (model,
# gate, bulk, the same two diffusion nets, the same L). Returns their total W.
proc merged_w {cards c} {
    set key {apply {{c} { list [dict get $c model] [dict get $c g] [dict get $c b] \
                              [lsort [list [dict get $c d] [dict get $c s]]] [dict get $c l] }}}
    set k [{*}$key $c]
    set w 0.0
    foreach o $cards { if {[{*}$key $o] eq $k} { set w [expr {$w + [dict get $o w]}] } }
    return $w
}

# A copy of the hand CDL at path: note (its first lines: the deliberate
# test bug), then the CDL with line i replaced by `card` (i -1: none) and
# the .SUBCKT card given by subckt ("" leaves it).
proc cdl_copy {cell path note {i -1} {card ""} {subckt ""}} {
    set lines [split [fetsize::read_file [file join $::root cells $cell $cell.cdl]] \n]
    if {$i >= 0} { lset lines $i $card }
    if {$subckt ne ""} {
        set k [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\M"]
        lset lines $k $subckt
    }
    fetsize::write_file $path "[join [lmap l [split $note \n] { string cat "* " $l }] \n]\n[join $lines \n]"
    return $path
}
