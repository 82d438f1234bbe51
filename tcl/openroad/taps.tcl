# Taps of a block with double-height cells (notes/pnr.md): the kit's tap
# cell in aligned columns, one in every hd row of each column, so that no
# double-height row pair is cut more often than the taps' reach needs (the
# stock tapcell staggers them and cuts every pair twice as often). Run as
# the TAPCELL_TCL of orfs/fetsize.mk (orfs/tapcell.tcl).

# Tap column positions (in sites from the row's left end) for a width.
proc fetsize::or::tap_columns {width} {
    set cols {}
    for {set x [env TAP_OFFSET_SITES]} {$x < $width} {incr x [env TAP_PITCH_SITES]} {
        lappend cols $x
    }
    return $cols
}

# The hd site: the lowest of the rows' sites (ORFS erases PLACE_SITE from
# the environment of the stages after the floorplan).
proc fetsize::or::hd_site {} {
    set best ""
    foreach r [[ord::get_db_block] getRows] {
        set s [$r getSite]
        if {$best eq "" || [$s getHeight] < [$best getHeight]} { set best $s }
    }
    if {$best eq ""} { error "FE-0652: the block has no rows" }
    return [$best getName]
}

# The hd rows, bottom up: {row y orient} each.
proc fetsize::or::hd_rows {} {
    set hd [hd_site]
    set out {}
    foreach r [[ord::get_db_block] getRows] {
        if {[[$r getSite] getName] eq $hd} {
            lappend out [list $r [lindex [$r getOrigin] 1] [$r getOrient]]
        }
    }
    return [lsort -integer -index 1 $out]
}

# One tap per hd row in every column, in the row's orientation, FIRM.
proc fetsize::or::taps {} {
    set block [ord::get_db_block]
    set master [[ord::get_db] findMaster [env TAP_CELL_NAME]]
    if {$master eq "NULL"} { error "FE-0609: tap cell [env TAP_CELL_NAME] is in no LEF" }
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
