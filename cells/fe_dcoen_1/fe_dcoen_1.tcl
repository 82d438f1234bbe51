# fe_dcoen_1: DCO ring start gate, Y = !(A & EN).
# EN = 0 holds Y high and stops the ring; EN = 1 makes the cell an inverting
# ring stage. A drives the nMOS next to Y, EN the one next to VGND, so A is
# the fast input.
#
# Floorplan: each row holds nf NAND2 fingers, the top row the mirror image
# of the bottom one in y; the cell is as many 0.46 um sites wide as the
# fingers need (_width), so the loop trades area for drive. The column
# order keeps the gates of each input side by side (nf = 2 as the kit's
# nand2_2 has it):
#
#   nf = 1  nMOS  Y | A | x | EN | VGND          pMOS  VPWR | A | Y | EN | VPWR
#   nf = 2  nMOS  x | EN | VGND | EN | x | A | Y | A | x
#           pMOS  VPWR | EN | Y | EN | VPWR | A | Y | A | VPWR
#
# Each gate column is one poly line through the four rows of devices; the
# two lines of an input (nf = 2) are bridged in poly under the middle rail.
# Between the nMOS and the pMOS of a row lies the band: the input's pad (A
# in the bottom band, EN in the top) with its poly contact on the input's
# first gate, and beside it Y. Y runs in li1 as
#   nMOS Y columns -> jog over the nMOS top -> Y region in the band beside
#   the pad -> join under the pMOS Y contacts -> pMOS Y columns, which run on
#   under the middle rail into the other row.
# So that the jog and the join pass, the VGND columns keep their contact low
# and the VPWR columns high. With nf = 2 the inner nodes x of a row are
# joined by a met1 strap over the nMOS, so each row is one A/EN stack of nf
# parallel fingers (as the hand CDL states it). nf = 3 would leave one
# input's gates split by the other's, with Y to cross between them.
#
# The gencell contract: _defaults (the widths, written back by `make tune`),
# _check (numbered errors, nothing painted), _width (the cell's width),
# _draw (inside Magic).

namespace eval fe_dcoen_1 {
    # Floorplan numbers (um), bottom-row coordinates.
    #   pad_lo, pad_hi: the input pads hold two met1 y-tracks (1.19, 1.53)
    #     with an mcon's room, so each input keeps two access points at any
    #     x phase; the poly contact sits at the pad's foot.
    #   wn_max: the nMOS top stays 0.125 (nsdm surround) under the nsdm
    #     band's edge (KLayout nsdm.1). wp_max: the pMOS keeps 0.235 from the
    #     poly contact (licon.9 + psdm.5a).
    #   order: per nf, the nets of the nMOS contact columns left to right
    #     (Y, x inner node, G VGND) and the input on each gate; the pMOS
    #     columns alternate VPWR and Y. nf_max: the most fingers per row.
    # The loop keeps wn >= 0.42: narrower nFETs extract as special_nfet_01v8.
    variable cell [dict create \
        yn0       0.235 \
        yp1       2.485 \
        pad_lo    1.105 \
        pad_hi    1.615 \
        edge_li   0.085 \
        li_low    0.255 \
        order     {1 {nmos {Y x G} gates {A EN}} 2 {nmos {x G x Y x} gates {EN EN A A}}} \
        nf_max    2 \
        wn_max    0.65 \
        wp_max    0.975 \
        ranges    {nf {1 2} wn {0.42 0.65} wp {0.42 0.975}} \
        control   {A EN} \
        bench     {in A out Y hold {EN 1}} \
        cdl_widths {XMNA0 {$nf*$wn} XMNE0 {$nf*$wn} XMNA1 {$nf*$wn} XMNE1 {$nf*$wn}
                    XMPA {2*$nf*$wp} XMPE {2*$nf*$wp}} \
    ]
    # What no netlist states: the Liberty function, the inputs and the
    # output, per arc the side inputs' non-controlling values, the arcs'
    # timing sense, the _defaults key of each device type's finger width,
    # and the kit peers the datasheet sets beside the cell (spec.yaml
    # kit_peers) with the input pin of the arc compared.
    variable info [dict create \
        function "!(A&EN)" \
        inputs   {A EN} \
        output   Y \
        arcs     {A {EN 1} EN {A 1}} \
        sense    negative_unate \
        widths   {nfet wn pfet wp} \
        peers    {sky130_fd_sc_hd__nand2_1 A sky130_fd_sc_hd__nand2_2 A sky130_fd_sc_hd__clkdlybuf4s50_1 A} \
    ]
}

# nf: NAND2 fingers per row; finger widths (um): wn for each nMOS, wp for
# each pMOS.
proc fe_dcoen_1::_defaults {} {
    return {nf 1 wn 0.65 wp 0.975} ;# tuned
}

# A finger count that is not a whole number or outside 1..nf_max, a width
# below the device minimum, off grid or above what the floorplan holds is a
# numbered error.
proc fe_dcoen_1::_check {tech params} {
    variable cell
    set grid [dict get $tech rules grid]
    foreach k [dict keys $params] {
        if {$k ni {nf wn wp}} { error "FE-0101: fe_dcoen_1: unknown width '$k' (known: nf, wn, wp)" }
    }
    set nf [dict get $params nf]
    if {![string is integer -strict $nf]} {
        error "FE-0106: fe_dcoen_1: nf '$nf' is not a whole number of fingers"
    }
    set nmax [dict get $cell nf_max]
    if {$nf < 1 || $nf > $nmax} {
        error "FE-0107: fe_dcoen_1: nf $nf is outside 1..$nmax, the fingers per row the floorplan is drawn for"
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

# Rules, template and floorplan under params: inside Magic params is the
# merged dict already; in tclsh the tech data comes from the package.
proc fe_dcoen_1::merged {params} {
    variable cell
    set p [dict merge $cell [_defaults] $params]
    if {![dict exists $p licon]} {
        set t [::fetsize::tech]
        set p [dict merge [dict get $t rules] [dict get $t template] $p]
    }
    return $p
}

# Width of one row's diffusion: nf fingers, 2nf gates, end contacts with
# the diffusion surround, inner columns a contact between two gates.
proc fe_dcoen_1::diff_width {p} {
    set nf [dict get $p nf]
    set c  [dict get $p licon]
    set cg [dict get $p licon_gate]
    return [expr {2 * ([dict get $p diff_surround] + $c + $cg) + 2 * $nf * [dict get $p poly_width]
                  + (2 * $nf - 1) * ($c + 2 * $cg)}]
}

# The cell's width (um): whole sites holding the diffusion with half the
# diffusion spacing (difftap.3) to either side for the neighbours.
proc fe_dcoen_1::_width {params} {
    set p [merged $params]
    set site [dict get $p site_width]
    set n [expr {int(ceil(([diff_width $p] + [dict get $p diff_space]) / $site - 1e-9))}]
    set g [dict get $p grid]
    set w [format %.3f [expr {round($n * $site / $g) * $g}]]
    return [string trimright [string trimright $w 0] .]
}

# Column k of a row (contacts, 0..2nf) and gate j (0..2nf-1): the column's
# x, its net on the nMOS and pMOS side, and the input on each gate.
proc fe_dcoen_1::col_x {p x0 k} {
    set c [dict get $p licon]
    return [expr {$x0 + [dict get $p diff_surround] + $c / 2.0
                  + $k * ($c + 2 * [dict get $p licon_gate] + [dict get $p poly_width])}]
}
proc fe_dcoen_1::nnet {p k} { lindex [dict get $p order [dict get $p nf] nmos] $k }
proc fe_dcoen_1::pnet {k} { expr {$k % 2 ? "Y" : "V"} }
proc fe_dcoen_1::gate_pin {p j} { lindex [dict get $p order [dict get $p nf] gates] $j }

# Levels of the band (bottom-row y): the Y jog over the nMOS, the Y join
# under the pMOS, the tops and feet of the columns cut short, the inner
# node's contact under its strap.
proc fe_dcoen_1::levels {p} {
    set li [dict get $p li_width]
    set sp [dict get $p li_space]
    set lo [dict get $p pad_lo]
    set hi [dict get $p pad_hi]
    set jog_hi [expr {$lo - $sp}]
    set join_lo [expr {$hi + $sp}]
    set strap [expr {[dict get $p rail_width] / 2.0 + [dict get $p met1_space]}]
    return [dict create jog [list [expr {$jog_hi - $li}] $jog_hi] \
                join [list $join_lo [expr {$join_lo + $li}]] \
                n_short [expr {$jog_hi - $li - $sp}] \
                p_short [expr {$join_lo + $li + $sp}] \
                strap $strap x_cut [expr {$strap + [dict get $p met1_surround]}]]
}

# The input pad's x span around the poly contact at xg: pad_w wide (one
# met1 x-track at every phase), covering the contact by li.5 in x; pushed to
# the cell edge where the gap beside it could hold no Y li1.
proc fe_dcoen_1::pad_span {p xg W} {
    set s ::fetsize::paint::snap
    set edge [dict get $p edge_li]
    set li [dict get $p li_width]
    set sp [dict get $p li_space]
    set pw [expr {[dict get $p tracks met1 x_pitch] + [dict get $p mcon]}]
    set reach [expr {[dict get $p licon] / 2.0 + [dict get $p li_surround_end]}]
    set a [$s [expr {$xg - $pw / 2.0}]]
    set b [$s [expr {$a + $pw}]]
    if {$a - $sp - $edge < $li} {
        set a $edge
        set b [$s [expr {max($a + $pw, $xg + $reach)}]]
    } elseif {$W - $edge - $b - $sp < $li} {
        set b [$s [expr {$W - $edge}]]
        set a [$s [expr {min($b - $pw, $xg - $reach)}]]
    }
    return [list $a $b]
}

# Mirroring into the row drawn: a y, a sorted pair of ys, a rectangle.
proc fe_dcoen_1::my {p row y} {
    if {$row eq "top"} { return [::fetsize::template::flip $p $y] }
    return $y
}
proc fe_dcoen_1::ys {p row a b} { lsort -real [list [my $p $row $a] [my $p $row $b]] }
proc fe_dcoen_1::rect {p row layer x1 y1 x2 y2} {
    lassign [ys $p $row $y1 $y2] a b
    return [::fetsize::paint::gen_rect $layer $x1 $a $x2 $b]
}

# One row of nf fingers (bottom-row coordinates, mirrored into the row
# drawn): the devices with each contact column's range, VGND strapped down
# to the outer rail's strip, VPWR up to the middle rail, the nMOS Y columns
# up to the jog. Returns the gate x's and the columns by net.
proc fe_dcoen_1::row {p row W} {
    set s ::fetsize::paint::snap
    set nf [dict get $p nf]
    set L  [levels $p]
    set h  [expr {[dict get $p li_width] / 2.0}]
    set le [dict get $p li_surround_end]
    set de [dict get $p diff_surround_end]
    set x0 [$s [expr {($W - [diff_width $p]) / 2.0}]]
    set n0 [dict get $p yn0]
    set n1 [$s [expr {$n0 + [dict get $p wn]}]]
    set p1 [dict get $p yp1]
    set p0 [$s [expr {$p1 - [dict get $p wp]}]]
    set klo [lindex [dict get $L join] 0]
    # gen_tran columns (gates between) and their contact ranges: VGND low,
    # VPWR high, pMOS Y above the join, inner nodes uncontacted here
    set ncols {}; set pcols {}; set nsp {}; set psp {}
    for {set k 0} {$k <= 2 * $nf} {incr k} {
        if {$k} { lappend ncols g; lappend pcols g }
        lappend ncols [expr {[nnet $p $k] ne "x" ? "c" : $k == 0 || $k == 2 * $nf ? "e" : "d"}]
        lappend pcols c
        if {[nnet $p $k] eq "G"} {
            dict set nsp [expr {2 * $k}] [ys $p $row [$s [expr {$n0 + $de}]] [$s [expr {[dict get $L n_short] - $le}]]]
        }
        set floor [expr {[pnet $k] eq "V" ? [dict get $L p_short] : $klo}]
        dict set psp [expr {2 * $k}] [ys $p $row [$s [expr {max($p0 + $de, $floor + $le)}]] [$s [expr {$p1 - $de}]]]
    }
    set nm [::fetsize::paint::gen_tran $p n $x0 {*}[ys $p $row $n0 $n1] [join $ncols] \
                {*}[ys $p $row [$s [expr {[dict get $p li_low] + $le}]] [$s [expr {$n1 - $de}]]] $nsp]
    ::fetsize::paint::gen_tran $p p $x0 {*}[ys $p $row $p0 $p1] [join $pcols] "" "" $psp
    set out [dict create gates [dict get $nm gates] Y {} x {} pY {}]
    for {set k 0} {$k <= 2 * $nf} {incr k} {
        set x [$s [col_x $p $x0 $k]]
        switch [nnet $p $k] {
            G { ::fetsize::template::tie $p $x [my $p $row [$s [expr {[dict get $L n_short] - 2 * $h}]]] [my $p $row 0] 0 }
            Y { rect $p $row locali [$s [expr {$x - $h}]] [dict get $p li_low] [$s [expr {$x + $h}]] [lindex [dict get $L jog] 1]
                dict lappend out Y $x }
            x { dict lappend out x $x }
        }
        if {[pnet $k] eq "V"} {
            ::fetsize::template::tie $p $x [my $p $row [$s [expr {$p1 - $de}]]] [dict get $p row_height]
        } else {
            dict lappend out pY $x
        }
    }
    return $out
}

# The inner nodes of a row with more than one inner column: a contact low
# in each (li1 wider than the cut, li.5 in x, to stay under the jog), an
# mcon on it, and a met1 strap over them clear of the VGND rail.
proc fe_dcoen_1::strap {p row xs} {
    if {[llength $xs] < 2} return
    set s ::fetsize::paint::snap
    set L [levels $p]
    set c [dict get $p licon]
    set le [dict get $p li_surround_end]
    set y [dict get $L x_cut]
    set y2 [$s [expr {$y + $c}]]
    foreach x $xs {
        rect $p $row ndiffc [$s [expr {$x - $c / 2}]] $y [$s [expr {$x + $c / 2}]] $y2
        rect $p $row locali [$s [expr {$x - $c / 2 - $le}]] $y [$s [expr {$x + $c / 2 + $le}]] $y2
        ::fetsize::paint::gen_contact $p mcon $x [my $p $row [$s [expr {$y + $c / 2}]]]
    }
    set me [expr {$c / 2 + [dict get $p met1_surround_end]}]
    rect $p $row metal1 [$s [expr {[lindex $xs 0] - $me}]] [dict get $L strap] \
        [$s [expr {[lindex $xs end] + $me}]] [$s [expr {$y2 + [dict get $p met1_surround]}]]
}

# The band of a row: the poly contact of pin on its first gate, the pin's
# pad, Y beside it in the band, the jog over the nMOS from the nMOS Y
# columns and the join under the pMOS to the pMOS Y columns (R: what row
# returned). Returns the pad and the Y regions.
proc fe_dcoen_1::band {p row W pin R} {
    set s ::fetsize::paint::snap
    set L  [levels $p]
    set h  [expr {[dict get $p li_width] / 2.0}]
    set c  [dict get $p licon]
    set lo [dict get $p pad_lo]
    set gates [dict get $R gates]
    set j 0
    while {[gate_pin $p $j] ne $pin} { incr j }
    set xg [lindex $gates $j]
    set ps [dict get $p poly_surround]
    set pe [dict get $p poly_surround_end]
    rect $p $row poly [$s [expr {$xg - $c / 2 - $ps}]] [$s [expr {$lo - $pe}]] \
        [$s [expr {$xg + $c / 2 + $ps}]] [$s [expr {$lo + $c + $pe}]]
    rect $p $row polycont [$s [expr {$xg - $c / 2}]] $lo [$s [expr {$xg + $c / 2}]] [$s [expr {$lo + $c}]]
    lassign [pad_span $p $xg $W] a b
    set pad [rect $p $row locali $a $lo $b [dict get $p pad_hi]]
    set edge [dict get $p edge_li]
    set sp [dict get $p li_space]
    set spans {}
    if {$a > $edge} { lappend spans [list $edge [$s [expr {$a - $sp}]]] }
    if {$b < $W - $edge} { lappend spans [list [$s [expr {$b + $sp}]] [$s [expr {$W - $edge}]]] }
    lassign [dict get $L jog] jlo jhi
    lassign [dict get $L join] klo khi
    set nx [concat {*}[lmap x [dict get $R Y] { list [$s [expr {$x - $h}]] [$s [expr {$x + $h}]] }]]
    set px [concat {*}[lmap x [dict get $R pY] { list [$s [expr {$x - $h}]] [$s [expr {$x + $h}]] }]]
    set regions {}
    foreach r $spans {
        lassign $r r1 r2
        lappend regions [rect $p $row locali $r1 $jlo $r2 $khi]
        lappend nx $r1 $r2
        lappend px $r1 $r2
    }
    set nx [lsort -real $nx]
    set px [lsort -real $px]
    rect $p $row locali [lindex $nx 0] $jlo [lindex $nx end] $jhi
    rect $p $row locali [lindex $px 0] $klo [lindex $px end] $khi
    return [dict create pad $pad regions $regions]
}

proc fe_dcoen_1::_draw {p} {
    namespace import -force ::fetsize::paint::*
    set s ::fetsize::paint::snap
    set W [_width $p]
    set H [dict get $p cell_height]
    set frame [::fetsize::template::frame $p $W]
    set rows {}
    foreach row {bottom top} pin {A EN} {
        set R [row $p $row $W]
        strap $p $row [dict get $R x]
        dict set rows $row [dict merge $R [band $p $row $W $pin $R]]
    }
    set bot [dict get $rows bottom]
    set top [dict get $rows top]

    # Poly: each gate column is one line through its four devices.
    set n0 [dict get $p yn0]
    set ec [dict get $p poly_endcap]
    set pw [expr {[dict get $p poly_width] / 2.0}]
    foreach xg [dict get $bot gates] {
        gen_rect poly [$s [expr {$xg - $pw}]] [$s [expr {$n0 - $ec}]] \
                      [$s [expr {$xg + $pw}]] [$s [expr {$H - $n0 + $ec}]]
    }
    # The gate lines of one input side by side are bridged under the middle
    # rail (poly.4 from both rows' pMOS).
    set gs [dict get $bot gates]
    set r [dict get $p row_height]
    for {set j 1} {$j < [llength $gs]} {incr j} {
        if {[gate_pin $p $j] eq [gate_pin $p [expr {$j - 1}]]} {
            gen_rect poly [$s [expr {[lindex $gs [expr {$j - 1}]] - $pw}]] [$s [expr {$r - $pw}]] \
                          [$s [expr {[lindex $gs $j] + $pw}]] [$s [expr {$r + $pw}]]
        }
    }
    # pMOS Y columns run on under the middle rail into the other row.
    set h [expr {[dict get $p li_width] / 2.0}]
    set klo [lindex [dict get [levels $p] join] 0]
    foreach x [dict get $bot pY] {
        gen_rect locali [$s [expr {$x - $h}]] $klo [$s [expr {$x + $h}]] [::fetsize::template::flip $p $klo]
    }

    gen_port locali A  1 input  signal {*}[centre [dict get $bot pad]]
    gen_port locali EN 2 input  signal {*}[centre [dict get $top pad]]
    gen_port locali Y  7 output signal {*}[centre [lindex [dict get $bot regions] 0]]
    gen_port locali Y  7 output signal {*}[centre [lindex [dict get $top regions] 0]]
    return [dict create frame $frame \
                pins [dict create A [list [dict get $bot pad]] EN [list [dict get $top pad]] \
                          Y [concat [dict get $bot regions] [dict get $top regions]]]]
}
