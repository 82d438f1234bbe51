# The double-height frame every fetsize cell is drawn in (runs inside Magic).
# Bottom row as an hd row, top row flipped: VGND rails at y = 0 and y = H,
# VPWR at the middle, one n-well straddling it, implant bands and the
# abutment box as the hd cells have them, so the cell abuts the kit's cells
# and its own mirror images. `p` is the merged dict (rules, template, params).

namespace eval fetsize::template {
    namespace import ::fetsize::paint::*
}

# Mirror a bottom-row y into the top row.
proc fetsize::template::flip {p y} {
    return [::fetsize::paint::snap [expr {[dict get $p cell_height] - $y}]]
}

# width: cell width in um (a whole number of sites). Draws wells, rails,
# implant hints, power and bulk ports; returns the frame extents.
proc fetsize::template::frame {p width} {
    set h   [dict get $p cell_height]
    set r   [dict get $p row_height]
    set rw  [expr {[dict get $p rail_width] / 2.0}]
    set site [dict get $p site_width]
    set nsites [expr {round($width / $site)}]
    if {abs($nsites * $site - $width) > 1e-6} {
        error "FE-0210: cell width $width is not a whole number of $site um sites"
    }
    set nb [dict get $p nwell_bottom]
    set no [dict get $p nwell_over]
    set so [dict get $p sdm_over]

    # Wells first: n-well painted over n-diffusion would turn it into p.
    set nw [gen_rect nwell [expr {-$no}] $nb [expr {$width + $no}] [flip $p $nb]]
    set nt [dict get $p nsdm_top]
    gen_rect pwell 0 0 $width $nt
    gen_rect pwell 0 [flip $p $nt] $width $h

    # Rails: met1, full width, on the abutment edges and the middle.
    set vgnd_b [gen_rect metal1 0 [expr {-$rw}] $width $rw]
    set vpwr   [gen_rect metal1 0 [expr {$r - $rw}] $width [expr {$r + $rw}]]
    set vgnd_t [gen_rect metal1 0 [expr {$h - $rw}] $width [expr {$h + $rw}]]
    # The outer rails are shared with the neighbouring rows: an li1 strip
    # with an mcon on every li1 track, as the hd cells have, so mcons of a
    # kit cell above or below land on ours, never 0.1 um beside them (ct.2).
    foreach y [list 0 $h] { rail_strip $p $width $y }

    set xm [::fetsize::paint::snap [expr {$width / 2.0}]]
    gen_port metal1 VGND 3 bidirectional ground $xm 0
    gen_port metal1 VGND 3 bidirectional ground $xm $h
    gen_port metal1 VPWR 6 bidirectional power  $xm $r
    gen_port nwell  VPB  5 bidirectional power  $xm [::fetsize::paint::snap [expr {($nb + $r - $rw) / 2.0}]]
    set yv [::fetsize::paint::snap [expr {($rw + $nt) / 2.0}]]
    gen_port pwell  VNB  4 bidirectional ground $xm $yv
    gen_port pwell  VNB  4 bidirectional ground $xm [flip $p $yv]

    # Abutment box, LEF site and implant bands (mask hints, internal units).
    set U {x {::fetsize::paint::u $x}}
    set W [apply $U $width]
    property FIXED_BBOX "0 0 $W [apply $U $h]"
    property LEFclass CORE
    property LEFsite [dict get $p site_name]
    property LEFsymmetry "X Y"
    set ps [dict get $p psdm_bottom]
    property MASKHINTS_NSDM 0 [apply $U [expr {-$so}]] $W [apply $U $nt] \
                            0 [apply $U [flip $p $nt]] $W [apply $U [expr {$h + $so}]]
    property MASKHINTS_PSDM 0 [apply $U $ps] $W [apply $U [flip $p $ps]]
    return [dict create width $width height $h nwell $nw \
                rails [list VGND $vgnd_b VPWR $vpwr VGND $vgnd_t]]
}

# li1 along a rail, with an mcon centred on each li1 x-track.
proc fetsize::template::rail_strip {p width y} {
    set t [dict get $p tracks li1]
    set m [expr {[dict get $p mcon] / 2.0}]
    set snap ::fetsize::paint::snap
    gen_rect locali 0 [$snap [expr {$y - $m}]] $width [$snap [expr {$y + $m}]]
    for {set x [dict get $t x_offset]} {$x < $width} {set x [expr {$x + [dict get $t x_pitch]}]} {
        gen_contact $p mcon [$snap $x] $y
    }
}

# An li1 strap from a contact column to a rail; mcon: whether the strap
# needs its own contact to the rail's met1 (not on a rail with a strip).
proc fetsize::template::tie {p x y_from y_rail {mcon 1}} {
    set h [expr {[dict get $p li_width] / 2.0}]
    set x1 [::fetsize::paint::snap [expr {$x - $h}]]
    set x2 [::fetsize::paint::snap [expr {$x + $h}]]
    set m [expr {[dict get $p mcon] / 2.0}]
    set lo [expr {min($y_from, $y_rail - $m)}]
    set hi [expr {max($y_from, $y_rail + $m)}]
    gen_rect locali $x1 [::fetsize::paint::snap $lo] $x2 [::fetsize::paint::snap $hi]
    if {$mcon} { gen_contact $p mcon $x $y_rail }
    return [list $x1 $lo $x2 $hi]
}

proc fetsize::template::same {p y} { return $y }
