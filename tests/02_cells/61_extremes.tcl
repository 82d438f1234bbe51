# Every worst, least or greatest value the product judges, reports or
# writes to Liberty, on made-up unequal inputs in both orders (nothing
# painted or simulated): each must come out as the extreme it names
# whichever member holds it, so that taking the first member, or the
# least for the greatest, fails here.
#   the ring's worst |DNL| over its steps, and the ring score's over the
#     corners; the code density's worst |DNL| over its codes, and the TDC
#     score's worst-corner |DNL of alternate bins|; the coarse line score's
#     worst-corner |rise - fall|
#   a default timing group's tables: its slowest member's (largest
#     cell_rise + cell_fall), or each entry the largest where the members
#     differ in sense
#   a pin's capacitance: the largest over the groups from it
#   min_pulse_width: the wider of the state's two edges
#   tau: the larger over the data edges
#   max_transition: the largest transition of every group of the output
#   pin access: the least over every placement phase and orientation
#   the Verilog model's min:typ:max: each the corner tech/liberty.tcl names
#     (the libraries given in both orders: min follows its corner)
#   the nearest-Cin kit cell: the kit cell of least |Cin - cin|
# Figures are made up where a proc takes figures; the Verilog delays and
# the kit cell read the committed Liberty and the kit's.
source [file join [file dirname [info script]] .. lib.tcl]

proc same {a b} { expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b), 1e-30)} }

# ---- the ring: worst |DNL| over steps, worst corner in the score ----
# periods (ps) from steps, from P0 = 500
proc periods {steps} {
    set p 500.0
    set out [list $p]
    foreach s $steps { lappend out [set p [expr {$p - $s}]] }
    return $out
}
foreach steps {{10 10 10 16} {16 10 10 10}} {
    set w [fetsize::codes::worst_dnl [periods $steps]]
    check {[same $w [expr {16 / 11.5 - 1}]]} "ring steps $steps: worst |DNL| [format %.4f $w] is the 16 ps step's (not the 10 ps steps' [format %.4f [expr {1 - 10 / 11.5}]])"
}
set ring_cells [lmap c [cells] { if {![fetsize::codes::has_ring $c]} continue; set c }]
foreach c $ring_cells {
    fetsize::extract::load_cell $c
    set lc [dict get [fetsize::tech tune] ring lsb_corner]
    set other [lindex [lmap k [fetsize::corners 1] { if {$k eq $lc} continue; set k }] 0]
    proc ring_figs {lc other d1 d2} {
        dict create $lc [dict create worst_dnl $d1 lsb 37e-12 e 1.0e-15] $other [dict create worst_dnl $d2 lsb 60e-12 e 2.0e-15]
    }
    set worse [fetsize::codes::value $c [ring_figs $lc $other 0.9 0.9] 10.0]
    set better [fetsize::codes::value $c [ring_figs $lc $other 0.2 0.2] 10.0]
    check {$better < $worse} "$c ring score: worst |DNL| 0.9 at both corners scores worse than 0.2 at both"
    foreach {d1 d2} {0.9 0.2 0.2 0.9} {
        set v [fetsize::codes::value $c [ring_figs $lc $other $d1 $d2] 10.0]
        check {[same $v $worse]} "$c ring score with worst |DNL| $d1 at $lc, $d2 at $other: the worst corner's 0.9 counts"
    }
}

# ---- the code density: worst |DNL| over codes, worst corner in the TDC score ----
foreach widths {{1.0 1.0 1.0 1.6} {1.6 1.0 1.0 1.0}} {
    set l [fetsize::density::linearity $widths]
    check {[same [dict get $l worst_dnl] [expr {1.6 / 1.15 - 1}]]} "code widths $widths: worst |DNL| [format %.4f [dict get $l worst_dnl]] is the 1.6 code's"
}
# the START edge judged against the bin limit: the larger LSB, either order
foreach {r f want} {60e-12 70e-12 fall 70e-12 60e-12 rise} {
    set w [fetsize::density::worse [dict create rise [dict create lsb $r] fall [dict create lsb $f]]]
    check {$w eq $want} "code density: LSB rising [expr {$r * 1e12}] ps, falling [expr {$f * 1e12}] ps: the worse edge is $w"
}
proc tdc_figs {c1 c2 r1 f1 r2 f2} {
    set base {sr 0 zr 0 sf 0 zf 0 e 1e-15 es 2e-15}
    dict create $c1 [dict merge $base [dict create tr ${r1}e-12 tf ${f1}e-12]] \
                $c2 [dict merge $base [dict create tr ${r2}e-12 tf ${f2}e-12]]
}
lassign [fetsize::corners 1] k1 k2
foreach c [lmap c [cells] { if {[fetsize::score::ns $c] ne "::fetsize::tdc"} continue; set c }] {
set worse [fetsize::tdc::value $c [tdc_figs $k1 $k2 110 90 220 180] 10.0]
set better [fetsize::tdc::value $c [tdc_figs $k1 $k2 101 99 202 198] 10.0]
check {$better < $worse} "$c TDC score: |DNL of alternate bins| 0.1 at both corners scores worse than 0.01 at both"
foreach {r1 f1 r2 f2} {110 90 202 198 101 99 220 180} {
    set v [fetsize::tdc::value $c [tdc_figs $k1 $k2 $r1 $f1 $r2 $f2] 10.0]
    check {[same $v $worse]} "$c TDC score with bins $r1/$f1 ps at $k1, $r2/$f2 ps at $k2: the worst corner's 0.1 counts"
}
}

# ---- the coarse line: worst-corner |rise - fall| in its score ----
set sc [dict get [fetsize::tech line] step_corner]
set oc [lindex [lmap k [fetsize::corners 1] { if {$k eq $sc} continue; set k }] 0]
proc line_figs {sc oc m1 m2} {
    # unit 200 ps at the step corner, 400 ps at the other; |tr - tf| = m x unit
    dict create $sc [dict create unit 200e-12 tr [expr {(100 + 100 * $m1) * 1e-12}] tf [expr {(100 - 100 * $m1) * 1e-12}] e 1e-15] \
                $oc [dict create unit 400e-12 tr [expr {(200 + 200 * $m2) * 1e-12}] tf [expr {(200 - 200 * $m2) * 1e-12}] e 2e-15]
}
set line_cells [lmap c [cells] { if {[fetsize::score::ns $c] ne "::fetsize::line"} continue; set c }]

foreach c $line_cells {
    set worse [fetsize::line::value $c [line_figs $sc $oc 0.1 0.1] 10.0]
    set better [fetsize::line::value $c [line_figs $sc $oc 0.01 0.01] 10.0]
    check {$better < $worse} "$c line score: |rise - fall| 0.2 of the unit at both corners scores worse than 0.02"
    foreach {m1 m2} {0.1 0.01 0.01 0.1} {
        set v [fetsize::line::value $c [line_figs $sc $oc $m1 $m2] 10.0]
        check {[same $v $worse]} "$c line score with |rise - fall| [expr {2 * $m1}] of the unit at $sc, [expr {2 * $m2}] at $oc: the worst corner's counts"
    }
}

# ---- a default group: the slowest member, in both orders ----
proc grp {rise fall {sense negative_unate}} {
    dict create default 0 sense $sense tables [dict create cell_rise $rise cell_fall $fall rise_transition {{0.1 0.1}} fall_transition {{0.1 0.1}}]
}
set fast [grp {{0.10 0.20}} {{0.10 0.20}}]
set slow [grp {{0.30 0.40}} {{0.30 0.40}}]
foreach {order gs} [list "slow member first" [list $slow $fast] "slow member last" [list $fast $slow]] {
    set d [dict create default 1 sense negative_unate members {0 1}]
    set out [fetsize::char::defaults [concat $gs [list $d]]]
    check {[dict get [lindex $out 2] tables cell_rise] eq {{0.30 0.40}}} "default group, $order: the slowest member's cell_rise"
}
# members of different sense: each entry the largest of theirs
set a [grp {{0.10 0.50}} {{0.40 0.20}} positive_unate]
set b [grp {{0.30 0.20}} {{0.10 0.60}} negative_unate]
foreach {order gs} [list "a then b" [list $a $b] "b then a" [list $b $a]] {
    set d [dict create default 1 sense non_unate members {0 1}]
    set t [dict get [lindex [fetsize::char::defaults [concat $gs [list $d]]] 2] tables]
    check {[dict get $t cell_rise] eq {{0.3 0.5}} && [dict get $t cell_fall] eq {{0.4 0.6}}} \
        "non-unate default group, $order: each entry the larger of its members' ([dict get $t cell_rise] / [dict get $t cell_fall])"
}

# ---- a pin's capacitance over groups; min_pulse_width over edges; tau over edges ----
foreach qs {{0.0020 0.0031} {0.0031 0.0020}} {
    set r {}
    foreach q $qs { set r [fetsize::char::larger_cap $r A rise $q] }
    check {[dict get $r caps A rise] == 0.0031} "pin capacitance over groups $qs: the largest, 0.0031"
}
foreach ws {{0.081 0.120} {0.120 0.081}} {
    check {[fetsize::char::pulse_width $ws] == 0.120} "min_pulse_width over Q rising/falling $ws: the wider, 0.120"
}
foreach {r f} {11e-12 17e-12 17e-12 11e-12} {
    set m [dict create rise [dict create tau $r] fall [dict create tau $f]]
    check {[fetsize::tau::largest $m {rise fall}] == 17e-12} "tau of D rise $r and D fall $f: the larger, 17e-12"
}

# ---- max_transition: the largest over the output's groups and tables ----
proc tgroup {from tr tf} {
    set n1 [llength [fetsize::char::data slews]]
    set n2 [llength [fetsize::char::data loads]]
    set row [lrepeat $n2 0.05]
    set rows [lrepeat $n1 $row]
    set big [lreplace $rows end end [lreplace $row end end $tr]]
    set bigf [lreplace $rows 0 0 [lreplace $row 0 0 $tf]]
    dict create from $from to Y when "" sdf "" sense negative_unate type combinational default 0 \
        tables [dict create cell_rise $rows cell_fall $rows rise_power $rows fall_power $rows \
                    rise_transition $big fall_transition $bigf]
}
foreach {order gs} [list "the largest in the first group" [list [tgroup A 1.234 0.9] [tgroup B 0.7 0.6]] \
                         "the largest in the last group" [list [tgroup A 0.7 0.6] [tgroup B 0.9 1.234]]] {
    set L [join [fetsize::views::out_pin [dict create groups $gs] Y "!A"] \n]
    set mt none
    regexp {max_transition : ([0-9.]+);} $L -> mt
    check {$mt == 1.234} "max_transition, $order: $mt (the largest, 1.234)"
}

# ---- pin access: the least over placements ----
# The counting procs replaced here by a table of made-up counts per
# placement (orientation, phase offset): every placement has 3 points but
# one, which has 1; that one first, and last.
rename fetsize::access::orient orient_real
rename fetsize::access::count count_real
proc fetsize::access::orient {rects o w h} { return [list $o] }
proc fetsize::access::count {pr pm w h xoff} {
    set n [expr {[list [lindex $pr 0] $xoff] eq $::one_point ? 1 : 3}]
    return [lrepeat $n p]
}
set t [fetsize::tech template]
set g [expr {int(round([dict get $t site_width] / 0.005))}]
set xp [expr {int(round([dict get $t tracks met1 x_pitch] / 0.005))}]
set a $g; set b $xp
while {$b} { lassign [list $b [expr {$a % $b}]] a b }
set last_phase [expr {$xp / $a - 1}]
foreach {order one} [list "the first placement" [list R0 0] "the last placement" [list R180 [expr {($last_phase * $g) % $xp}]]] {
    set ::one_point $one
    set r [fetsize::access::worst {A {{0 0 1 1}}} {} 2.76 5.44]
    check {[dict get $r A min] == 1} "pin access with 1 point in $order ($one) and 3 elsewhere: the least, [dict get $r A min]"
}
rename fetsize::access::orient ""; rename orient_real fetsize::access::orient
rename fetsize::access::count ""; rename count_real fetsize::access::count

# ---- the Verilog model's min:typ:max, and the nearest-Cin kit cell, per cell ----
set vp [fetsize::char::data verilog]
each_cell cell {
    set libs {}
    foreach k [fetsize::corners 1] { dict set libs $k [file join $::root cells $cell $cell.$k.lib] }
    set swapped [dict create $k1 [dict get $libs $k2] $k2 [dict get $libs $k1]]
    set d [fetsize::views::delays $cell $libs]
    set s [fetsize::views::delays $cell $swapped]
    set n 0
    dict for {path e} $d {
        foreach edge {rise fall} {
            set m [dict get $e $edge]
            set ms [dict get $s $path $edge]
            if {[lindex $m 0] == [lindex $m 2]} { error "$cell $path $edge: min and max are equal ([lindex $m 0]): not unequal inputs" }
            if {[lindex $ms 0] != [lindex $m 2] || [lindex $ms 2] != [lindex $m 0]} {
                error "$cell $path $edge: with the corners' libraries swapped min:max [lindex $ms 0]:[lindex $ms 2], not [lindex $m 2]:[lindex $m 0]"
            }
            incr n
        }
    }
    check {$n > 0} "$cell Verilog min:typ:max: $n delays follow their corners ([dict get $vp min]:[dict get $vp typ]:[dict get $vp max]) with the libraries in both orders"

    set info [fetsize::char::cell $cell]
    if {![dict exists $info timing] && ![dict exists $info ff]} {
        set pin [lindex [fetsize::char::arc_pins $info] 0]
        lassign [fetsize::views::kit::nearest $info $pin 0.0 $k1] lo lop loc
        lassign [fetsize::views::kit::nearest $info $pin 1.0 $k1] hi hip hic
        check {$loc < $hic} "$cell nearest-Cin kit cell: for 0 pF $lo ($loc pF), for 1 pF $hi ($hic pF)"
        lassign [fetsize::views::kit::nearest $info $pin [expr {$loc + 1e-6}] $k1] x
        check {$x eq $lo} "$cell: cin just over the least kit Cin gives $lo"
        lassign [fetsize::views::kit::nearest $info $pin [expr {$hic - 1e-6}] $k1] x
        check {$x eq $hi} "$cell: cin just under the greatest kit Cin gives $hi"
    } elseif {[dict exists $info timing] && ![dict exists $info ff]} {
        # a cell of several outputs: each output's function's nearest
        foreach {o f} [fetsize::char::outputs $info] {
            set fi [dict create function $f]
            set pin [dict get [lindex [fetsize::views::to_output [fetsize::char::timing $info] $o] 0] from]
            lassign [fetsize::views::kit::nearest $fi $pin 0.0 $k1] lo lop loc
            lassign [fetsize::views::kit::nearest $fi $pin 1.0 $k1] hi hip hic
            check {$loc < $hic} "$cell $o = $f nearest-Cin kit cell: for 0 pF $lo ($loc pF), for 1 pF $hi ($hic pF)"
            lassign [fetsize::views::kit::nearest $fi $pin [expr {$loc + 1e-6}] $k1] x
            lassign [fetsize::views::kit::nearest $fi $pin [expr {$hic - 1e-6}] $k1] y
            check {$x eq $lo && $y eq $hi} "$cell $o: cin just over the least kit Cin gives $lo, just under the greatest $hi"
        }
    }
}
