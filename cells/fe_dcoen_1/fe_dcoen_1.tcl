# fe_dcoen_1: DCO ring start gate, Y = !(A & EN).
# EN = 0 holds Y high and stops the ring; EN = 1 makes the cell an inverting
# ring stage. A drives the nMOS next to Y, EN the one next to VGND, so A is
# the fast input.
#
# Floorplan (4 sites x two rows): each row holds one NAND2 finger, the top
# row a mirror image of the bottom one, so every device is two parallel
# fingers. Each input is one poly line through all four of its devices; A is
# contacted in the bottom row's middle band, EN in the top row's. Y is one
# li1 spine up the middle contact column, with a pad in each band:
#
#   top row    nMOS  VGND | EN | x1 | A | Y        (Y jogs to the spine)
#              band  [EN pad]        [Y pad  ]
#              pMOS  VPWR | EN | Y  | A | VPWR     (straps to the middle rail)
#   bottom row pMOS  VPWR | EN | Y  | A | VPWR
#              band  [Y pad ]        [A pad  ]
#              nMOS  VGND | EN | x0 | A | Y
#
# The gencell contract: _defaults (the widths, written back by `make tune`),
# _check (numbered errors, nothing painted), _draw (inside Magic).

namespace eval fe_dcoen_1 {
    # Floorplan numbers (um). The pads hold two met1 y-tracks (1.19, 1.53)
    # with an mcon's room, so each pin keeps two access points at any x phase.
    # The loop keeps wn >= 0.42: narrower nFETs extract as special_nfet_01v8.
    # wn_max: the nMOS top stays 0.125 (nsdm surround) under the nsdm band's
    # edge, or the implant steps out of the band (KLayout nsdm.1); wp_max: the
    # pMOS contacts' li1 keeps li.3 from the pads.
    variable cell [dict create \
        width     1.84 \
        x0        0.375 \
        yn0       0.235 \
        yp1       2.485 \
        pad_lo    1.105 \
        pad_hi    1.615 \
        edge_li   0.085 \
        li_low    0.255 \
        wn_max    0.65 \
        wp_max    0.68 \
        ranges    {wn {0.42 0.65} wp {0.42 0.68}} \
        control   {A EN} \
        bench     {in A out Y hold {EN 1}} \
        cdl_widths {XMN* {$wn} XMP* {$wp}} \
    ]
}

# Finger widths (um): wn for each nMOS, wp for each pMOS, both rows.
proc fe_dcoen_1::_defaults {} {
    return {wn 0.65 wp 0.68} ;# tuned
}

# A width below the device minimum, off grid or above what the floorplan
# holds is a numbered error.
proc fe_dcoen_1::_check {tech params} {
    variable cell
    set grid [dict get $tech rules grid]
    foreach k [dict keys $params] {
        if {$k ni {wn wp}} { error "FE-0101: fe_dcoen_1: unknown width '$k' (known: wn, wp)" }
    }
    foreach {k dev} {wn nfet wp pfet} {
        set w [dict get $params $k]
        if {![string is double -strict $w]} {
            error "FE-0102: fe_dcoen_1: $k '$w' is not a number"
        }
        set min [dict get $tech devices $dev w_min]
        if {$w < $min - 1e-9} {
            error "FE-0103: fe_dcoen_1: $k $w is below the $dev minimum $min"
        }
        if {abs(round($w / $grid) * $grid - $w) > 1e-9} {
            error "FE-0104: fe_dcoen_1: $k $w is off the $grid um grid"
        }
        set max [dict get $cell ${k}_max]
        if {$w > $max + 1e-9} {
            error "FE-0105: fe_dcoen_1: $k $w exceeds $max, the most the floorplan holds"
        }
    }
    return $params
}

# Cell width (um, whole sites): fixed by the floorplan, whatever the widths.
proc fe_dcoen_1::_width {params} {
    variable cell
    return [dict get $cell width]
}

# One NAND2 finger. Drawn in bottom-row coordinates; `my` mirrors a y into
# the row being drawn. Returns the gate and column x and the Y jog.
proc fe_dcoen_1::finger {p row} {
    namespace import -force ::fetsize::paint::*
    set s ::fetsize::paint::snap
    set my [list ::fetsize::template::[expr {$row eq "top" ? "flip" : "same"}] $p]
    set li  [dict get $p li_width]
    set le  [dict get $p li_surround_end]
    set de  [dict get $p diff_surround_end]
    set x0  [dict get $p x0]
    set n0  [dict get $p yn0]
    set n1  [$s [expr {$n0 + [dict get $p wn]}]]
    set p1  [dict get $p yp1]
    set p0  [$s [expr {$p1 - [dict get $p wp]}]]
    # nMOS contacts keep their li1 clear of a neighbour's rail strip
    set c0  [$s [expr {[dict get $p li_low] + $le}]]
    set c1  [$s [expr {$n1 - $de}]]
    set nm [gen_tran $p n $x0 {*}[ysort [{*}$my $n0] [{*}$my $n1]] {c g d g c} \
                {*}[ysort [{*}$my $c0] [{*}$my $c1]]]
    set pm [gen_tran $p p $x0 {*}[ysort [{*}$my $p0] [{*}$my $p1]] {c g c g c}]
    lassign [dict get $nm contacts] gnd y
    lassign [dict get $pm contacts] vdd1 spine vdd2
    # Straps: nMOS source to the outer VGND rail, pMOS sources to VPWR.
    set rg [{*}$my 0]
    ::fetsize::template::tie $p [lindex $gnd 0] [{*}$my $c1] $rg 0
    foreach c [list $vdd1 $vdd2] {
        ::fetsize::template::tie $p [lindex $c 0] [{*}$my [$s [expr {$p0 + $de}]]] [dict get $p row_height]
    }
    # Y jog: over the nMOS, from its output column to the spine column, at
    # the band side of the output contacts.
    set xs [lindex $spine 0]
    set xy [lindex $y 0]
    set ycs [lsort -real [lindex $y 1]]
    set x1 [$s [expr {$xs - $li / 2.0}]]
    set x2 [$s [expr {$xy + $li / 2.0}]]
    if {$row eq "top"} {
        set j0 [$s [expr {[lindex $ycs 0] - $li / 2.0 - $le}]]
        set jog [gen_rect locali $x1 $j0 $x2 [$s [expr {$j0 + $li}]]]
    } else {
        set j1 [$s [expr {[lindex $ycs end] + $li / 2.0 + $le}]]
        set jog [gen_rect locali $x1 [$s [expr {$j1 - $li}]] $x2 $j1]
    }
    return [dict create gates [dict get $nm gates] spine $xs jog $jog]
}

proc fe_dcoen_1::ysort {a b} { lsort -real [list $a $b] }

proc fe_dcoen_1::_draw {p} {
    namespace import -force ::fetsize::paint::*
    set s ::fetsize::paint::snap
    set flip {::fetsize::template::flip}
    set frame [::fetsize::template::frame $p [dict get $p width]]
    set bot [finger $p bottom]
    set top [finger $p top]
    lassign [dict get $bot gates] xen xa
    set xs  [dict get $bot spine]
    set li  [dict get $p li_width]
    set W   [dict get $p width]
    set H   [dict get $p cell_height]

    # Y spine: bottom jog to top jog, under the middle rail (li1 only).
    set sx1 [$s [expr {$xs - $li / 2.0}]]
    set sx2 [$s [expr {$xs + $li / 2.0}]]
    gen_rect locali $sx1 [lindex [dict get $bot jog] 1] $sx2 [lindex [dict get $top jog] 3]

    # Poly: each input is one line through its four devices.
    set n0 [dict get $p yn0]
    set ec [dict get $p poly_endcap]
    set pw [expr {[dict get $p poly_width] / 2.0}]
    foreach xg [list $xen $xa] {
        gen_rect poly [$s [expr {$xg - $pw}]] [$s [expr {$n0 - $ec}]] \
                      [$s [expr {$xg + $pw}]] [$s [expr {$H - $n0 + $ec}]]
    }

    # Bands: the bottom one holds the Y pad (left, on the spine) and the A
    # pad, the top one the EN pad and the Y pad (right, on the spine).
    set sp   [dict get $p li_space]
    set edge [dict get $p edge_li]
    set lo   [dict get $p pad_lo]
    set hi   [dict get $p pad_hi]
    set tlo  [{*}$flip $p $hi]
    set thi  [{*}$flip $p $lo]
    set c2   [expr {[dict get $p licon] / 2.0}]
    set ymid [$s [expr {($lo + $hi) / 2.0}]]
    set ypad_b [gen_rect locali $edge $lo $sx2 $hi]
    set apad   [gen_rect locali [$s [expr {$sx2 + $sp}]] $lo [$s [expr {$W - $edge}]] $hi]
    set enpad  [gen_rect locali $edge $tlo [$s [expr {$sx1 - $sp}]] $thi]
    set ypad_t [gen_rect locali $sx1 $tlo [$s [expr {$W - $edge}]] $thi]
    # Poly contacts sit at the pad's inner edge; their poly pads reach the gate line.
    gen_contact $p pc [$s [expr {[lindex $apad 0] + $c2}]] $ymid
    gen_contact $p pc [$s [expr {[lindex $enpad 2] - $c2}]] [{*}$flip $p $ymid]

    gen_port locali A  1 input  signal {*}[centre $apad]
    gen_port locali EN 2 input  signal {*}[centre $enpad]
    gen_port locali Y  7 output signal {*}[centre $ypad_b]
    gen_port locali Y  7 output signal {*}[centre $ypad_t]
    return [dict create frame $frame \
                pins [dict create A [list $apad] EN [list $enpad] Y [list $ypad_b $ypad_t]]]
}
