# fe_study_nand4: a four-high NAND4 for the tapering study,
# Y = !(A & B & C & D). Not a library cell: it lives under studies/nand4/,
# which fetsize::cell_dir finds after cells/ (the library's tests and `make`
# see cells/ only).
#
# The nMOS stack, as the textbook's exercise 8.15 draws it: A is the device
# at VGND, D the one at the output,
#
#   Y - D - n3 - C - n2 - B - n1 - A - VGND
#
# each with its own width (wa wb wc wd), so that the stack can be tapered
# from the rail (wa widest); the four pMOS (wp each) are in parallel.
#
# Floorplan: each row of the double height holds one whole NAND4 (a stack
# and its four pMOS); the top row is the bottom one mirrored in y, so the
# cell is two NAND4 in parallel (as fe_dcoen_1 is two NAND2). Each gate
# column is one poly line through the four device rows. The input pads
# (li1, two met1 y-tracks high) take the bands between the nMOS and the
# pMOS: C and A in the bottom band, D and B in the top one (a poly contact
# cannot sit on two neighbouring gates at one height), so each input's
# contact is near one row's devices and far from the other's, the same for
# every input. Y rises in li1 at the left end of each band, beside its pads,
# to a join under the pMOS; the pMOS Y columns run on under the middle rail
# into the other row. Bottom row (x to the right, 6 sites):
#
#            VPWR rail (met1, middle)
#   pMOS     V | D | Y | C | V | B | Y | A | V     (contacts high on V)
#   join     Y =============================Y     (li1 under the pMOS)
#   band     Y  [C pad]     [A pad]               (D, B pads: top band)
#   jog      Y                                    (li1 over the nMOS top)
#   nMOS     Y | D | n3 | C | n2 | B | n1 | A | G  (n1..n3 uncontacted)
#            VGND rail (met1, outer)
#
# The stack on one diffusion strip, bottom-aligned at yn0: each device's
# width steps the strip's top edge. A series node is `node` (0.33) long,
# not the contacted pitch's 0.27: at each step the wider device keeps its
# full width for the diffusion's overhang beyond the gate (poly.7,
# diff_sd_ext 0.25) and the narrower device's end cap keeps poly.4 (0.075)
# from the wider diffusion, so a node needs 0.325 (Magic drc(full) flags
# 0.32 as poly.4); 0.33 keeps the pMOS contact centred in each node on the
# 0.005 grid. The step sits 0.08 from the narrower gate. Every variant of
# the study has the same node length, so they differ in their widths alone
# (and the cell's width is fixed).
#
# The gencell contract: _defaults (the widths, written back by `make tune`),
# _check (numbered errors, nothing painted), _width, _draw (inside Magic).

namespace eval fe_study_nand4 {
    # Floorplan numbers (um, bottom-row y; x from the cell's left edge).
    #   x0: the diffusion strips' left edge: the top band's Y region (left
    #     of D's pad, 0.17 li1 + 0.17 space) and the edge's 0.085 need
    #     0.345; 0.43 widens that region to 0.255 and still leaves the
    #     strips 0.135 (half of difftap.3) from the right edge in 6 sites.
    #   node: series node length (see above).
    #   pads: the gates (0 = D by the output .. 3 = A by the rail) whose
    #     poly contact and li1 pad each band holds.
    #   wn_max: the nMOS top stays 0.125 (nsdm surround) under the nsdm
    #     band (KLayout nsdm.1); wp_max: the pMOS keeps 0.235 from the poly
    #     contacts (licon.9 + psdm.5a). Each nMOS >= 0.42: narrower extracts
    #     as special_nfet_01v8 (tech/devices.tcl nfet_special_below).
    # bench: the loop's chain measures A -> Y, A the rail-side input (the
    #   slowest: its edge discharges every inner node through the stack).
    variable cell [dict create \
        yn0       0.235 \
        yp1       2.485 \
        pad_lo    1.105 \
        pad_hi    1.615 \
        edge_li   0.085 \
        li_low    0.255 \
        x0        0.43 \
        node      0.33 \
        gates     {D C B A} \
        pads      {bottom {1 3} top {0 2}} \
        wn_max    0.65 \
        wp_max    0.975 \
        ranges    {wa {0.42 0.65} wb {0.42 0.65} wc {0.42 0.65} wd {0.42 0.65} wp {0.42 0.975}} \
        control   {A B C D} \
        bench     {in A out Y hold {B 1 C 1 D 1}} \
        cdl_widths {XMNA? {$wa} XMNB? {$wb} XMNC? {$wc} XMND? {$wd} XMP? {2*$wp}} \
    ]
    variable info [dict create \
        function "!(A&B&C&D)" \
        inputs   {A B C D} \
        output   Y \
        arcs     {A {B 1 C 1 D 1} B {A 1 C 1 D 1} C {A 1 B 1 D 1} D {A 1 B 1 C 1}} \
        sense    negative_unate \
        widths   {nfet wa pfet wp} \
        peers    {sky130_fd_sc_hd__nand4_1 A sky130_fd_sc_hd__nand4_2 A} \
    ]
}

# wa wb wc wd: nMOS widths from the rail (A) to the output (D); wp: each
# pMOS. The study's untapered start: 4 x 0.55 um of nMOS.
proc fe_study_nand4::_defaults {} {
    return {wa 0.55 wb 0.55 wc 0.55 wd 0.55 wp 0.85} ;# tuned
}

# An unknown or missing key, a width that is not a number, below the
# device's least (an nMOS below 0.42 would extract as special_nfet), off
# grid or above what the floorplan holds is a numbered error.
proc fe_study_nand4::_check {tech params} {
    variable cell
    set grid [dict get $tech rules grid]
    set keys {wa wb wc wd wp}
    foreach k [dict keys $params] {
        if {$k ni $keys} { error "FE-0101: fe_study_nand4: unknown width '$k' (known: [join $keys {, }])" }
    }
    foreach k $keys {
        if {![dict exists $params $k]} { error "FE-0101: fe_study_nand4: width '$k' missing" }
        set w [dict get $params $k]
        if {![string is double -strict $w]} {
            error "FE-0102: fe_study_nand4: $k '$w' is not a number"
        }
        set dev [expr {$k eq "wp" ? "pfet" : "nfet"}]
        set min [dict get $tech devices $dev w_min]
        if {$dev eq "nfet"} { set min [expr {max($min, [dict get $tech devices nfet_special_below])}] }
        if {$w < $min - 1e-9} {
            error "FE-0103: fe_study_nand4: $k $w is below the $dev minimum $min"
        }
        if {abs(round($w / $grid) * $grid - $w) > 1e-9} {
            error "FE-0104: fe_study_nand4: $k $w is off the $grid um grid"
        }
        set max [dict get $cell [expr {$k eq "wp" ? "wp_max" : "wn_max"}]]
        if {$w > $max + 1e-9} {
            error "FE-0105: fe_study_nand4: $k $w exceeds $max, the most the floorplan holds"
        }
    }
    return $params
}

proc fe_study_nand4::merged {params} {
    variable cell
    set p [dict merge $cell [_defaults] $params]
    if {![dict exists $p licon]} {
        set t [::fetsize::tech]
        set p [dict merge [dict get $t rules] [dict get $t template] $p]
    }
    return $p
}

# End column (contact with the diffusion surround and the contact-to-gate
# space) and the strip's length: two end columns, 4 gates, 3 nodes.
proc fe_study_nand4::end_col {p} {
    expr {[dict get $p diff_surround] + [dict get $p licon] + [dict get $p licon_gate]}
}
proc fe_study_nand4::strip_len {p} {
    expr {2 * [end_col $p] + 4 * [dict get $p poly_width] + 3 * [dict get $p node]}
}

# The cell's width (um): whole sites holding x0, the strips and half the
# diffusion spacing (difftap.3) on the right. Fixed: it does not depend on
# the widths, so every variant has the same area.
proc fe_study_nand4::_width {params} {
    set p [merged $params]
    set site [dict get $p site_width]
    set need [expr {[dict get $p x0] + [strip_len $p] + [dict get $p diff_space] / 2.0}]
    set n [expr {int(ceil($need / $site - 1e-9))}]
    set w [format %.3f [expr {$n * $site}]]   ;# (no fetsize::um inside Magic)
    return [string trimright [string trimright $w 0] .]
}

# x of gate j (0 = D .. 3 = A) and of contact column k (0 = Y by D .. 4 =
# VGND / VPWR by A): end columns at the contact's centre, inner columns
# centred in their node.
proc fe_study_nand4::gate_x {p j} {
    set s ::fetsize::paint::snap
    $s [expr {[dict get $p x0] + [end_col $p] + [dict get $p poly_width] / 2.0
              + $j * ([dict get $p poly_width] + [dict get $p node])}]
}
proc fe_study_nand4::col_x {p k} {
    set s ::fetsize::paint::snap
    set h [expr {[dict get $p poly_width] / 2.0}]
    if {$k == 0} { return [$s [expr {[dict get $p x0] + [dict get $p diff_surround] + [dict get $p licon] / 2.0}]] }
    if {$k == 4} { return [$s [expr {[gate_x $p 3] + $h + [dict get $p licon_gate] + [dict get $p licon] / 2.0}]] }
    $s [expr {([gate_x $p [expr {$k - 1}]] + [gate_x $p $k]) / 2.0}]
}

# nMOS width of gate j (D, C, B, A).
proc fe_study_nand4::wn {p j} {
    dict get $p [lindex {wd wc wb wa} $j]
}

# Levels of the band (bottom-row y), as fe_dcoen_1's: the Y jog over the
# nMOS, the Y join under the pMOS, the foot of the VPWR columns.
proc fe_study_nand4::levels {p} {
    set li [dict get $p li_width]
    set sp [dict get $p li_space]
    set jog_hi [expr {[dict get $p pad_lo] - $sp}]
    set join_lo [expr {[dict get $p pad_hi] + $sp}]
    return [dict create jog [list [expr {$jog_hi - $li}] $jog_hi] \
                join [list $join_lo [expr {$join_lo + $li}]] \
                p_short [expr {$join_lo + $li + $sp}]]
}

# Mirroring into the row drawn: a y, a sorted pair of ys, a rectangle.
proc fe_study_nand4::my {p row y} {
    if {$row eq "top"} { return [::fetsize::template::flip $p $y] }
    return $y
}
proc fe_study_nand4::ys {p row a b} { lsort -real [list [my $p $row $a] [my $p $row $b]] }
proc fe_study_nand4::rect {p row layer x1 y1 x2 y2} {
    lassign [ys $p $row $y1 $y2] a b
    return [::fetsize::paint::gen_rect $layer $x1 $a $x2 $b]
}

# A contact column at x: cuts in [lo, hi] (bottom-row y) and one li1 strip
# over them (li.5 in y). Returns the strip's {lo hi} in bottom-row y.
proc fe_study_nand4::cuts {p row type x lo hi} {
    set s ::fetsize::paint::snap
    set c [dict get $p licon]
    set le [dict get $p li_surround_end]
    set ys [::fetsize::paint::contact_column $p $lo $hi]
    foreach y $ys {
        rect $p $row $type [$s [expr {$x - $c / 2}]] [$s [expr {$y - $c / 2}]] \
            [$s [expr {$x + $c / 2}]] [$s [expr {$y + $c / 2}]]
    }
    set a [$s [expr {[lindex $ys 0] - $c / 2 - $le}]]
    set b [$s [expr {[lindex $ys end] + $c / 2 + $le}]]
    rect $p $row locali [$s [expr {$x - $c / 2}]] $a [$s [expr {$x + $c / 2}]] $b
    return [list $a $b]
}

# The nMOS strip of a row: end columns at the widths of their neighbour
# gates, each gate's FET at its width, each node stepping from the wider
# gate's width to the narrower one's 0.08 (node - diff_sd_ext) before the
# narrower gate. Y (column 0) contacted from li_low up; VGND (column 4)
# from the diffusion's foot, tied to the outer rail's strip.
proc fe_study_nand4::nmos {p row} {
    set s ::fetsize::paint::snap
    set pw [dict get $p poly_width]
    set h  [expr {$pw / 2.0}]
    set de [dict get $p diff_surround_end]
    set le [dict get $p li_surround_end]
    set ext [dict get $p diff_sd_ext]
    set n0 [dict get $p yn0]
    set x0 [dict get $p x0]
    set top [list v "::fetsize::paint::snap \[expr {$n0 + \$v}\]"]
    # end columns
    set g0 [gate_x $p 0]
    set g3 [gate_x $p 3]
    rect $p $row ndiff $x0 $n0 [$s [expr {$g0 - $h}]] [apply $top [wn $p 0]]
    set xe [$s [expr {$x0 + [strip_len $p]}]]
    rect $p $row ndiff [$s [expr {$g3 + $h}]] $n0 $xe [apply $top [wn $p 3]]
    # nodes between gates j and j+1
    for {set j 0} {$j < 3} {incr j} {
        set a [$s [expr {[gate_x $p $j] + $h}]]
        set b [$s [expr {[gate_x $p [expr {$j + 1}]] - $h}]]
        set wl [wn $p $j]
        set wr [wn $p [expr {$j + 1}]]
        if {$wl == $wr} {
            rect $p $row ndiff $a $n0 $b [apply $top $wl]
        } elseif {$wl > $wr} {
            set m [$s [expr {$a + $ext}]]
            rect $p $row ndiff $a $n0 $m [apply $top $wl]
            rect $p $row ndiff $m $n0 $b [apply $top $wr]
        } else {
            set m [$s [expr {$b - $ext}]]
            rect $p $row ndiff $a $n0 $m [apply $top $wl]
            rect $p $row ndiff $m $n0 $b [apply $top $wr]
        }
    }
    for {set j 0} {$j < 4} {incr j} {
        set g [gate_x $p $j]
        rect $p $row scnfet [$s [expr {$g - $h}]] $n0 [$s [expr {$g + $h}]] [apply $top [wn $p $j]]
    }
    # Y: cuts above the rail strip's li1 (li_low), its li1 up to the jog
    set xy [col_x $p 0]
    cuts $p $row ndiffc $xy [$s [expr {[dict get $p li_low] + $le}]] [$s [expr {[apply $top [wn $p 0]] - $de}]]
    set hl [expr {[dict get $p li_width] / 2.0}]
    rect $p $row locali [$s [expr {$xy - $hl}]] [dict get $p li_low] [$s [expr {$xy + $hl}]] \
        [lindex [dict get [levels $p] jog] 1]
    # VGND: cuts over the whole diffusion, li1 down to the rail strip
    set xg [col_x $p 4]
    lassign [cuts $p $row ndiffc $xg [$s [expr {$n0 + $de}]] [$s [expr {[apply $top [wn $p 3]] - $de}]]] - b
    ::fetsize::template::tie $p $xg [my $p $row $b] [my $p $row 0] 0
}

# The pMOS strip of a row: V | D | Y | C | V | B | Y | A | V at wp, every
# node contacted. VPWR columns keep their cuts above p_short (the join
# passes under them) and rise to the middle rail; the Y columns' cuts start
# above the join. Returns the x of the Y columns.
proc fe_study_nand4::pmos {p row} {
    set s ::fetsize::paint::snap
    set pw [dict get $p poly_width]
    set h  [expr {$pw / 2.0}]
    set de [dict get $p diff_surround_end]
    set le [dict get $p li_surround_end]
    set p1 [dict get $p yp1]
    set p0 [$s [expr {$p1 - [dict get $p wp]}]]
    set x0 [dict get $p x0]
    set L [levels $p]
    set prev $x0
    for {set j 0} {$j < 4} {incr j} {
        set g [gate_x $p $j]
        rect $p $row pdiff $prev $p0 [$s [expr {$g - $h}]] $p1
        set prev [$s [expr {$g + $h}]]
    }
    rect $p $row pdiff $prev $p0 [$s [expr {$x0 + [strip_len $p]}]] $p1
    for {set j 0} {$j < 4} {incr j} {
        set g [gate_x $p $j]
        rect $p $row scpfet [$s [expr {$g - $h}]] $p0 [$s [expr {$g + $h}]] $p1
    }
    set yx {}
    for {set k 0} {$k <= 4} {incr k} {
        set x [col_x $p $k]
        if {$k % 2} {
            set lo [lindex [dict get $L join] 0]
            cuts $p $row pdiffc $x [$s [expr {max($p0 + $de, $lo + $le)}]] [$s [expr {$p1 - $de}]]
            lappend yx $x
        } else {
            set lo [dict get $L p_short]
            lassign [cuts $p $row pdiffc $x [$s [expr {max($p0 + $de, $lo + $le)}]] [$s [expr {$p1 - $de}]]] a -
            ::fetsize::template::tie $p $x [my $p $row $a] [dict get $p row_height]
        }
    }
    return $yx
}

# The band of a row: each pad's poly contact at the pad's foot on its gate
# (poly surround 0.05 in x, 0.08 in y: 0.27 wide, so 0.21 from the next
# gate line at the 0.48 pitch), the pad centred on the gate, 0.51 wide
# (one met1 x-track at every phase); Y's region left of the first pad, from
# the jog (joined to the Y column) to the join (joined to the pMOS Y
# columns yx). Returns {pads {pin rect} region rect contacts {pin {x y}}}.
proc fe_study_nand4::band {p row W yx} {
    set s ::fetsize::paint::snap
    set c  [dict get $p licon]
    set lo [dict get $p pad_lo]
    set ps [dict get $p poly_surround]
    set pe [dict get $p poly_surround_end]
    set li [dict get $p li_width]
    set sp [dict get $p li_space]
    set half [expr {([dict get $p tracks met1 x_pitch] + [dict get $p mcon]) / 2.0}]
    set out [dict create pads {} contacts {}]
    set first ""
    foreach j [dict get $p pads $row] {
        set pin [lindex [dict get $p gates] $j]
        set g [gate_x $p $j]
        rect $p $row poly [$s [expr {$g - $c / 2 - $ps}]] [$s [expr {$lo - $pe}]] \
            [$s [expr {$g + $c / 2 + $ps}]] [$s [expr {$lo + $c + $pe}]]
        rect $p $row polycont [$s [expr {$g - $c / 2}]] $lo [$s [expr {$g + $c / 2}]] [$s [expr {$lo + $c}]]
        set a [$s [expr {$g - $half}]]
        if {$first eq ""} { set first $a }
        dict set out pads $pin [rect $p $row locali $a $lo [$s [expr {$g + $half}]] [dict get $p pad_hi]]
        dict set out contacts $pin [list $g [my $p $row [$s [expr {$lo + $c / 2}]]]]
    }
    set edge [dict get $p edge_li]
    set r2 [$s [expr {$first - $sp}]]
    if {$r2 - $edge < $li - 1e-9} {
        error "FE-0110: fe_study_nand4: no room for Y left of the $row band's first pad"
    }
    lassign [dict get [levels $p] jog] jlo jhi
    lassign [dict get [levels $p] join] klo khi
    dict set out region [rect $p $row locali $edge $jlo $r2 $khi]
    set hl [expr {$li / 2.0}]
    # jog: the region to the nMOS Y column; join: the region to the pMOS Y columns
    rect $p $row locali $edge $jlo [$s [expr {max($r2, [col_x $p 0] + $hl)}]] $jhi
    rect $p $row locali $edge $klo [$s [expr {[lindex $yx end] + $hl}]] $khi
    return $out
}

proc fe_study_nand4::_draw {p} {
    namespace import -force ::fetsize::paint::*
    set s ::fetsize::paint::snap
    set W [_width $p]
    set H [dict get $p cell_height]
    set frame [::fetsize::template::frame $p $W]
    set pins [dict create]
    set contacts [dict create]
    set regions {}
    foreach row {bottom top} {
        nmos $p $row
        set yx [pmos $p $row]
        set b [band $p $row $W $yx]
        dict for {pin r} [dict get $b pads] { dict set pins $pin [list $r] }
        set contacts [dict merge $contacts [dict get $b contacts]]
        lappend regions [dict get $b region]
    }
    dict set pins Y $regions
    # Poly: each gate column one line through the four device rows.
    set n0 [dict get $p yn0]
    set ec [dict get $p poly_endcap]
    set h [expr {[dict get $p poly_width] / 2.0}]
    for {set j 0} {$j < 4} {incr j} {
        set g [gate_x $p $j]
        gen_rect poly [$s [expr {$g - $h}]] [$s [expr {$n0 - $ec}]] [$s [expr {$g + $h}]] [$s [expr {$H - $n0 + $ec}]]
    }
    # pMOS Y columns: from one row's join under the middle rail to the other's
    set hl [expr {[dict get $p li_width] / 2.0}]
    set klo [lindex [dict get [levels $p] join] 0]
    foreach x $yx {
        gen_rect locali [$s [expr {$x - $hl}]] $klo [$s [expr {$x + $hl}]] [::fetsize::template::flip $p $klo]
    }
    set idx {A 1 B 2 C 7 D 8}
    dict for {pin i} $idx {
        gen_port locali $pin $i input signal {*}[centre [lindex [dict get $pins $pin] 0]]
    }
    foreach r $regions { gen_port locali Y 9 output signal {*}[centre $r] }
    return [dict create frame $frame pins $pins contacts $contacts]
}
