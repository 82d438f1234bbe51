# Test 53's reader and gate for a sequential cell's datasheet (a TDC bin:
# tests/02_cells/53_datasheet.tcl; needs datasheet.tcl, datasheet_multi.tcl
# and constraint.tcl). Its timing table ("| cell | corner | D->Z r / f ps |
# CLK->Q r / f ps | setup D r / f ps | hold D r / f ps | min pulse CLK high /
# low ps | energy per sample fJ | C D / CLK fF | area um2 |") at the sheet's
# stated point: the cell's rows against the bench (its arcs simulated
# there, setup, hold and pulse widths found by the bench's bisection at
# that transition under the Liberty's stated criterion, the energy per
# sample from the clock's own edges, capacitances from the same edges, the
# area from the layout), the kit peer's rows against the kit's Liberty read
# and interpolated by the bench's own reader. The device table by gate and
# the size against the extraction and the layout (datasheet_multi.tcl).

# A column's figures by its header: kind and keys (one per "a / b" part).
proc seq_column {head clk} {
    set w [lindex $head 0]
    if {[regexp {^(\S+)->(\S+)$} $w -> a b]} {
        return [expr {$a eq $clk ? {delay {clkq_rise clkq_fall}} : {delay {dz_rise dz_fall}}}]
    }
    switch -glob -- $head {
        setup* { return {delay {setup_rise setup_fall}} }
        hold*  { return {delay {hold_rise hold_fall}} }
        "min pulse*" { return {delay {mpw_high mpw_low}} }
        "energy per sample*" { return {energy {e_sample}} }
        "C *"  { return {capacitance {cap_d cap_clk}} }
        area*  { return {area {area}} }
    }
    error "datasheet: column '$head'"
}

# The timing table's rows: {label corner} -> key -> {value (SI) kind}; a
# field "-" (no such arc) gives no key.
proc seq_sheet_rows {text clk} {
    lassign [md_table $text "cell | corner"] head rows
    set out {}
    foreach r $rows {
        set label [string map {** ""} [lindex $r 0]]
        set corner [lindex $r 1]
        dict set out [list $label $corner] {}
        foreach h [lrange $head 2 end] v [lrange $r 2 end] {
            set unit [lindex $h end]
            if {![dict exists $::units $unit]} { error "datasheet: column '$h': unit $unit" }
            lassign [seq_column $h $clk] kind keys
            if {[string trim $v] eq "-"} continue
            set parts [split $v /]
            if {[llength $parts] != [llength $keys]} { error "datasheet: '$v' in $label $corner, column '$h'" }
            foreach key $keys x $parts {
                if {![string is double -strict [string trim $x]]} { error "datasheet: '$v' in $label $corner" }
                dict set out [list $label $corner] $key [list [expr {[string trim $x] * [dict get $::units $unit]}] $kind]
            }
        }
    }
    return $out
}

# The index of the first line after the table whose header is line k.
proc table_end {lines k} {
    for {set i [expr {$k + 1}]} {$i < [llength $lines]} {incr i} {
        if {![string match |* [lindex $lines $i]]} { return $i }
    }
    return [llength $lines]
}

# The text with one figure of the timing table replaced: row label (no
# **), corner, key, value (SI).
proc seq_patch {text label corner key value clk} {
    set lines [split $text \n]
    set k [lsearch -glob $lines "| cell | corner *"]
    set head [cells_of [lindex $lines $k]]
    set out {}
    set hit 0
    set n -1
    foreach line $lines {
        incr n
        set f [cells_of $line]
        # only the rows of the flop's table (the code-density and tau
        # tables have rows of the same cell and corner)
        set mine [expr {$n > $k && [string match |* $line] && [table_end $lines $k] > $n}]
        if {$mine && [string map {** ""} [lindex $f 0]] eq $label && [lindex $f 1] eq $corner} {
            for {set c 2} {$c < [llength $head]} {incr c} {
                set h [lindex $head $c]
                lassign [seq_column $h $clk] kind keys
                set i [lsearch $keys $key]
                if {$i < 0} continue
                set parts [split [lindex $f $c] /]
                lset parts $i " [format %.6g [expr {$value / [dict get $::units [lindex $h end]]}]] "
                lset f $c [string trim [join $parts /]]
                set hit 1
            }
            set line "| [join $f { | }] |"
        }
        lappend out $line
    }
    if {!$hit} { error "patch: no $key in row $label $corner" }
    join $out \n
}

# --- references ------------------------------------------------------------------------

# The bench's figures of the cell at a corner: r (the arcs' results),
# cases, the search results, vdd.
proc seq_cell_refs {cell model r cases sr vdd} {
    set clk [dict get $model ff clock]
    set ref [dict create]
    foreach c $cases {
        set f [bench::arc_figures $r $c $vdd $model]
        if {[dict get $c pin] eq $clk} {
            set f [dict merge $f [bench::clk_figures $r $c $vdd $model]]
            dict set ref clkq_rise [dict get $f cell_rise]
            dict set ref clkq_fall [dict get $f cell_fall]
            dict set ref e_sample [expr {[dict get $f clk_rise_energy] + [dict get $f clk_fall_energy]}]
            dict set ref cap_clk [expr {([dict get $f clk_rise_cin] + [dict get $f clk_fall_cin]) / 2}]
        } else {
            dict set ref dz_rise [dict get $f cell_rise]
            dict set ref dz_fall [dict get $f cell_fall]
            dict set ref cap_d [expr {([dict get $f cin_rise] + [dict get $f cin_fall]) / 2}]
        }
    }
    foreach {key tag} {setup_rise setup_rise setup_fall setup_fall hold_rise hold_rise hold_fall hold_fall} {
        dict set ref $key [bench::search_value $sr $tag]
    }
    foreach kind {high low} {
        dict set ref mpw_$kind [tcl::mathfunc::max {*}[lmap e {rise fall} {bench::search_value $sr mpw_${kind}_$e}]]
    }
    dict set ref area [tcl::mathop::* {*}[bench::boundary $cell]]
    return $ref
}

# Bilinear (or linear) interpolation of a constraint table at the clock's
# and the data's transition, extrapolated past the edges as STA does.
proc seq_interp {tb cs ds} {
    lassign [lib::bracket [dict get $tb rel] $cs] i0 i1 fx
    set v [dict get $tb values]
    if {![llength [dict get $tb con]]} {
        return [expr {[lindex $v $i0 0] + $fx * ([lindex $v $i1 0] - [lindex $v $i0 0])}]
    }
    lassign [lib::bracket [dict get $tb con] $ds] j0 j1 fy
    set a [expr {[lindex $v $i0 $j0] + $fy * ([lindex $v $i0 $j1] - [lindex $v $i0 $j0])}]
    set b [expr {[lindex $v $i1 $j0] + $fy * ([lindex $v $i1 $j1] - [lindex $v $i1 $j0])}]
    expr {$a + $fx * ($b - $a)}
}

proc seq_interp1 {tb s} {
    lassign [lib::bracket [dict get $tb slew] $s] i0 i1 fx
    set v [dict get $tb values]
    expr {[lindex $v $i0] + $fx * ([lindex $v $i1] - [lindex $v $i0])}
}

# A kit flop's figures from the kit's Liberty at the point: CLK->Q, setup
# and hold of D (both at the point's transition), pulse widths, the CLK
# pin's rise + fall energy, capacitances, area.
proc seq_kit_refs {corner peer slew load} {
    set file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [spec corners $corner kit_lib]]
    set name sky130_fd_sc_hd__$peer
    set L [lib::load_cell $file $name]
    set u [lib::units $L]
    set ref [dict create]
    set t [lib::timing $L $name Q CLK]
    foreach {k e} {clkq_rise cell_rise clkq_fall cell_fall} {
        dict set ref $k [expr {[lib::interp [lib::table $L $t $e] $slew $load] * [dict get $u time]}]
    }
    foreach {k type} {setup setup_rising hold hold_rising} {
        set g [bench::constraint_group $L $name D $type]
        foreach e {rise fall} {
            dict set ref ${k}_$e [expr {[seq_interp [lib::ctable $L $g ${e}_constraint] $slew $slew] * [dict get $u time]}]
        }
    }
    set g [bench::constraint_group $L $name CLK min_pulse_width]
    dict set ref mpw_high [expr {[seq_interp [lib::ctable $L $g rise_constraint] $slew $slew] * [dict get $u time]}]
    dict set ref mpw_low [expr {[seq_interp [lib::ctable $L $g fall_constraint] $slew $slew] * [dict get $u time]}]
    set pw [lib::group [lib::pin $L $name CLK] internal_power]
    dict set ref e_sample [expr {([seq_interp1 [lib::table1 $L $pw rise_power] $slew] + [seq_interp1 [lib::table1 $L $pw fall_power] $slew]) * [dict get $u energy]}]
    dict set ref cap_d [expr {[lib::attr [lib::pin $L $name D] capacitance] * [dict get $u cap]}]
    dict set ref cap_clk [expr {[lib::attr [lib::pin $L $name CLK] capacitance] * [dict get $u cap]}]
    dict set ref area [lib::attr [lib::cell $L $name] area]
    return $ref
}

# --- the gate --------------------------------------------------------------------------

# Every figure of the timing table against refs ({label corner} -> key ->
# value, with source): the gate's mismatch listing the misses, else the ok lines. Every
# row of refs must be in the text and every figure of the text have a
# reference (the kit's D->Z: none, "-").
proc seq_sheet_gate {text refs clk} {
    set figs [seq_sheet_rows $text $clk]
    set ok {}
    set bad {}
    dict for {key ref} $refs {
        if {![dict exists $figs $key]} { lappend bad "row [join $key { }] missing" }
    }
    dict for {key row} $figs {
        lassign $key label corner
        if {![dict exists $refs $key]} { lappend bad "row [join $key { }] has no reference"; continue }
        set ref [dict get $refs $key]
        dict for {k vk} $row {
            lassign $vk v kind
            if {![dict exists $ref $k]} { lappend bad "$label $corner $k: no reference"; continue }
            set msg "$label $corner $k: datasheet [bench::fmt $kind $v], [dict get $ref source] [bench::fmt $kind [dict get $ref $k]]"
            if {[bench::within $kind $v [dict get $ref $k]]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit $kind]" }
        }
        foreach k [dict keys $ref] {
            if {$k ni {source cell} && ![dict exists $row $k] && $label eq [dict get $ref cell]} {
                lappend bad "$label $corner: no $k"
            }
        }
    }
    if {[llength $bad]} { judge::mismatch datasheet $bad }
    return $ok
}
