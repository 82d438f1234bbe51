# Floorplan and taps of a block with double-height cells (notes/pnr.md):
# the core on the site/row grid, hd rows plus the cells' own double-height
# rows (-additional_sites), and tap cells in aligned columns so that no
# double-height row pair is cut more often than needed.

# Cell area in site-rows (a double-height cell counts its two rows).
proc fetsize::or::cell_site_rows {site} {
    set sw [$site getWidth]
    set sh [$site getHeight]
    set n 0
    foreach inst [[ord::get_db_block] getInsts] {
        set m [$inst getMaster]
        incr n [expr {([$m getWidth] / $sw) * ([$m getHeight] / $sh)}]
    }
    return $n
}

# Tap column positions (in sites from the core's left edge) for a width.
proc fetsize::or::tap_columns {width} {
    set cols {}
    for {set x [env TAP_OFFSET_SITES]} {$x < $width} {incr x [env TAP_PITCH_SITES]} {
        lappend cols $x
    }
    return $cols
}

# The widest core (in sites) that keeps the cells at CORE_UTILIZATION or
# more: ORFS's meaning, cells without taps over the core.
proc fetsize::or::core_width {cells rows} {
    set target [expr {[env CORE_UTILIZATION] / 100.0}]
    set w [expr {int(ceil(double($cells) / $rows))}]
    set best 0
    for {} {$w <= 4 * $cells / $rows + 4} {incr w} {
        set taps [expr {[llength [tap_columns $w]] * $rows}]
        if {$cells + $taps > $w * $rows} continue
        if {double($cells) / ($w * $rows) >= $target - 1e-9} { set best $w }
    }
    if {!$best} { error "FE-0603: no core width holds the cells at [env CORE_UTILIZATION]%" }
    return $best
}

proc fetsize::or::floorplan {} {
    set site [find_site [env PLACE_SITE]]
    set sw [um [$site getWidth]]
    set sh [um [$site getHeight]]
    set rows [env CORE_ROWS]
    if {$rows % 2} { error "FE-0604: CORE_ROWS $rows is odd: double-height rows need pairs" }
    set w [core_width [cell_site_rows $site] $rows]
    set mx [expr {[env CORE_MARGIN_SITES] * $sw}]
    set my [expr {[env CORE_MARGIN_ROWS] * $sh}]
    set cx [expr {$mx + $w * $sw}]
    set cy [expr {$my + $rows * $sh}]
    initialize_floorplan -site [env PLACE_SITE] -additional_sites [env ADDITIONAL_SITES] \
        -die_area [list 0 0 [expr {$cx + $mx}] [expr {$cy + $my}]] \
        -core_area [list $mx $my $cx $cy]
    source [file join [env PLATFORM_DIR] make_tracks.tcl]
    return [dict create core_sites $w core_rows $rows \
                core_w [expr {$w * $sw}] core_h [expr {$rows * $sh}]]
}

# The hd rows, bottom up: {row y orient} each.
proc fetsize::or::hd_rows {} {
    set out {}
    foreach r [[ord::get_db_block] getRows] {
        if {[[$r getSite] getName] eq [env PLACE_SITE]} {
            lappend out [list $r [lindex [$r getOrigin] 1] [$r getOrient]]
        }
    }
    return [lsort -integer -index 1 $out]
}

# One tap per hd row in every column, in the row's orientation, FIRM.
proc fetsize::or::taps {} {
    set block [ord::get_db_block]
    set master [[ord::get_db] findMaster [env TAP_CELL_NAME]]
    set n 0
    foreach rr [hd_rows] {
        lassign $rr row y orient
        set x0 [lindex [$row getOrigin] 0]
        set sw [$row getSpacing]
        foreach c [tap_columns [$row getSiteCount]] {
            set inst [odb::dbInst_create $block $master TAP_[incr n]]
            $inst setOrient $orient          ;# keeps the origin: place after
            $inst setLocation [expr {$x0 + $c * $sw}] $y
            $inst setPlacementStatus FIRM
        }
    }
    return $n
}
