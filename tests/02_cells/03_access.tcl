# Pin-access gate, both sides. The rule (an unblocked met1 x/y track crossing
# over the pin's li1 shape) counted over every placement phase and flip:
# a pin with one point in its worst placement fails, two pass; a met1 shape
# at exactly met1 spacing from the via pad leaves the point, 0.005 closer
# takes it. Then, counted on the layout itself (fetsize::access::of_layout),
# for every cell present: the cell as built passes; a copy of its layout
# with one control pin's li1 cut so that one point is left in the worst
# placement is rejected by the sign-off gate and by the loop's score; a copy
# cut as deep as two points allow passes both (the loop: its access gate).
source [file join [file dirname [info script]] .. lib.tcl]
set min [spec pin_access min_points_control_pin]
set H [spec template cell_height]
set W 1.84
set y0 [spec tracks met1 y_offset]; set yp [spec tracks met1 y_pitch]
set m [expr {[dict get [fetsize::tech rules] mcon] / 2.0}]
# a 0.51 wide pad (one x-track in every phase) over one or two y-tracks
set yt [expr {$y0 + 3 * $yp}]
set one [list [list 0.3 [expr {$yt - $m}] 0.81 [expr {$yt + $m}]]]
set two [list [list 0.3 [expr {$yt - $m}] 0.81 [expr {$yt + $yp + $m}]]]
set r [fetsize::access::worst [dict create P1 $one P2 $two] {} $W $H]
check {[dict get $r P1 min] == 1 && [llength [fetsize::access::short $r P1 $min]] == 1} "one access point in the worst placement fails"
check {[dict get $r P2 min] == 2 && [llength [fetsize::access::short $r P2 $min]] == 0} "two access points pass"

# blockage side: met1 above the upper track, at exactly spacing from the
# via pad (0.115 half-height in y or 0.145 rotated: the lower one counts)
set sp [dict get [fetsize::tech rules] met1_space]
set ytop [expr {$yt + $yp}]
set edge [expr {$ytop + 0.115 + $sp}]
set at  [list [list 0 $edge $W [expr {$edge + 0.2}]]]
set in  [list [list 0 [expr {$edge - 0.005}] $W [expr {$edge + 0.2}]]]
set r1 [fetsize::access::worst [dict create P2 $two] $at $W $H]
set r2 [fetsize::access::worst [dict create P2 $two] $in $W $H]
check {[dict get $r1 P2 min] == 2} "met1 at exactly met1.2 from the via pad leaves the point"
check {[dict get $r2 P2 min] == 1} "met1 0.005 um closer blocks it: the pin falls to one point"

# A pin's li1 may come in several pieces (slabs of one merged shape): an
# mcon across the seam of two pieces is inside the pin.
set halves [list [list 0.3 [expr {$yt - $m}] 0.81 $yt] [list 0.3 $yt 0.81 [expr {$yt + $m}]]]
set r [fetsize::access::worst [dict create P $halves] {} $W $H]
check {[dict get $r P min] == 1} "an mcon across two li1 pieces of the pin counts"

# The loop's own painting path on fe_dcoen_1: a deliberate test bug, a
# patched copy of its generator whose A and EN pads are one y-track high
# (its floorplan's pad_hi lowered), evaluated by the loop, unchanged, in a
# scratch copy of the package (tcl/, tech/, cells/, klayout/) in a tclsh of its own;
# the loop's access gate must reject both pins before any simulation.
set cell fe_dcoen_1
fetsize::extract::load_cell $cell
set lo [dict get [set ::${cell}::cell] pad_lo]
set hi [fetsize::um [expr {$lo + 2 * $m}]]
set scratch [fetsize::run_dir $cell access_one]
file delete -force $scratch
file mkdir $scratch
file copy [file join $root tcl] [file join $root tech] [file join $root cells] [file join $root klayout] $scratch
set gen [file join $scratch cells $cell $cell.tcl]
if {[regsub -line {^(\s+pad_hi\s+)\S+ \\$} [fetsize::read_file $gen] "\\1$hi \\\\" body] != 1} { error "no pad_hi line in $gen" }
fetsize::write_file $gen "# Deliberate test bug, made by tests/02_cells/03_access.tcl: the A and EN pads\n# one y-track high (pad_hi $hi). The gate that must catch it: the loop's\n# access gate (fetsize::loop::gate), A and EN short of access points.\n$body"
set r [exec tclsh << [join [list "lappend auto_path [file join $scratch tcl]" "package require fetsize" \
    "set e \[fetsize::loop::evaluate $cell {} [list [file join $scratch build one]]\]" \
    "puts \"FETSIZE-LOOP \[list \[dict get \$e short\] \[dict get \$e score\]\]\""] \n] 2>@1]
if {![regexp {FETSIZE-LOOP ([^\n]*)} $r -> e]} { error "the loop gave no verdict on the patched copy: $r" }
lassign $e short score
puts "  $short"
check {[lsearch -glob $short "A has *"] >= 0 && [lsearch -glob $short "EN has *"] >= 0 && $score eq "Inf"} \
    "caught: fe_dcoen_1 painted with its A and EN pads one track high is rejected by the loop's evaluate (its access gate names A and EN)"
file delete -force $scratch

# ---- every cell, counted on its layout -------------------------------------

must_fail "FE-1002:*" {fetsize::access::of_layout $cell [damage_dir access_none]} "a folder without the cell's layout is an error"
must_fail "FE-1001:*" {fetsize::access::local $cell {0.001 0 0} li1 {0 0 1 170}} "a layout coordinate off the 0.005 um grid is an error"

# The control pin whose li1 the damaged copies cut, per cell (default: the
# cell's first control pin).
set damage_pin {fe_dcoen_1 A fe_dcotrim4_1 T0}
set grid [dict get [fetsize::tech rules] grid]
set liw [dict get [fetsize::tech rules] li_width]
set le [dict get [fetsize::tech rules] li_surround_end]

proc G {v} { expr {int(round($v / $::grid))} }
proc U {n} { fetsize::um [expr {$n * $::grid}] }

# Rectangle i of rects with depth d (grid steps) cut off one side.
proc cut {rects i side d} {
    lassign [lmap v [lindex $rects $i] { G $v }] x1 y1 x2 y2
    switch -- $side {
        top    { incr y2 -$d }
        bottom { incr y1 $d }
        right  { incr x2 -$d }
        left   { incr x1 $d }
    }
    lset rects $i [lmap v [list $x1 $y1 $x2 $y2] { U $v }]
    return $rects
}

# The strip such a cut erases, in layout coordinates (um).
proc strip {rect side d origin} {
    lassign [lmap v $rect { G $v }] x1 y1 x2 y2
    switch -- $side {
        top    { set y1 [expr {$y2 - $d}] }
        bottom { set y2 [expr {$y1 + $d}] }
        right  { set x1 [expr {$x2 - $d}] }
        left   { set x2 [expr {$x1 + $d}] }
    }
    lassign [lmap v $origin { G $v }] ox oy
    return [list [U [expr {$x1 + $ox}]] [U [expr {$y1 + $oy}]] [U [expr {$x2 + $ox}]] [U [expr {$y2 + $oy}]]]
}

# The deepest cut of a side (grid steps) that leaves the rectangle li1-wide,
# touching every other piece it touches, and around its contacts by li.5
# (contacts: the pin's licon and mcon cuts); 0 when the side is a seam with
# another piece, not the shape's outline.
proc room {rects i side contacts} {
    lassign [lmap v [lindex $rects $i] { G $v }] x1 y1 x2 y2
    set vertical [expr {$side in {top bottom}}]
    set d [expr {($vertical ? $y2 - $y1 : $x2 - $x1) - [G $::liw]}]
    set le [G $::le]
    foreach q $contacts {
        lassign [lmap v $q { G $v }] a1 b1 a2 b2
        if {min($x2, $a2) <= max($x1, $a1) || min($y2, $b2) <= max($y1, $b1)} continue
        set d [expr {min($d, [dict get [list top [expr {$y2 - $b2 - $le}] bottom [expr {$b1 - $y1 - $le}] \
                                  right [expr {$x2 - $a2 - $le}] left [expr {$a1 - $x1 - $le}]] $side])}]
    }
    foreach q $rects {
        lassign [lmap v $q { G $v }] a1 b1 a2 b2
        set xo [expr {min($x2, $a2) - max($x1, $a1)}]
        set yo [expr {min($y2, $b2) - max($y1, $b1)}]
        # a seam on this side: the side is not the outline
        if {($side eq "top" && $b1 == $y2 && $xo > 0) || ($side eq "bottom" && $b2 == $y1 && $xo > 0)
            || ($side eq "right" && $a1 == $x2 && $yo > 0) || ($side eq "left" && $a2 == $x1 && $yo > 0)} {
            return 0
        }
        # a neighbour on a side across: keep some of the touch
        if {$vertical && ($a2 == $x1 || $a1 == $x2) && $yo > 0} {
            set d [expr {min($d, ($side eq "top" ? $y2 - $b1 : $b2 - $y1) - 1)}]
        }
        if {!$vertical && ($b2 == $y1 || $b1 == $y2) && $xo > 0} {
            set d [expr {min($d, ($side eq "right" ? $x2 - $a1 : $a2 - $x1) - 1)}]
        }
    }
    return [expr {max($d, 0)}]
}

# Worst-placement points of the pin with its li1 cut.
proc points {V pin rects} {
    set p [dict get $V pins $pin]
    dict get [fetsize::access::worst [dict create $pin $rects] [dict get $p block] \
                  [dict get $V w] [dict get $V h]] $pin min
}

# The cuts of one side: {d points} at the shallowest depth that leaves fewer
# than limit points and at the deepest that leaves limit or more (the count
# only falls as the cut deepens, so each is a bisection).
proc edges {V pin rects i side limit contacts} {
    set hi [room $rects $i $side $contacts]
    if {$hi < 1 || [points $V $pin $rects] < $limit} { return {} }
    set out {}
    if {[points $V $pin [cut $rects $i $side $hi]] < $limit} {
        set a 0; set b $hi          ;# a leaves limit or more, b fewer
        while {$b - $a > 1} {
            set c [expr {($a + $b) / 2}]
            if {[points $V $pin [cut $rects $i $side $c]] < $limit} { set b $c } else { set a $c }
        }
        dict set out fail [list $b [points $V $pin [cut $rects $i $side $b]]]
        if {$a >= 1} { dict set out pass [list $a [points $V $pin [cut $rects $i $side $a]]] }
    } else {
        dict set out pass [list $hi [points $V $pin [cut $rects $i $side $hi]]]
    }
    return $out
}

# The single cuts of a pin's li1 (rects): fail, the shallowest cut to
# exactly limit-1 points; pass, the same side one grid step shallower if
# that leaves exactly limit points, else the deepest cut of any side that
# does. Returns {fail {i side d} pass {i side d}}, {} where none is found.
proc single {V pin rects limit contacts} {
    set fail {}; set pass {}; set twin {}
    for {set i 0} {$i < [llength $rects]} {incr i} {
        foreach side {top bottom right left} {
            set e [edges $V $pin $rects $i $side $limit $contacts]
            if {[dict exists $e fail]} {
                lassign [dict get $e fail] d n
                if {$n == $limit - 1 && ($fail eq "" || $d < [lindex $fail 2])} {
                    set fail [list $i $side $d]
                    set twin [expr {[dict exists $e pass] ? [dict get $e pass] : {}}]
                }
            }
            if {[dict exists $e pass]} {
                lassign [dict get $e pass] d n
                if {$n == $limit && ($pass eq "" || $d > [lindex $pass 2])} { set pass [list $i $side $d] }
            }
        }
    }
    if {$fail ne "" && [llength $twin] && [lindex $twin 1] == $limit} {
        set pass [lreplace $fail 2 2 [lindex $twin 0]]
    }
    return [dict create fail $fail pass $pass]
}

# The damaged copies of a pin as lists of cuts: pass leaves exactly limit
# points, fail exactly limit-1. A pin whose count jumps past limit-1 under
# every single cut (say 4 -> 2 -> 0) fails by a second cut on its pass copy.
proc cuts {V pin limit contacts} {
    set rects [dict get $V pins $pin li1]
    set c [single $V $pin $rects $limit $contacts]
    set pass [expr {[dict get $c pass] eq "" ? {} : [list [dict get $c pass]]}]
    set fail [expr {[dict get $c fail] eq "" ? {} : [list [dict get $c fail]]}]
    if {$fail eq "" && $pass ne ""} {
        set c2 [single $V $pin [cut $rects {*}[lindex $pass 0]] $limit $contacts]
        if {[dict get $c2 fail] ne ""} { set fail [list [lindex $pass 0] [dict get $c2 fail]] }
    }
    return [dict create fail $fail pass $pass]
}

# A damaged copy of the built layout with the cuts erased, and a line that
# says what was cut; its GDS is written from the edited .mag by of_layout.
proc cut_copy {cell case V pin cuts} {
    set rects [dict get $V pins $pin li1]
    set edit ""; set what {}
    foreach k $cuts {
        lassign $k i side d
        lassign [strip [lindex $rects $i] $side $d [dict get $V origin]] x1 y1 x2 y2
        append edit "box values ${x1}um ${y1}um ${x2}um ${y2}um\nerase locali\n"
        lappend what "[U $d] um off the $side of li1 [lindex $rects $i]"
        set rects [cut $rects {*}$k]
    }
    return [list [damage $cell $case $edit] [join $what { and }]]
}

set cells [lsort [lmap d [glob -directory [file join $root cells] -type d *] { file tail $d }]]
set cells [linsert [lsearch -all -inline -not $cells fe_dcoen_1] 0 fe_dcoen_1]
set limit [dict get [fetsize::tech tune] access_min]
check {$limit == $min} "the loop's access_min is the spec's $min"
foreach cell $cells {
    fetsize::extract::load_cell $cell
    set g [set ::${cell}::cell]
    set control [dict get $g control]
    set dir [built $cell]
    set V [fetsize::access::view $cell $dir]
    set acc [fetsize::access::of_view $V]
    check {[lsort [dict keys $acc]] eq [lsort [dict keys [dict get $V pins]]] && [llength [dict keys $acc]] > 0} \
        "$cell: every signal pin counted ([join [dict keys $acc] {, }])"
    foreach pin $control {
        check {[dict get $acc $pin min] >= $min} "$cell as built: control pin $pin has [dict get $acc $pin min] points in its worst placement ([dict get $acc $pin worst])"
    }
    set pin [expr {[dict exists $damage_pin $cell] ? [dict get $damage_pin $cell] : [lindex $control 0]}]
    check {$pin in $control} "$cell: the damaged pin $pin is a control pin"
    # the pin's contacts, from the GDS as the LEF writer reads it
    set L [fetsize::lef::layout [file join $dir $cell.gds] $cell]
    set base [list [dict get $L dbu] {*}[lrange [dict get $L boundary] 0 1]]
    set contacts {}
    foreach layer {licon mcon} {
        foreach r [fetsize::lef::net_rects $L $pin $layer] {
            lappend contacts [fetsize::access::local $cell $base $layer $r]
        }
    }
    set c [cuts $V $pin $limit $contacts]
    set before [dict get $acc $pin min]
    foreach {case must want} [list fail fail [expr {$limit - 1}] pass pass $limit] {
        set k [dict get $c $case]
        if {$k eq ""} { error "$cell: no cut of pin $pin's li1 leaves exactly $want points" }
        lassign [cut_copy $cell access_${cell}_$case $V $pin $k] copy cutting
        set what "$cell pin $pin cut $cutting"
        set a [fetsize::access::of_layout $cell $copy]
        set n [dict get $a $pin min]
        puts "  $what: $before -> $n points (worst [dict get $a $pin worst])"
        check {$n == $want} "$what leaves $want point[expr {$want == 1 ? {} : {s}}] in the layout, as the rule predicts"
        # the sign-off gate, as signoff::cell runs it, names the pin
        set s [fetsize::access::short $a $control $limit]
        set bad [expr {[lsearch -glob $s "$pin has *"] >= 0}]
        verdict $must [expr {$bad || [llength $s]}] [join $s {; }] "sign-off access gate rejects $what" "sign-off access gate passes $what"
        check {$bad == ($must eq "fail")} "the gate's verdict is on pin $pin"
        # the loop on the copy: the failing one through its whole evaluation
        # (rejected before any simulation), the passing one through the
        # loop's access gate (the simulation after it is the loop's usual)
        if {$must eq "fail"} {
            set e [fetsize::loop::evaluate_layout $cell $copy]
            set s [dict get $e short]
            check {[dict get $e score] eq "Inf"} "the loop's score of $what is Inf (rejected)"
        } else {
            set s [fetsize::loop::gate $cell [fetsize::access::of_layout $cell $copy]]
        }
        set bad [expr {[lsearch -glob $s "$pin has *"] >= 0}]
        verdict $must [expr {$bad || [llength $s]}] [join $s {; }] \
            "the loop rejects $what" "the loop's access gate admits $what"
        check {$bad == ($must eq "fail")} "the loop's verdict is on pin $pin"
    }
}
