# The LEF view of every cell: regenerated from a layout rebuilt from
# source, it equals the committed one byte for byte; it says what the spec
# asks (own site, li1 pins, rails, bulk pins); and the LEF-against-layout
# check passes it, while damaged copies (a pin moved or grown off its li1
# by one grid step on each side, or 0.5 um; two input pins swapped, one
# missing, an extra one; a shape hidden; SIZE or SITE a grid step over
# or under) are caught.
source [file join [file dirname [info script]] .. lib.tcl]

proc same {a b} { expr {abs($a - $b) < 1e-6} }
proc rect_line {r} { return "RECT [join [lmap v $r { format %.3f $v }]] ;" }
proc edit {from to} {
    if {[regexp -all -- [string map {. \\. ( \\( ) \\)} $from] $::text] != 1} {
        error "test setup: '$from' is not once in the LEF"
    }
    return [string map [list $from $to] $::text]
}
proc damaged {what text pattern} {
    set f [file join $::dir damaged[incr ::n].lef]
    fetsize::write_file $f $text
    set bad [fetsize::lef::check $::cell $f $::gds]
    set hit [lsearch -glob -inline $bad $pattern]
    if {$hit eq ""} { error "not caught: $what (problems: $bad)" }
    puts "caught: $what -> $hit"
}
proc passes {what text} {
    set f [file join $::dir passes[incr ::n].lef]
    fetsize::write_file $f $text
    set bad [fetsize::lef::check $::cell $f $::gds]
    if {$bad ne {}} { error "$what: $bad" }
    puts "ok: $what"
}
proc moved {r dx1 dy1 dx2 dy2} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx1}] [expr {$y1 + $dy1}] [expr {$x2 + $dx2}] [expr {$y2 + $dy2}]]
}

each_cell cell {
    set dir [fetsize::run_dir $cell lef]
    fetsize::extract::paint $cell {} $dir
    set gds [file join $dir $cell.gds]
    set lef [fetsize::lef::write $cell $dir -from $dir]
    set committed [file join $root cells $cell $cell.lef]
    set grid [spec kit manufacturing_grid]

    # ---- regenerated = committed ----
    check {[spec tolerances lef_regenerated] eq "exact"} "spec asks the regenerated LEF to be exact"
    check {[file exists $committed]} "cells/$cell/$cell.lef is committed"
    check {[fetsize::read_file $lef] eq [fetsize::read_file $committed]} \
        "the committed LEF equals the one regenerated from source, byte for byte"
    set again [fetsize::lef::write $cell [file join $dir again] -from $dir]
    check {[fetsize::read_file $again] eq [fetsize::read_file $lef]} "two runs write the same bytes"

    # ---- what the spec asks ----
    set text [fetsize::read_file $committed]
    set P [fetsize::lef::parse $committed]
    set m [dict get $P macros $cell]
    set site [dict get $m site]
    check {[string match "[spec template site_name_prefix]*" $site]} "the cell sits on its own site $site"
    lassign [dict get $P sites $site size] sw sh
    check {[same $sw [spec template site_width]] && [same $sh [spec template cell_height]]} \
        "SITE $site is [spec template site_width] x [spec template cell_height]"
    check {[dict get $P sites $site symmetry] eq {X Y} && [dict get $m symmetry] eq {X Y}} \
        "site and macro have SYMMETRY X Y (Y alone would halve the usable rows)"
    check {[dict get $P sites $site class] eq "CORE" && [dict get $m class] eq "CORE"} "CLASS CORE"
    check {[same [lindex [dict get $m size] 1] [spec template cell_height]]} "macro is double height"
    set pins [dict get $m pins]
    set info [info_of $cell]
    set io {}
    foreach p [dict get $info inputs] { lappend io $p INPUT }
    foreach p [dict get $info output] { lappend io $p OUTPUT }
    foreach {pin dir_want} $io {
        check {[dict get $pins $pin direction] eq $dir_want && [dict get $pins $pin use] eq "SIGNAL"
               && [dict keys [dict get $pins $pin shapes]] eq [spec template pin_layer]} \
            "PIN $pin: $dir_want SIGNAL on [spec template pin_layer]"
    }
    dict for {pin layer} [spec template bulk_pins] {
        check {[dict keys [dict get $pins $pin shapes]] eq $layer} "bulk PIN $pin on $layer"
    }
    set H [spec template cell_height]
    set rails [list [list VGND 0] [list VPWR [spec template row_height]] [list VGND $H]]
    foreach rail $rails {
        lassign $rail net y
        set hit 0
        foreach r [dict get $pins $net shapes met1] {
            lassign $r x1 y1 x2 y2
            if {[same [expr {($y1 + $y2) / 2.0}] $y] && [same [expr {$y2 - $y1}] [spec template rail_width]]} {
                set hit 1
            }
        }
        check {$hit && [dict get $pins $net shape] eq "ABUTMENT"} "$net met1 rail at y=$y, [spec template rail_width] wide"
    }
    check {[string match *ANTENNAGATEAREA* [fetsize::read_file $committed]]} "input pins carry ANTENNAGATEAREA"

    # ---- the check: the committed LEF on the rebuilt layout ----
    set bad [fetsize::lef::check $cell $committed $gds]
    check {$bad eq {}} "LEF-against-layout check passes the committed LEF"

    # ---- damaged copies ----
    set text [fetsize::read_file $committed]
    lassign [dict get $info inputs] A B
    set a [lindex [dict get $pins $A shapes li1] 0]
    set en [lindex [dict get $pins $B shapes li1] 0]
    set g $grid
    damaged "PIN $A moved 0.5 um off its li1" \
        [edit [rect_line $a] [rect_line [moved $a 0.5 0 0.5 0]]] "PIN $A li1 RECT * lies off net $A's li1*"
    foreach {side d} [list right "$g 0 $g 0" left "-$g 0 -$g 0" up "0 $g 0 $g" down "0 -$g 0 -$g"] {
        damaged "PIN $A moved $g um $side" [edit [rect_line $a] [rect_line [moved $a {*}$d]]] \
            "PIN $A li1 RECT * lies off net $A's li1*"
    }
    foreach {side d} [list right "0 0 $g 0" left "-$g 0 0 0" top "0 0 0 $g" bottom "0 -$g 0 0"] {
        damaged "PIN $A grown $g um past its $side edge" [edit [rect_line $a] [rect_line [moved $a {*}$d]]] \
            "PIN $A li1 RECT * lies off net $A's li1*"
    }
    # Just inside: the same li1 as two rectangles, one a single grid step wide.
    lassign $a x1 y1 x2 y2
    set cut [format %.3f [expr {$x2 - $g}]]
    passes "PIN $A as two rectangles meeting $g um inside its right edge" \
        [edit [rect_line $a] "[rect_line [list $x1 $y1 $cut $y2]]\n        [rect_line [list $cut $y1 $x2 $y2]]"]
    damaged "PIN $A shrunk $g um (a sliver of A's li1 hidden from the router)" \
        [edit [rect_line $a] [rect_line [moved $a 0 0 -$g 0]]] "layout li1 of net $A at * is neither a pin nor OBS"
    set swap [string map [list [rect_line $a] @A@ [rect_line $en] @EN@] $text]
    damaged "PIN $A and PIN $B rectangles swapped" \
        [string map [list @A@ [rect_line $en] @EN@ [rect_line $a]] $swap] "PIN $A li1 RECT * lies off net $A's li1*"
    set from [string first "  PIN $B\n" $text]
    set to [expr {[string first "  END $B\n" $text] + [string length "  END $B\n"]}]
    damaged "PIN $B missing" [string replace $text $from [expr {$to - 1}] ""] "layout pin $B is missing*"
    set Y [lindex [dict get $info output] 0]
    damaged "an extra PIN ZZ" [edit "  PIN $Y\n" "  PIN ZZ\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n        [rect_line $a]\n    END\n  END ZZ\n  PIN $Y\n"] \
        "LEF PIN ZZ is not a pin of the layout"
    set from [string first "  OBS\n" $text]
    set to [string first "END $cell\n" $text]
    damaged "OBS dropped (power straps hidden)" [string replace $text $from [expr {$to - 1}] ""] \
        "layout li1 of net VGND at * is neither a pin nor OBS"
    lassign [dict get $m size] w h
    foreach {how dw} [list "+$g" $g "-$g" -$g] {
        damaged "SIZE width $how um" \
            [edit "SIZE [format %.3f $w] BY" "SIZE [format %.3f [expr {$w + $dw}]] BY"] "SIZE * is not the layout's boundary*"
    }
    foreach {how dh} [list "+$g" $g "-$g" -$g] {
        damaged "SITE height $how um" \
            [edit "SIZE [format %.3f $sw] BY [format %.3f $sh]" "SIZE [format %.3f $sw] BY [format %.3f [expr {$sh + $dh}]]"] \
            "SITE $site SIZE * is not *"
    }
}
