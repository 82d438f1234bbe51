# Cell sign-off: Magic drc(full) and the kit's KLayout deck on the cell
# placed between kit tap cells and in an abutment array, and netgen LVS
# against the hand-written CDL. A lone cell always shows the tap rules
# (nwell.4, LU.2, LU.3), so the DRC gates judge only the two arrangements.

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

# Kit cells for a row of the given width: those of cells, in order, that
# fit, then fill cells to the width (a cell's width follows its widths).
proc fetsize::signoff::fit_row {cells fill width} {
    set out {}
    set x 0.0
    foreach c $cells {
        set w [kit_width $c]
        if {$x + $w > $width + 1e-6} break
        lappend out $c
        set x [expr {$x + $w}]
    }
    set w [kit_width $fill]
    while {$x + $w < $width + 1e-6} {
        lappend out $fill
        set x [expr {$x + $w}]
    }
    return $out
}

# The arrangements the DRC gates judge, beside <cell>.mag in dir:
#   <cell>_taps   the cell between kit tap pairs
#   <cell>_array  three columns (R0, MY, R0) by two row pairs (the upper
#                 pair flipped), tap pairs at both ends
#   <cell>_kit    the cell among kit logic cells: a pair of them on each
#                 side, a kit row below (flipped) and above (tech/signoff.tcl
#                 kit_rows as far as they fit, then fill), taps at the ends
proc fetsize::signoff::arrangements {cell dir w} {
    set t [::fetsize::tech template]
    set h [dict get $t cell_height]
    set r [dict get $t row_height]
    set sw [dict get $t site_width]
    set tap [dict get $t tap_cell]
    set u [tap_pair tl 0 0]
    lappend u [use $cell c0 R0 $sw 0 $w $h]
    lappend u {*}[tap_pair tr [expr {$sw + $w}] 0]
    ::fetsize::write_file [file join $dir ${cell}_taps.mag] [mag ${cell}_taps $u]

    set u {}
    foreach pair {0 1} {
        set y [expr {$pair * $h}]
        lappend u {*}[tap_pair tl$pair 0 $y]
        set x $sw
        foreach col {0 1 2} o [list R0 MY R0] {
            if {$pair} { set o [dict get {R0 MX MY R180} $o] }
            lappend u [use $cell c$pair$col $o $x $y $w $h]
            set x [expr {$x + $w}]
        }
        lappend u {*}[tap_pair tr$pair $x $y]
    }
    ::fetsize::write_file [file join $dir ${cell}_array.mag] [mag ${cell}_array $u]

    set k [::fetsize::tech signoff]
    set side [dict get $k kit_side]
    set u [tap_pair tl 0 0]
    lassign [kit_row lb $side R0 $sw 0] ub x
    lassign [kit_row lt $side MX $sw $r] ut -
    lappend u {*}$ub {*}$ut [use $cell c0 R0 $x 0 $w $h]
    set x [expr {$x + $w}]
    lassign [kit_row rb $side R0 $x 0] ub -
    lassign [kit_row rt $side MX $x $r] ut x
    lappend u {*}$ub {*}$ut {*}[tap_pair tr $x 0]
    set width [expr {$x + $sw}]
    set row [list $tap {*}[fit_row [dict get $k kit_rows] [dict get $k kit_fill] [expr {$width - 2 * $sw}]] $tap]
    foreach {name orient y} [list below MX [expr {-$r}] above R0 $h] {
        lassign [kit_row $name $row $orient 0 $y] ur end
        if {abs($end - $width) > 1e-6} {
            ::fetsize::fail 0505 "tech/signoff.tcl: kit_rows make a row $end um wide, the pair row is $width"
        }
        lappend u {*}$ur
    }
    ::fetsize::write_file [file join $dir ${cell}_kit.mag] [mag ${cell}_kit $u]
    return [list ${cell}_taps ${cell}_array ${cell}_kit]
}

# Magic drc(full) of each top cell: {top {rule {boxes}} ...}; also writes
# each top's GDS for the KLayout deck.
proc fetsize::signoff::magic_drc {dir tops} {
    set s "drc off\ndrc euclidean on\ndrc style drc(full)\nunits microns\n"
    foreach top $tops {
        append s "load $top\nselect top cell\nexpand\ndrc check\ndrc catchup\n"
        append s "puts \"FETSIZE-DRC $top \[list \[drc listall why\]\]\"\n"
        append s "gds write $top.gds\n"
    }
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

# Both decks on both arrangements. Returns {errors N report {lines}}.
# widths: those the layout in dir was painted with (its width follows).
proc fetsize::signoff::drc {cell dir {widths {}}} {
    set tops [arrangements $cell $dir [::fetsize::extract::width $cell $widths]]
    set n 0
    set report {}
    dict for {top r} [magic_drc $dir $tops] {
        foreach {rule boxes} $r {
            incr n [llength $boxes]
            lappend report "magic $top: [llength $boxes] x $rule"
        }
    }
    foreach top $tops {
        set k [::fetsize::klayout::drc [file join $dir $top.gds] $top $dir]
        incr n [dict get $k count]
        dict for {rule c} [dict get $k rules] { lappend report "klayout $top: $c x $rule" }
    }
    return [dict create errors $n report $report]
}

# netgen LVS of a layout netlist against a schematic. netgen always exits
# 0: a match needs the final verdict, no property errors, matched pins,
# and no bad nets or elements in the JSON. flatten: subcircuits to flatten
# on both sides (a block judges its cells' rails through its own grid).
proc fetsize::signoff::lvs {dir layout schematic cell {flatten {}}} {
    package require json
    set setup "source [file join [::fetsize::kit] libs.tech netgen sky130A_setup.tcl]\n"
    foreach c $flatten {
        foreach side {1 2} { append setup "flatten class \"-circuit$side $c\"\n" }
    }
    ::fetsize::write_file [file join $dir lvs_setup.tcl] $setup
    set cwd [pwd]
    cd $dir
    catch {exec netgen -batch lvs [list $layout $cell] [list $schematic $cell] \
               lvs_setup.tcl lvs.out -json >netgen.log 2>@1}
    cd $cwd
    set out [::fetsize::read_file [file join $dir lvs.out]]
    set problems {}
    if {![string match "*Final result: Circuits match uniquely.*" $out]} {
        lappend problems "final result is not a unique match"
    }
    if {[string match "*Property errors were found*" $out]} { lappend problems "property errors" }
    if {[regexp -nocase {failed pin matching|pin mismatch|Cell pin lists are not equivalent} $out]} {
        lappend problems "pins do not match"
    }
    set j [json::json2dict [::fetsize::read_file [file join $dir lvs.json]]]
    foreach c $j {
        foreach k {badnets badelements properties} {
            if {[dict exists $c $k] && [llength [dict get $c $k]]} {
                lappend problems "$k in [dict get $c name]"
            }
        }
    }
    return $problems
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
    puts "$cell: DRC [dict get $d errors] errors (Magic drc(full) + KLayout: between taps, abutment array, among kit cells)"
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
