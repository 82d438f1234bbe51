# LVS damage that only LVS can see, on every cell: copies of the hand CDL
# with one device's W or L moved just past the tolerance the kit's netgen
# setup gives its model (read from sky130A_setup.tcl, not retyped), up
# and down, and with two ports swapped in the .SUBCKT line; the layout is
# the cell rebuilt from source, untouched. netgen adds the widths of
# parallel devices before comparing, so the W moved is the merged
# device's: the card whose layout counterpart merges the most fingers, by
# 1.05 times the tolerance of their summed width, up and down (0.95 times
# passes). netgen matches a top cell's pins by name, so the swap passes
# its bare compare; the LVS
# gate compares the cell by position too (fetsize::signoff::lvs) and must
# say "ports by position". Sign-off as the product runs it
# (fetsize::signoff::cell) on the swapped copy: its LVS fails for that
# reason alone, DRC, pin access and the kit XOR pass. Each copy counts as
# caught only when the gate names the class it must (tests/tools/lvs_damage.tcl
# lvs_expect); a CDL copy with a misspelt .SUBCKT card must be judged a
# failure of the bench (FE-0506), not caught.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $root tests tools lvs_damage.tcl]

set limit [dict get [fetsize::tech tune] access_min]
each_cell cell {
    set cdl [file join $root cells $cell $cell.cdl]
    set cards [cdl_cards $cdl $cell]
    set dir [damage_dir ${cell}_lvs_props]

    # Deliberate test bug: the first two ports of the .SUBCKT line swapped,
    # the layout untouched; the LVS gate must say "ports by position".
    set sub [lsearch -inline -regexp [split [fetsize::read_file $cdl] \n] "(?i)^\\.subckt\\s+$cell\\M"]
    set ports [lrange $sub 2 end]
    lassign $ports P1 P2
    set what "$cell: ports $P1 and $P2 swapped in the CDL's .SUBCKT line"
    set swap [cdl_copy $cell [file join $dir swap.cdl] \
                  "Deliberate test bug, made by tests/02_cells/13_damage_lvs_props.tcl: $what.\nThe gate that must catch it: the LVS gate, its problem 'ports by position ...'." \
                  -1 "" [lreplace $sub 2 3 $P2 $P1]]
    set r [fetsize::signoff::cell $cell $dir {} $swap]
    set lay [file join $dir $cell.lvs.spice]
    check {[dict get $r drc errors] == 0} "$cell: the copy's DRC passes (Magic and KLayout, every arrangement)"
    check {![llength [dict get $r short]]} "$cell: the copy's pin access passes ($limit or more points on every control pin)"
    check {![llength [dict get $r kit_equal]]} "$cell: the copy's kit XOR passes (no kit cell equal)"
    check {![llength [fetsize::signoff::compare $dir $lay $swap $cell]]} "$what: netgen's compare by name passes it (why the gate compares by position)"
    check {[lsearch -glob [dict get $r lvs] "ports by position*"] >= 0} "$what: sign-off's LVS says ports by position"
    lvs_expect fail "ports by position" $what $cell $dir $lay $swap

    # The card moved: the one that stands for the layout's largest merge
    # (the parallel fingers netgen adds), matched by model, merged W and
    # its nets where they are ports; for L, one that netgen merges with no
    # other card ({l critical}: a changed L would split a merged group,
    # moving W too).
    set layn [fetsize::netlist::parse $lay $cell]
    set pn {apply {{ports x} { expr {$x in $ports ? $x : "*"} }}}
    set groups {}
    foreach d [dict get $layn devices] {
        set k [list [dict get $d model] [dict get $d g] [lsort [list [dict get $d d] [dict get $d s]]] [dict get $d l]]
        dict lappend groups $k [dict get $d w]
    }
    set best ""; set most 0
    dict for {k ws} $groups {
        if {[llength $ws] <= $most} continue
        lassign $k model g sd
        set sum [tcl::mathop::+ {*}$ws]
        set want [list $model [{*}$pn $ports $g] [lsort [lmap x $sd { {*}$pn $ports $x }]]]
        foreach c $cards {
            set have [list [dict get $c model] [{*}$pn $ports [dict get $c g]] \
                          [lsort [list [{*}$pn $ports [dict get $c d]] [{*}$pn $ports [dict get $c s]]]]]
            if {$have eq $want && abs([merged_w $cards $c] - $sum) < 1e-6} {
                set best $c; set most [llength $ws]; break
            }
        }
    }
    check {$best ne ""} "$cell: the card of the layout's largest merge found ([expr {$best eq {} ? {none} : [dict get $best name]}], $most layout finger[expr {$most == 1 ? {} : {s}}])"
    set lc ""
    foreach c [concat [list $best] $cards] {
        if {abs([merged_w $cards $c] - [dict get $c w]) < 1e-9} { set lc $c; break }
    }
    foreach {prop c} [list w $best l $lc] {
        set tol [dict get [kit_tolerance [dict get $c model]] $prop]
        set base [expr {$prop eq "w" ? [merged_w $cards $c] : [dict get $c l]}]
        foreach {k must} {1.05 fail 0.95 pass -1.05 fail -0.95 pass} {
            set v [format %.6g [expr {[dict get $c $prop] + $k * $tol * $base}]]
            set card [regsub "(?i)\\m$prop=\\S+" [lindex [split [fetsize::read_file $cdl] \n] [dict get $c line]] "$prop=$v"]
            set of [expr {$prop eq "w" ? "the merged W $base" : "L $base"}]
            set what "$cell: [dict get $c name] [string toupper $prop] [dict get $c $prop] -> $v ($k x the kit's tolerance $tol of $of)"
            if {$must eq "fail"} {
                set note "Deliberate test bug, made by tests/02_cells/13_damage_lvs_props.tcl: $what.\nThe gate that must catch it: the LVS gate, its problem 'property errors'."
            } else {
                set note "A copy just inside netgen's tolerance, made by tests/02_cells/13_damage_lvs_props.tcl: $what.\nThe LVS gate must pass it."
            }
            set copy [cdl_copy $cell [file join $dir ${prop}_${must}_[expr {$k > 0 ? "up" : "down"}].cdl] $note [dict get $c line] $card]
            check {[lsearch -exact [lmap x [cdl_cards $copy $cell] { dict get $x $prop }] $v] >= 0} "$what: in the copy"
            lvs_expect $must "property errors" $what $cell $dir $lay $copy
        }
    }

    # the bench crashed: the CDL copy's .SUBCKT card misspelt
    set what "$cell: the CDL's .SUBCKT card misspelt"
    set bad [cdl_copy $cell [file join $dir crash.cdl] \
                 "Deliberate test bug, made by tests/02_cells/13_damage_lvs_props.tcl: $what.\nNo gate may call it caught: the LVS gate must stop with FE-0506 (netgen did not compare), a failure of the bench." \
                 -1 "" [string map -nocase {.subckt .subckx} $sub]]
    lvs_crash $what $cell $dir $lay $bad
}
