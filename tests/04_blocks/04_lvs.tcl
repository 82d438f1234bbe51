# Gate d: Magic extracts each block's final GDS and netgen compares it
# with a schematic written from the flow's final netlist (the kit's SPICE
# netlists for the kit cells, the hand CDL for the project's), judged on
# "Circuits match uniquely", property errors and pin matching, not on
# netgen's exit code. Damaged copies of each block, each caught only by the
# gate and netgen mismatch class it names (tests/blocks.tcl), the
# instances from its table (tests/cases/blocks/<block>.tcl): the netlist
# with two pins of one cell swapped (dco64: u_trim2's T0 and T1; tdc32: a
# bin's Q and Z); the GDS with a VGND rail cut twice between two of its
# straps, so that the stretch between the cuts reaches the grid no more
# (the cells the cuts go through flattened into the top cell, as netgen
# flattens the project's cells anyway: the same copy flattened but not cut
# must still match). On one block (tests/blocks.tcl fragment_block): an
# unchanged copy of the netlist matches; the netlist with an input fed
# from the wrong net; a copy of the project whose fragment leaves out the
# PDN hook, so that pdngen sees the double-height rows (the pitfall of
# notes/pnr.md: every second VGND rail of them becomes VDD), which routes
# clean, passes the KLayout deck and STA, yet fails the rail check and
# LVS. A copy that crashes the bench: the netlist with a syntax error (the
# schematic cannot be written: not caught).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. blocks.tcl]

library
# LVS of a GDS against a netlist, in a folder of its own
proc lvs_with {c gds case text} {
    set dir [case_dir [dict get $c DESIGN_NAME] $case]
    set bv [file join $dir [dict get $c DESIGN_NAME].v]
    fetsize::write_file $bv $text
    return [outcome lvs { fetsize::block::gate_lvs [fetsize::block::lvs $c $bv $gds [file join $dir lvs]] }]
}
proc um {v} { expr {$v / 1000.0} }

foreach block [fetsize::block::names] {
    puts "  $block:"
    set r [fetsize::block::ensure $block]
    set rd [fetsize::block::run_dir $block main]
    check {[dict get $r lvs] eq ""} "LVS of the final GDS: Circuits match uniquely, pins and properties match"
    # both VGND rails of fe_dcoen_1 are pins of their own, each on the block's ground
    set lay [fetsize::read_file [file join $rd lvs $block.lay.spice]]
    regexp -line {^\.subckt fe_dcoen_1 (.*)$} $lay -> pins
    set rails [lsearch -all -inline -glob $pins VGND*]
    regexp -line {^X\S+ (.*) fe_dcoen_1$} $lay -> nets
    set on [lmap p $rails { lindex $nets [lsearch -exact $pins $p] }]
    set gnd [fetsize::block::supply VGND]
    check {[llength $rails] == 2 && [lsort -unique $on] eq $gnd} "fe_dcoen_1's two VGND rails ($rails) are extracted apart and each meets the block's $gnd"

    set c [fetsize::block::config $block]
    set v [fetsize::read_file [file join $rd $block.v]]
    set gds [dict get $r gds]

    # damage: two pins of one cell swapped
    lassign [block_case $block swap] inst p1 p2
    if {![regexp "\\m$inst \\(\[^;\]*;" $v stmt]} { error "no $inst in the netlist" }
    set swapped [string map [list .$p1\( .$p2\( .$p2\( .$p1\(] $stmt]
    check {$swapped ne $stmt} "$inst's $p1 and $p2 swapped in the damaged netlist"
    set bad "// deliberate test bug: $inst's $p1 and $p2 swapped; the LVS gate must fail with nets that do not match.\n[string map [list $stmt $swapped] $v]"
    must_catch [lvs_with $c $gds pins_swapped $bad] "lvs: badnets in *$block*" "$block: netlist with $inst's $p1 and $p2 swapped"

    # damage: a VGND rail cut twice between two of its straps. The DEF gives
    # the rails (followpins), the straps' vias and the cells; a cut goes
    # through li1 and met1 (the cells' rails abut on both) across the rail,
    # where only fill, taps and the project's cells are drawn (flattened into
    # the top cell for the cut); the stretch between the cuts has no strap and
    # no tap (a tap would tie it to the substrate and through it to the rest).
    set def [fetsize::read_file [file join [fetsize::block::orfs_dir $c $rd results] 6_final.def]]
    set size {}
    foreach lef [concat [dict get $c SC_LEF] [dict get $c ADDITIONAL_LEFS]] {
        foreach {- m w h} [regexp -all -inline {MACRO (\S+)\s[^M]*?SIZE\s+([\d.]+) BY\s+([\d.]+)} [fetsize::read_file $lef]] {
            dict set size $m [list $w $h]
        }
    }
    set insts {}
    foreach {- name m x y} [regexp -all -inline -line {^\s*- (\S+) (\S+) .*\( (\d+) (\d+) \) \S+ ;$} $def] {
        if {![dict exists $size $m]} continue
        lassign [dict get $size $m] w h
        lappend insts [list $name $m [um $x] [um $y] [expr {[um $x] + $w}] [expr {[um $y] + $h}]]
    }
    regexp {\n\s*- VSS .*?;} $def vss
    set ys [lsort -real -unique [lmap {- y} [regexp -all -inline {met1 480 \+ SHAPE FOLLOWPIN \( \d+ (\d+) \)} $vss] { um $y }]]
    set cut {}
    foreach y $ys {
        set here [lmap i $insts { if {abs([lindex $i 3] - $y) > 1e-6 && abs([lindex $i 5] - $y) > 1e-6} continue; set i }]
        set walls {}
        foreach {- w x} [regexp -all -inline {met4 (\d+) \+ SHAPE STRIPE \( (\d+) \d+ \) \( \d+ \d+ \)} $vss] {
            lappend walls [list [expr {[um $x] - [um $w] / 2}] [expr {[um $x] + [um $w] / 2}]]
        }
        foreach i $here { if {[string match *tap* [lindex $i 1]]} { lappend walls [list [lindex $i 2] [lindex $i 4]] } }
        set walls [lsort -real -index 0 $walls]
        # the stretches between walls, and in each the first and last x (20 nm
        # steps, a cut 80 nm wide) where every cell the cut meets is fill, tap or the project's
        for {set k 0} {$k < [llength $walls] - 1 && $cut eq ""} {incr k} {
            set a [expr {[lindex $walls $k 1] + 0.06}]
            set b [expr {[lindex $walls [expr {$k + 1}] 0] - 0.06}]
            set ok {}
            for {set x $a} {$x <= $b} {set x [expr {$x + 0.02}]} {
                set meets [lmap i $here { if {[lindex $i 2] >= $x + 0.04 || [lindex $i 4] <= $x - 0.04} continue; lindex $i 1 }]
                if {[llength $meets] && [lsearch -not -regexp $meets {fill|tap|^fe_}] < 0} { lappend ok $x }
            }
            if {[llength $ok] >= 2 && [lindex $ok end] - [lindex $ok 0] >= 2.0} {
                set cut [list $y [format %.2f [lindex $ok 0]] [format %.2f [lindex $ok end]]]
            }
        }
        if {$cut ne ""} break
    }
    check {$cut ne ""} "a VGND rail with two places to cut between its straps: y [lindex $cut 0], x [lindex $cut 1] and [lindex $cut 2] um"
    lassign $cut y x1 x2
    set flat {}
    set cuts {}
    foreach x [list $x1 $x2] {
        set box [list [format %.3f [expr {$x - 0.04}]] [format %.3f [expr {$y - 0.3}]] [format %.3f [expr {$x + 0.04}]] [format %.3f [expr {$y + 0.3}]]]
        lappend flat [list flatten {*}$box]
        foreach l {67/20 67/16 68/20 68/16} { lappend cuts [list cut $l {*}$box] }
    }
    set cases [case_dir $block rail_cut]
    set flatgds [gds_edit $gds [file join $cases $block.flat.gds] $flat]
    must_pass [outcome lvs { fetsize::block::gate_lvs [fetsize::block::lvs $c [file join $rd $block.v] $flatgds [file join $cases lvs_flat]] }] \
        "$block: the cells at both cuts flattened, not cut: LVS still matches"
    set cutgds [gds_edit $gds [file join $cases $block.cut.gds] [concat $flat $cuts]]
    must_catch [outcome lvs { fetsize::block::gate_lvs [fetsize::block::lvs $c [file join $rd $block.v] $cutgds [file join $cases lvs_cut]] }] \
        "lvs: badnets in *$block*" "$block: the VGND rail at y $y cut at x $x1 and $x2"
}

# on one block: the gate's own copies
set block [fragment_block]
set r [fetsize::block::ensure $block]
set rd [fetsize::block::run_dir $block main]
set c [fetsize::block::config $block]
set v [fetsize::read_file [file join $rd $block.v]]
set gds [dict get $r gds]
must_pass [lvs_with $c $gds same $v] "LVS against an unchanged copy of the netlist, in a folder of its own, matches"

# damage: an input fed from the wrong net
lassign [block_case $block rewire] from to what
set bad [string map [list $from $to] $v]
check {$bad ne $v} "damaged netlist differs: $what"
set bad "// deliberate test bug: $what; the LVS gate must fail with nets that do not match.\n$bad"
must_catch [lvs_with $c $gds rewire $bad] "lvs: badnets in *$block*" "netlist with $what"

# damage: the fragment without its PDN hook (pdngen sees the double-height
# rows), run through the product's block command
set copy [project_copy $block pdn]
plant [file join $copy orfs fetsize.mk] # "the PDN hook left out: pdngen sees the double-height rows;\nevery second VGND rail of them becomes VDD: the rail check and the LVS gate must fail." \
    [list {^export (PRE|POST)_PDN_TCL .*\n} ""]
set d [flow_in $copy $block]
set others [lsearch -all -inline -not -regexp [dict get $d fails] {^(rails|lvs): }]
check {$others eq ""} "the copy without the PDN hook fails no other gate: it routes clean, passes the KLayout deck and STA"
must_catch [dict get $d fails] "rails: * supply pins on the other supply's rail: *" "the PDN hook left out (the rail check)"
must_catch [dict get $d fails] "lvs: pins do not match" "the PDN hook left out (LVS)"

# a copy that crashes the bench: the netlist with a syntax error
set bad [regsub "([block_case $block syntax]\[^;\]*);" $v {\1}]
check {$bad ne $v} "the netlist's [lindex [block_case $block syntax] 1] statement lost its semicolon"
set bad "// deliberate test bug: [lindex [block_case $block syntax] 1]'s statement has lost its semicolon; the schematic cannot be written from it: no gate can catch a fault here, the bench fails.\n$bad"
must_be_bench [lvs_with $c $gds syntax $bad] "lvs: badnets in *$block*" "the netlist with a syntax error"
