# Cell sign-off: Magic drc(full) and the kit's KLayout deck on the cell
# placed between kit tap cells, in an abutment array, among kit cells and
# beside the project's other cells, and netgen LVS against the hand-written
# CDL. A lone cell always shows the tap rules (nwell.4, LU.2, LU.3), so the
# DRC gates judge only the arrangements.

namespace eval fetsize::signoff {}

# One placement in a .mag "use" record. orient: R0 MX MY R180, about the
# instance's own box; x y: lower-left of the placed box (um).
proc fetsize::signoff::use {cell inst orient x y w h} {
    set u {v {expr {round($v / 0.005)}}}
    set X [apply $u $x]; set Y [apply $u $y]; set W [apply $u $w]; set H [apply $u $h]
    switch -- $orient {
        R0   { set t "1 0 $X 0 1 $Y" }
        MY   { set t "-1 0 [expr {$X + $W}] 0 1 $Y" }
        MX   { set t "1 0 $X 0 -1 [expr {$Y + $H}]" }
        R180 { set t "-1 0 [expr {$X + $W}] 0 -1 [expr {$Y + $H}]" }
        default { ::fetsize::fail 0501 "unknown orientation $orient" }
    }
    return "use $cell $inst\ntimestamp 0\ntransform $t\nbox 0 0 $W $H\n"
}

proc fetsize::signoff::mag {name uses} {
    return "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n[join $uses {}]<< end >>\n"
}

# A tap column: a kit tap pair for one double-height row pair, the top one
# flipped as a placer would put it. y0: bottom of the pair.
proc fetsize::signoff::tap_pair {inst x y0} {
    set t [::fetsize::tech template]
    set tap [dict get $t tap_cell]
    set r [dict get $t row_height]
    set sw [dict get $t site_width]
    return [list [use $tap ${inst}b R0 $x $y0 $sw $r] \
                 [use $tap ${inst}t MX $x [expr {$y0 + $r}] $sw $r]]
}

# The width of a kit cell (um), from its abutment box.
proc fetsize::signoff::kit_width {cell} {
    set mag [file join [::fetsize::kit] libs.ref sky130_fd_sc_hd mag $cell.mag]
    if {![regexp {FIXED_BBOX 0 0 (\d+) } [::fetsize::read_file $mag] -> w]} {
        ::fetsize::fail 0504 "no abutment box in $mag"
    }
    return [expr {$w * 0.005}]
}

# A row of kit cells from x, in one orientation; returns {uses x_end}.
proc fetsize::signoff::kit_row {prefix cells orient x y} {
    set r [dict get [::fetsize::tech template] row_height]
    set u {}
    set i 0
    foreach c $cells {
        set w [kit_width $c]
        lappend u [use $c $prefix[incr i] $orient $x $y $w $r]
        set x [expr {$x + $w}]
    }
    return [list $u $x]
}

# Kit cells exactly `width` wide from x: the signoff kit_rows cycled while
# they fit, then the kit_fill cell to the width. Returns {uses x_end}.
proc fetsize::signoff::kit_fill {prefix x width orient y} {
    set sw [dict get [::fetsize::tech template] site_width]
    set fill [dict get [::fetsize::tech signoff] kit_fill]
    set cells {}
    set used 0.0
    foreach c [lrepeat 100 {*}[dict get [::fetsize::tech signoff] kit_rows]] {
        set w [kit_width $c]
        if {$used + $w > $width + 1e-6} break
        lappend cells $c
        set used [expr {$used + $w}]
    }
    set n [expr {round(($width - $used) / $sw)}]
    if {$n < 0 || abs($used + $n * $sw - $width) > 1e-6} {
        ::fetsize::fail 0505 "a kit row cannot fill $width um with whole sites"
    }
    return [kit_row $prefix [concat $cells [lrepeat $n $fill]] $orient $x $y]
}

# The other cells of the project, painted at their defaults into dir (the
# mixed arrangement places them beside the cell): {cell width ...}.
proc fetsize::signoff::others {cell dir} {
    set out {}
    foreach d [lsort [glob -nocomplain -type d -directory [file join $::fetsize::root cells] *]] {
        set o [file tail $d]
        if {$o eq $cell || ![file exists [file join $d $o.tcl]]} continue
        ::fetsize::extract::paint $o {} $dir
        lappend out $o [::fetsize::extract::width $o]
    }
    return $out
}

# A row pair from x = 0 at y: tap pairs at both ends and between items
# wherever the cells since the last tap column would pass the signoff
# tap_span. items: {cell inst orient width} for a double-height cell, or
# {kit cells - width} for kit cells in both rows (the top row flipped).
# Returns {uses U taps {x ...} width W}.
proc fetsize::signoff::tapped {tag items y} {
    set t [::fetsize::tech template]
    set r [dict get $t row_height]
    set h [dict get $t cell_height]
    set sw [dict get $t site_width]
    set span [dict get [::fetsize::tech signoff] tap_span]
    set u [tap_pair ${tag}t0 0 $y]
    set taps [list 0]
    set x $sw
    set seg 0.0
    set i 0
    foreach {c inst o w} $items {
        if {$seg > 0 && $seg + $w > $span + 1e-6} {
            lappend u {*}[tap_pair ${tag}t[incr i] $x $y]
            lappend taps $x
            set x [expr {$x + $sw}]
            set seg 0.0
        }
        if {$c eq "kit"} {
            lappend u {*}[lindex [kit_row ${tag}kb[incr i] $inst R0 $x $y] 0]
            lappend u {*}[lindex [kit_row ${tag}kt$i $inst MX $x [expr {$y + $r}]] 0]
        } else {
            lappend u [use $c $inst $o $x $y $w $h]
        }
        set x [expr {$x + $w}]
        set seg [expr {$seg + $w}]
    }
    lappend u {*}[tap_pair ${tag}t[incr i] $x $y]
    lappend taps $x
    return [dict create uses $u taps $taps width [expr {$x + $sw}]]
}

# Kit rows below (flipped) and above a row pair, tap cells at its tap columns.
proc fetsize::signoff::fill_rows {tag taps h} {
    set t [::fetsize::tech template]
    set r [dict get $t row_height]
    set sw [dict get $t site_width]
    set tap [dict get $t tap_cell]
    set u {}
    foreach {name orient y} [list below MX [expr {-$r}] above R0 $h] {
        set prev {}
        set i 0
        foreach x $taps {
            lappend u [use $tap ${tag}${name}t[incr i] $orient $x $y $sw $r]
            if {$prev ne "" && $x - $prev - $sw > 1e-6} {
                lappend u {*}[lindex [kit_fill ${tag}${name}$i [expr {$prev + $sw}] [expr {$x - $prev - $sw}] $orient $y] 0]
            }
            set prev $x
        }
    }
    return $u
}

# The arrangements the DRC gates judge, beside <cell>.mag in dir (w: the
# cell's width for the widths it was painted with). Tap columns at the row
# ends and wherever tap_span needs one:
#   <cell>_taps   the cell between kit tap pairs
#   <cell>_array  two row pairs, the upper one flipped: R0 MY R0 below,
#                 their mirror images in the other order above, so the cell
#                 abuts its mirror image at both edges and in x and y
#   <cell>_kit    the cell among kit logic cells: a pair of them on each
#                 side, a kit row below (flipped) and above
#   <cell>_mix    kit cells | every other project cell | the cell | its
#                 mirror image | kit cells, kit rows below and above
proc fetsize::signoff::arrangements {cell dir w} {
    set h [dict get [::fetsize::tech template] cell_height]
    set a [tapped t [list $cell c0 R0 $w] 0]
    ::fetsize::write_file [file join $dir ${cell}_taps.mag] [mag ${cell}_taps [dict get $a uses]]

    set lo [tapped l [list $cell c00 R0 $w $cell c01 MY $w $cell c02 R0 $w] 0]
    set hi [tapped u [list $cell c10 R180 $w $cell c11 MX $w $cell c12 R180 $w] $h]
    ::fetsize::write_file [file join $dir ${cell}_array.mag] \
        [mag ${cell}_array [concat [dict get $lo uses] [dict get $hi uses]]]

    set side [dict get [::fetsize::tech signoff] kit_side]
    set sw [expr {[tcl::mathop::+ {*}[lmap c $side {kit_width $c}]]}]
    set k [tapped k [list kit $side - $sw $cell c0 R0 $w kit $side - $sw] 0]
    ::fetsize::write_file [file join $dir ${cell}_kit.mag] \
        [mag ${cell}_kit [concat [dict get $k uses] [fill_rows k [dict get $k taps] $h]]]

    set items [list kit $side - $sw]
    foreach {o ow} [others $cell $dir] { lappend items $o o_$o R0 $ow }
    lappend items $cell c0 R0 $w $cell c1 MY $w kit $side - $sw
    set m [tapped m $items 0]
    ::fetsize::write_file [file join $dir ${cell}_mix.mag] \
        [mag ${cell}_mix [concat [dict get $m uses] [fill_rows m [dict get $m taps] $h]]]
    return [list ${cell}_taps ${cell}_array ${cell}_kit ${cell}_mix]
}

# Magic drc(full) of each top cell: {top {rule {boxes}} ...}; also writes
# the GDS of `all`, a cell holding every top drc_pitch apart in y (far past
# any rule's reach), for one run of the KLayout deck over them all.
proc fetsize::signoff::magic_drc {dir tops all} {
    set s "drc off\ndrc euclidean on\ndrc style drc(full)\nunits microns\n"
    foreach top $tops {
        append s "load $top\nselect top cell\nexpand\ndrc check\ndrc catchup\n"
        append s "puts \"FETSIZE-DRC $top \[list \[drc listall why\]\]\"\n"
    }
    append s "drc off\nload $all -force\n"
    set y 0
    foreach top $tops {
        append s "box values 0um ${y}um 1um [expr {$y + 1}]um\ngetcell $top\n"
        incr y [dict get [::fetsize::tech signoff] drc_pitch]
    }
    append s "gds write $all.gds\n"
    set out [::fetsize::magic $dir $s drc_magic.log]
    set res [dict create]
    foreach top $tops {
        if {![regexp "FETSIZE-DRC $top (\[^\n\]*)" $out -> r]} {
            ::fetsize::fail 0502 "Magic DRC of $top gave no result (see $dir/drc_magic.log)"
        }
        dict set res $top [lindex $r 0]
    }
    return $res
}

# Both decks on every arrangement of the cell laid out in dir (painted with
# `widths`), in a fresh folder dir/drc of this run's own: the cell's layout
# is copied there and the other cells painted there, so dir itself (the
# tests' from-source build) is left as it was. Returns {errors N report
# {lines}}.
proc fetsize::signoff::drc {cell dir {widths {}}} {
    set w [::fetsize::extract::width $cell $widths]
    set dir [file join $dir drc]
    file delete -force $dir
    file mkdir $dir
    file copy [file join [file dirname $dir] $cell.mag] $dir
    set tops [arrangements $cell $dir $w]
    set all ${cell}_drc
    set n 0
    set report {}
    dict for {top r} [magic_drc $dir $tops $all] {
        foreach {rule boxes} $r {
            incr n [llength $boxes]
            lappend report "magic $top: [llength $boxes] x $rule"
        }
    }
    # the KLayout deck once over every arrangement (its start-up is most
    # of a small cell's run); the deck works hierarchically and names the
    # cell it finds each item in: an item is each arrangement's that holds
    # that cell (one in the cell itself is in every arrangement), counted
    # once towards the verdict
    set k [::fetsize::klayout::drc [file join $dir $all.gds] $all $dir]
    incr n [dict get $k count]
    set holds [dict create]
    foreach top $tops {
        dict set holds $top [concat $top [regexp -all -inline -line {^use (\S+)} [::fetsize::read_file [file join $dir $top.mag]]]]
    }
    foreach top $tops {
        set rules {}
        foreach it [dict get $k items] {
            lassign $it in rule
            if {$in in [dict get $holds $top]} { dict incr rules $rule }
        }
        dict for {rule c} $rules { lappend report "klayout $top: $c x $rule" }
    }
    foreach it [dict get $k items] {
        lassign $it in rule
        set mine [lmap top $tops { if {$in ni [dict get $holds $top]} continue; set top }]
        if {![llength $mine]} { lappend report "klayout $all (between arrangements, in $in): 1 x $rule" }
    }
    return [dict create errors $n report $report]
}

# netgen LVS of a layout netlist against a schematic, a top cell's pins
# matched by name (netgen's way). netgen always exits 0, and a missing or
# unreadable netlist leaves no report (or crashes it): the reports of a
# previous run are removed first, and a run that leaves no final result
# is an error (FE-0506), never a match nor a mismatch. A match needs the
# final verdict, no property errors, matched pins, and no bad nets or
# elements in the JSON. flatten: subcircuits to flatten on both sides (a
# block judges its cells' rails through its own grid). out: the reports'
# name in dir (<out>.out, <out>.json, <out>.log). Returns the problems,
# each named by its class: "final result ...", "property errors", "pins
# do not match", "badnets in ...", "badelements in ...", "properties in ...".
proc fetsize::signoff::compare {dir layout schematic cell {flatten {}} {out lvs}} {
    package require json
    set setup "source [file join [::fetsize::kit] libs.tech netgen sky130A_setup.tcl]\n"
    foreach c $flatten {
        foreach side {1 2} { append setup "flatten class \"-circuit$side $c\"\n" }
    }
    ::fetsize::write_file [file join $dir lvs_setup.tcl] $setup
    foreach ext {out json log} { file delete [file join $dir $out.$ext] }
    set cwd [pwd]
    cd $dir
    set how ""
    if {[catch {exec netgen -batch lvs [list $layout $cell] [list $schematic $cell] \
                    lvs_setup.tcl $out.out -json >$out.log 2>@1} - opts]
        && [lindex [dict get $opts -errorcode] 0] eq "CHILDKILLED"} {
        set how "netgen killed by [lindex [dict get $opts -errorcode] 2]; "
    }
    cd $cwd
    set rep [file join $dir $out.out]
    set js [file join $dir $out.json]
    if {![file exists $rep] || ![regexp {Final result: ([^\n]*)} [::fetsize::read_file $rep] -> final]
        || ![file exists $js] || [catch {json::json2dict [::fetsize::read_file $js]} j]} {
        # the log's first complaint, else its last line
        set log [file join $dir $out.log]
        set lines [expr {[file exists $log] ? [lsearch -all -inline -not [split [::fetsize::read_file $log] \n] {}] : {{no log}}}]
        set why [lsearch -inline -regexp $lines {(?i)unable|cannot|error|outside|fault}]
        if {$why eq ""} { set why [lindex $lines end] }
        ::fetsize::fail 0506 "netgen did not compare $layout with $schematic ($cell): no final result or JSON report in $dir (${how}$out.log: [string trim $why])"
    }
    set text [::fetsize::read_file $rep]
    set problems {}
    if {![string match "Circuits match uniquely.*" $final]} {
        lappend problems "final result is not a unique match"
    }
    if {[string match "*Property errors were found*" $text]} { lappend problems "property errors" }
    if {[regexp -nocase {failed pin matching|pin mismatch|Cell pin lists are not equivalent} $text]} {
        lappend problems "pins do not match"
    }
    foreach c $j {
        foreach k {badnets badelements properties} {
            if {[dict exists $c $k] && [llength [dict get $c $k]]} {
                lappend problems "$k in [dict get $c name]"
            }
        }
    }
    return $problems
}

# The LVS gate of a cell: netgen (compare, pins by name), then, on a
# match, the cell by position. Two ports swapped in the schematic's
# .subckt line pass a compare by name, but every netlist that instantiates
# the cell (a block's, a bench's) binds its ports by position. So each
# side is wrapped in a subcircuit that instantiates the cell on nets
# n1..nk in its own .subckt order, and netgen compares the two wrappers: a
# port at another position is a mismatch there, the problem "ports by
# position: ...". Returns the problems (empty: match).
proc fetsize::signoff::lvs {dir layout schematic cell} {
    set problems [compare $dir $layout $schematic $cell]
    if {[llength $problems]} { return $problems }
    set w ${cell}_by_position
    set order {}
    foreach {side path} [list layout $layout schematic $schematic] {
        set ports [dict get [::fetsize::netlist::parse $path $cell] ports]
        dict set order $side $ports
        set nets {}
        for {set i 1} {$i <= [llength $ports]} {incr i} { lappend nets n$i }
        ::fetsize::write_file [file join $dir $w.$side.spice] \
            ".include [file normalize $path]\n.subckt $w $nets\nX0 $nets $cell\n.ends\n"
    }
    set p [compare $dir [file join $dir $w.layout.spice] [file join $dir $w.schematic.spice] $w {} lvs_by_position]
    if {![llength $p]} { return {} }
    set moved {}
    set i 0
    foreach a [dict get $order layout] b [dict get $order schematic] {
        incr i
        if {$a ne $b} { lappend moved "port $i is $a in the layout, $b in the schematic" }
    }
    if {![llength $moved]} { set moved [list "netgen on the wrappers: [join $p {; }]"] }
    return [list "ports by position: [join $moved {; }] (see $dir/lvs_by_position.out)"]
}

# The whole gate for one cell, on a fresh build from source: DRC, LVS
# against the hand CDL (cdl: another schematic, for tests), pin access of
# the control pins, and the XOR against every kit cell.
proc fetsize::signoff::cell {cell {dir ""} {widths {}} {cdl ""}} {
    if {$dir eq ""} { set dir [::fetsize::build_dir $cell] }
    set r [::fetsize::extract::all $cell $widths $dir]
    set d [drc $cell $dir $widths]
    if {$cdl eq ""} { set cdl [file join [::fetsize::cell_dir $cell] $cell.cdl] }
    set l [lvs $dir [dict get $r lvs] $cdl $cell]
    upvar #0 ::${cell}::cell geom
    set acc [::fetsize::access::of_layout $cell $dir]
    set short [::fetsize::access::short $acc [dict get $geom control] \
                   [dict get [::fetsize::tech tune] access_min]]
    set same [::fetsize::klayout::xor_kit [dict get $r gds] $cell]
    return [dict create drc $d lvs $l access $acc short $short kit_equal $same]
}

proc fetsize::cmd::signoff {args} {
    set o [::fetsize::parse_args signoff {-cell !required} $args]
    set cell [dict get $o cell]
    set r [::fetsize::signoff::cell $cell]
    set d [dict get $r drc]
    foreach line [dict get $d report] { puts $line }
    puts "$cell: DRC [dict get $d errors] errors (Magic drc(full) + KLayout: between taps, abutment array, among kit cells, beside the other cells)"
    set l [dict get $r lvs]
    puts "$cell: LVS [expr {[llength $l] ? "MISMATCH: [join $l {; }]" : "match"}]"
    dict for {pin a} [dict get $r access] {
        puts "$cell: pin $pin: [dict get $a min] access points in the worst placement ([dict get $a worst])"
    }
    set s [dict get $r short]
    set k [dict get $r kit_equal]
    puts "$cell: XOR against sky130_fd_sc_hd: [expr {[llength $k] ? "EQUAL to [join $k {, }]" : "no cell equal"}]"
    if {[dict get $d errors] || [llength $l] || [llength $s] || [llength $k]} {
        ::fetsize::fail 0503 "$cell fails sign-off"
    }
}
