# A small legalizer for rows of mixed heights. The stock detailed placer
# fails (DPL-0036) above about 75% with double-height cells (notes/pnr.md);
# this one packs biggest cells first, each into the free interval nearest its
# global-placement spot, butted against one end of it so that the free space
# stays in few, long pieces. Double-height cells go only where a row of their
# own site starts, in that row's orientation. All positions are in sites.

# Free intervals {a b} (half open) minus [a, b).
proc fetsize::or::iv_cut {ivs a b} {
    set out {}
    foreach iv $ivs {
        lassign $iv l r
        if {$b <= $l || $a >= $r} { lappend out $iv; continue }
        if {$l < $a} { lappend out [list $l $a] }
        if {$b < $r} { lappend out [list $b $r] }
    }
    return $out
}

proc fetsize::or::iv_and {p q} {
    set out {}
    foreach i $p {
        foreach j $q {
            set l [expr {max([lindex $i 0], [lindex $j 0])}]
            set r [expr {min([lindex $i 1], [lindex $j 1])}]
            if {$l < $r} { lappend out [list $l $r] }
        }
    }
    return $out
}

# Where the rows of each site start: site -> {y orient ...}.
proc fetsize::or::site_starts {} {
    set starts {}
    foreach r [[ord::get_db_block] getRows] {
        dict set starts [[$r getSite] getName] [lindex [$r getOrigin] 1] [$r getOrient]
    }
    return $starts
}

proc fetsize::or::legalize {} {
    set block [ord::get_db_block]
    set rows [hd_rows]
    set row0 [lindex $rows 0 0]
    set x0 [lindex [$row0 getOrigin] 0]
    set sw [$row0 getSpacing]
    set sh [[$row0 getSite] getHeight]
    set nsites [$row0 getSiteCount]
    set ys [lmap rr $rows { lindex $rr 1 }]
    set free [lrepeat [llength $rows] [list [list 0 $nsites]]]
    set movable {}
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        set w [expr {[$m getWidth] / $sw}]
        lassign [$inst getLocation] x y
        if {[$inst getPlacementStatus] in {FIRM FIXED LOCKED}} {
            set r [lsearch $ys $y]
            set a [expr {($x - $x0) / $sw}]
            lset free $r [iv_cut [lindex $free $r] $a [expr {$a + $w}]]
        } else {
            lappend movable [list $inst [expr {[$m getHeight] / $sh}] $w [$inst getName]]
        }
    }
    # biggest first: height, then width; names break ties
    set movable [lsort -index 3 $movable]
    set movable [lsort -integer -decreasing -index 2 $movable]
    set movable [lsort -integer -decreasing -index 1 $movable]
    set starts [site_starts]
    foreach c $movable {
        lassign $c inst h w name
        set site [[$inst getMaster] getSite]
        set sname [expr {$site eq "NULL" ? [hd_site] : [$site getName]}]
        lassign [$inst getLocation] xg yg
        set xd [expr {double($xg - $x0) / $sw}]
        set best {}
        dict for {y orient} [dict get $starts $sname] {
            set r [lsearch $ys $y]
            if {$r < 0 || $r + $h > [llength $rows]} continue
            set ivs [lindex $free $r]
            for {set k 1} {$k < $h} {incr k} { set ivs [iv_and $ivs [lindex $free [expr {$r + $k}]]] }
            foreach iv $ivs {
                lassign $iv a b
                if {$b - $a < $w} continue
                set xs [expr {abs($a - $xd) <= abs($b - $w - $xd) ? $a : $b - $w}]
                set cost [expr {abs($xs - $xd) * $sw + abs($y - $yg)}]
                if {$best eq "" || $cost < [lindex $best 0]} {
                    set best [list $cost $r $xs $y $orient]
                }
            }
        }
        if {$best eq ""} {
            error "FE-0605: legalize: no room for $name ([[$inst getMaster] getName], $w sites x $h rows)"
        }
        lassign $best cost r xs y orient
        $inst setOrient $orient              ;# keeps the origin: place after
        $inst setLocation [expr {$x0 + $xs * $sw}] $y
        $inst setPlacementStatus PLACED
        for {set k 0} {$k < $h} {incr k} {
            set rk [expr {$r + $k}]
            lset free $rk [iv_cut [lindex $free $rk] $xs [expr {$xs + $w}]]
        }
    }
    return [llength $movable]
}
