# fe_dcdlnand_1: the NAND-pair coarse delay unit with a return path, for a
# NAND-based digitally controlled delay line.
# FO = IN & S, RO = S ? RI : IN, both non-inverting. S = 1 passes an edge on
# IN on to FO and the edge coming back on RI out on RO; S = 0 turns the edge
# on IN back onto RO and holds FO low. Every path is a pair of NAND2:
#
#          forward pair                       return pair
#   IN --+--|a NAND  a  FO NAND|-- FO     RI --|b NAND  b
#   S  --|--|  (IN,S)|--|(a,a)|           S  --|(RI,S)|---+--|RO NAND|-- RO
#        |                                                |  | (b,c) |
#        +---------------------------|c NAND  c  ---------|--+
#   S --|>o-- Sb --------------------|(IN,Sb)|
#
#   a = !(IN S)  FO = !(a a)  Sb = !S  c = !(IN Sb)  b = !(RI S)  RO = !(b c)
#
# Sb comes from an inverter, not from a (c = !(IN a) has the same logic but
# glitches RO high while a lags IN at S = 1, RI = 0).
#
# Floorplan (x to the right, 9 sites; | contact columns, letters gates):
#
#   top row   nMOS  b | RI | . | S | G | IN | . | Sb | c      G | c | . | b | RO
#             band  RI pad       (b, c to RO: c in li1, b by a met1 strap)
#             pMOS  V | RI | b | S | V | IN | c | Sb |  ~~V~~ V | c | RO| b | V
#   middle               S and IN poly run through; Sb li1 lane at the Sb cut
#   bottom    pMOS  Sb| S | V  |  S | a | IN | V      lane   V | a | FO| a | V
#             band  S pad          IN pad  ........ a jog ....> a cut
#             nMOS  Sb| S | G  |  S | . | IN | a             G | a | . | a | FO
#                   inverter  a NAND                          FO NAND
#
# Why: a chain of two NAND2 shares its VGND/VPWR column, so the top row
# holds b and c as one chain and RO beyond a break; the bottom row holds
# the inverter chained to a (their S gates meet at the shared column, one
# poly contact for both) and FO beyond a break. a's S and IN gates line up
# with b's S and c's IN, so S and IN are each one poly line through both
# rows with their pads in the bottom band. As in the kit's nand2, a NAND's
# output leaves through its pMOS output column, which runs over the
# uncontacted series node of the nMOS and joins the nMOS output at the
# foot; inputs get their poly contacts at the chain ends. Sb reaches c's
# Sb gate by a met1 strap over the bottom pMOS (y 2.21) and an li1 lane
# through the middle beside the top chain's end (its pMOS source reaches
# VPWR through RO's contact: Sb is static). b reaches RO by a met1 strap
# over the top nMOS (y 4.93), c by li1 in the top band. The inverter sits
# further left than the contacted pitch (its VGND/VPWR region is wider) so
# the S pad fits between the Sb and a columns; the same region holds the
# step from the inverter's strip to a's. Pins are li1: the inputs pads over
# two met1 y-tracks, 0.51 wide (one x-track at any phase); the outputs a bar
# 1.01 long on one y-track. Width: the top row (a four-gate chain, a break,
# RO) plus, at both ends, a poly cut whose npc keeps npc.2 from a kit
# neighbour: 4.07 um, 9 sites. Five NAND2 and an inverter cannot share
# diffusion in two chains of two (only VGND/VPWR columns are shared), so one
# row always holds a chain, a break and a NAND: 8 sites would need the end
# cuts moved inward.
#
# The gencell contract: _defaults (the widths, written back by `make tune`),
# _check (numbered errors, nothing painted), _width (the cell's width),
# _draw (inside Magic).

namespace eval fe_dcdlnand_1 {
    # Floorplan numbers (um, bottom-row y; the top row is the mirror).
    #   yn0, yp1: nMOS foot and pMOS top, as fe_dcoen_1. pad_lo, pad_hi:
    #     input pads over the met1 y-tracks 1.19 and 1.53; the poly cuts sit
    #     at pad_lo (0.19 over the widest nMOS, 0.235 under the widest pMOS).
    #   wn_max, wp_max: the band the cuts need (as fe_dcoen_1).
    #   inv_wn, inv_wp: the Sb inverter (static). c shares the top chain's
    #     diffusion with b, so it has b's widths.
    #   sb_strap: the met1 y-track of the Sb strap (bottom pMOS);
    #     b_strap, b_drop: the met1 y-tracks of the b strap and of its drop
    #     onto RO's b cut (top row, given as their bottom-row mirror).
    # Width keys: wn1 wp1 the first NAND of each pair (a, b, and c), wn2
    # wp2 the second (FO, RO). The loop keeps nMOS >= 0.42: narrower nFETs
    # extract as special_nfet_01v8.
    variable cell [dict create \
        yn0       0.235 \
        yp1       2.485 \
        pad_lo    1.105 \
        pad_hi    1.615 \
        edge_li   0.085 \
        li_low    0.255 \
        wn_max    0.65 \
        wp_max    0.975 \
        inv_wn    0.42 \
        inv_wp    0.42 \
        sb_strap  2.21 \
        b_strap   0.51 \
        b_drop    0.85 \
        ranges    {wn1 {0.42 0.65} wp1 {0.42 0.975} wn2 {0.42 0.65} wp2 {0.42 0.975}} \
        control   {IN S RI} \
        bench     {kind line in IN out FO ret RI back RO sel S} \
        cdl_widths {XNA_* {$wn1} XPA_* {$wp1} XNB_* {$wn1} XPB_* {$wp1}
                    XNC_* {$wn1} XPC_* {$wp1} XNF_* {$wn2} XPF {2*$wp2}
                    XNR_* {$wn2} XPR_* {$wp2}} \
    ]
    # What no netlist states: the Liberty functions, inputs and outputs,
    # per arc the side inputs held, the Liberty `when` and the sense, and
    # the kit peers the datasheet sets beside the cell.
    variable info [dict create \
        function {FO "(IN&S)" RO "((RI&S)|(IN&!S))"} \
        inputs   {IN S RI} \
        output   {FO RO} \
        timing   {
            {from IN to FO side {S 1 RI 0} when "S"      sense positive_unate}
            {from IN to RO side {S 0 RI 0} when "!S"     sense positive_unate}
            {from RI to RO side {S 1 IN 0} when "S"      sense positive_unate}
            {from S  to FO side {IN 1 RI 0} when "IN"    sense positive_unate}
            {from S  to RO side {IN 0 RI 1} when "!IN&RI" sense positive_unate}
            {from S  to RO side {IN 1 RI 0} when "IN&!RI" sense negative_unate}
        } \
        peers    {sky130_fd_sc_hd__dlygate4sd3_1 A sky130_fd_sc_hd__clkdlybuf4s50_1 A} \
    ]
}

# Finger widths (um): wn1 wp1 of a, b and c; wn2 wp2 of FO and RO.
proc fe_dcdlnand_1::_defaults {} {
    return {wn1 0.47 wp1 0.86 wn2 0.65 wp2 0.84} ;# tuned
}

# An unknown or missing key, a width that is not a number, below the
# device minimum, off grid or above what the floorplan holds is a numbered
# error; nothing is painted.
proc fe_dcdlnand_1::_check {tech params} {
    variable cell
    set grid [dict get $tech rules grid]
    set keys {wn1 wp1 wn2 wp2}
    foreach k [dict keys $params] {
        if {$k ni $keys} { error "FE-0101: fe_dcdlnand_1: unknown width '$k' (known: [join $keys {, }])" }
    }
    # nMOS below nfet_special_below would extract as special_nfet (the CDL says nfet)
    set nmin [expr {max([dict get $tech devices nfet w_min], [dict get $tech devices nfet_special_below])}]
    set pmin [dict get $tech devices pfet w_min]
    foreach k $keys {
        if {![dict exists $params $k]} { error "FE-0101: fe_dcdlnand_1: width '$k' missing" }
        set w [dict get $params $k]
        if {![string is double -strict $w]} { error "FE-0102: fe_dcdlnand_1: $k '$w' is not a number" }
        lassign [expr {[string index $k 1] eq "n" ? [list nfet $nmin wn_max] : [list pfet $pmin wp_max]}] dev min mk
        if {$w < $min - 1e-9} { error "FE-0103: fe_dcdlnand_1: $k $w is below the $dev minimum $min" }
        if {abs(round($w / $grid) * $grid - $w) > 1e-9} { error "FE-0104: fe_dcdlnand_1: $k $w is off the $grid um grid" }
        set max [dict get $cell $mk]
        if {$w > $max + 1e-9} { error "FE-0105: fe_dcdlnand_1: $k $w exceeds $max, the most the floorplan holds" }
    }
    return $params
}

# Rules, template and floorplan under params (tclsh: from the package).
proc fe_dcdlnand_1::merged {params} {
    variable cell
    set p [dict merge $cell [_defaults] $params]
    if {![dict exists $p licon]} {
        set t [::fetsize::tech]
        set p [dict merge [dict get $t rules] [dict get $t template] $p]
    }
    return $p
}

# The cell's width (um, whole sites): the floorplan does not depend on the
# widths.
proc fe_dcdlnand_1::_width {params} {
    return [::fetsize::um [dict get [plan [merged $params]] width]]
}

proc fe_dcdlnand_1::sn {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

# ---------------------------------------------------------------- planning
# x of every column (cell coordinates). Top chain from T0: T0 RI T1 S T2 IN
# T3 Sb T4; the bottom chain shares S and IN and puts a's a column under T2;
# the S pad between B0 (Sb) and B2 (a) sets B0. R0: first column of RO
# (top) and FO (bottom), a diffusion break and npc.2 past T4.
proc fe_dcdlnand_1::plan {p} {
    set a  [expr {[dict get $p licon] / 2.0 + [dict get $p licon_gate] + [dict get $p poly_width] / 2.0}]
    set c2 [expr {[dict get $p licon] / 2.0}]
    set de [dict get $p diff_surround]
    set lw [dict get $p li_width]
    set ls [dict get $p li_space]
    set pw [expr {[dict get $p tracks met1 x_pitch] + [dict get $p mcon]}]
    set x [dict create]
    foreach {k n} {T0 0 gRI 1 T1 2 gS 3 T2 4 gIN 5 T3 6 gSb 7 T4 8} { dict set x $k [expr {$n * $a}] }
    dict set x B2 [dict get $x T2]
    dict set x B3 [dict get $x T3]
    dict set x B0 [expr {[dict get $x B2] - $lw - 2 * $ls - $pw}]
    dict set x gI [expr {[dict get $x B0] + $a}]
    dict set x B1 [expr {[dict get $x gS] - $a}]
    set brk [expr {max(2 * ($c2 + $de) + [dict get $p diff_space],
                       2 * $c2 + 2 * [dict get $p npc_surround] + [dict get $p npc_space])}]
    set r0 [expr {[dict get $x T4] + $brk}]
    foreach {k n} {R0 0 gR1 1 R1 2 gR2 3 R2 4} { dict set x $k [expr {$r0 + $n * $a}] }
    # pads: S between B0 and B2, IN right of B2, RI left of T1
    set t1 [dict get $x T1]
    set b0 [dict get $x B0]
    set b2 [dict get $x B2]
    set pads [dict create S  [list [expr {$b0 + $lw / 2 + $ls}] [expr {$b2 - $lw / 2 - $ls}]] \
                          IN [list [expr {$b2 + $lw / 2 + $ls}] [expr {$b2 + $lw / 2 + $ls + $pw}]] \
                          RI [list [expr {$t1 - $lw / 2 - $ls - $pw}] [expr {$t1 - $lw / 2 - $ls}]]]
    # edges: half the diffusion spacing, li1 edge_li in, and the npc of the
    # end cuts (RI at T0, b at R2) npc.2 from a kit neighbour's npc at its edge
    set npc [expr {$c2 + [dict get $p npc_surround] + [dict get $p npc_space]}]
    set left [expr {min($b0 - $c2 - $de - [dict get $p diff_space] / 2.0,
                        [lindex [dict get $pads RI] 0] - [dict get $p edge_li], [dict get $x T0] - $npc)}]
    set right [expr {max([dict get $x R2] + $c2 + $de + [dict get $p diff_space] / 2.0, [dict get $x R2] + $npc)}]
    set site [dict get $p site_width]
    set need [expr {$right - $left}]
    set n [expr {int(ceil($need / $site - 1e-9))}]
    set W [expr {$n * $site}]
    set x0 [expr {-$left + ($W - $need) / 2.0}]
    set out [dict create width [sn $W]]
    dict for {k v} $x { dict set out $k [sn [expr {$v + $x0}]] }
    dict for {k v} $pads { dict set out pad$k [lmap e $v { sn [expr {$e + $x0}] }] }
    # diffusion steps: the inverter's strip to a's (B1's column, diff_sd_ext
    # before a's S gate); c's pMOS to RO's (midway in the long VPWR region)
    set hp [expr {[dict get $p poly_width] / 2.0}]
    set ext [dict get $p diff_sd_ext]
    dict set out stepB [sn [expr {[dict get $out gS] - $hp - $ext}]]
    dict set out stepT [sn [expr {([dict get $out gSb] + [dict get $out gR1]) / 2.0}]]
    return $out
}

# Levels (bottom-row y): the jog under the pads, the join over them, the
# short contact columns' li1 ends, the poly cut, the middle tie.
proc fe_dcdlnand_1::levels {p} {
    set lw [dict get $p li_width]
    set ls [dict get $p li_space]
    set le [dict get $p li_surround_end]
    set lo [dict get $p pad_lo]
    set hi [dict get $p pad_hi]
    set mid [expr {[dict get $p row_height] - [dict get $p mcon] / 2.0}]
    dict create \
        jog  [list [sn [expr {$lo - $ls - $lw}]] [sn [expr {$lo - $ls}]]] \
        join [list [sn [expr {$hi + $ls}]] [sn [expr {$hi + $ls + $lw}]]] \
        low  [list [dict get $p li_low] [sn [expr {[dict get $p li_low] + $lw}]]] \
        n_top [sn [expr {$lo - 2 * $ls - $lw}]] \
        p_bot [sn [expr {$hi + 2 * $ls + $lw}]] \
        p_trim [sn [expr {$mid - $ls - $le}]] \
        pc   [list $lo [sn [expr {$lo + [dict get $p licon]}]]] \
        pcy  [sn [expr {$lo + [dict get $p licon] / 2.0}]]
}

# ---------------------------------------------------------------- drawing
# (inside Magic; row top is the mirror of the bottom row in y)

proc fe_dcdlnand_1::my {p row y} { ::fetsize::paint::row_y $p $row $y }

proc fe_dcdlnand_1::rect {p row layer x1 y1 x2 y2} {
    ::fetsize::paint::gen_rect $layer {*}[::fetsize::paint::row_rect $p $row $x1 $y1 $x2 $y2]
}

# A diffusion strip: segs {x1 x2 w ...} and the gates {x w ...} on it.
proc fe_dcdlnand_1::strip {p row type segs gates} {
    set hp [expr {[dict get $p poly_width] / 2.0}]
    foreach {x1 x2 w} $segs {
        lassign [yr $p $type $w] y0 y1
        rect $p $row [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x1 $y0 $x2 $y1
    }
    foreach {x w} $gates {
        lassign [yr $p $type $w] y0 y1
        rect $p $row [expr {$type eq "n" ? "scnfet" : "scpfet"}] [sn [expr {$x - $hp}]] $y0 [sn [expr {$x + $hp}]] $y1
    }
}

# y range of a device of width w (bottom-row y).
proc fe_dcdlnand_1::yr {p type w} {
    if {$type eq "n"} {
        set y0 [dict get $p yn0]
        return [list $y0 [sn [expr {$y0 + $w}]]]
    }
    set y1 [dict get $p yp1]
    return [list [sn [expr {$y1 - $w}]] $y1]
}

# The diffusion cuts of one column in [lo, hi] (cut edges, bottom-row y)
# and the li1 over them; returns that li1's {bottom top}.
proc fe_dcdlnand_1::cuts {p row type x lo hi} {
    set c2 [expr {[dict get $p licon] / 2.0}]
    set le [dict get $p li_surround_end]
    set ys [::fetsize::paint::contact_column $p $lo $hi]
    foreach y $ys {
        rect $p $row [expr {$type eq "n" ? "ndiffc" : "pdiffc"}] \
            [sn [expr {$x - $c2}]] [sn [expr {$y - $c2}]] [sn [expr {$x + $c2}]] [sn [expr {$y + $c2}]]
    }
    set b [sn [expr {[lindex $ys 0] - $c2 - $le}]]
    set t [sn [expr {[lindex $ys end] + $c2 + $le}]]
    rect $p $row locali [sn [expr {$x - $c2}]] $b [sn [expr {$x + $c2}]] $t
    return [list $b $t]
}

# Cut ranges (bottom-row y) for a device of width w: short n (under the
# jog), full n, short p (over the join), through p (kept off the middle
# tie of the other row).
proc fe_dcdlnand_1::span {p L kind w} {
    set dee [dict get $p diff_surround_end]
    set le [dict get $p li_surround_end]
    # n cuts keep their li1 li.3 clear of the outer rail's strip
    set low [expr {[dict get $p li_low] + $le}]
    switch -- $kind {
        nshort { lassign [yr $p n $w] y0 y1; return [list [sn [expr {max($y0 + $dee, $low)}]] [sn [expr {min($y1 - $dee, [dict get $L n_top] - $le)}]]] }
        nfull  { lassign [yr $p n $w] y0 y1; return [list [sn [expr {max($y0 + $dee, $low)}]] [sn [expr {$y1 - $dee}]]] }
        pshort { lassign [yr $p p $w] y0 y1; return [list [sn [expr {max($y0 + $dee, [dict get $L p_bot] + $le)}]] [sn [expr {$y1 - $dee}]]] }
        pthru  { lassign [yr $p p $w] y0 y1; return [list [sn [expr {$y0 + $dee}]] [sn [expr {min($y1 - $dee, [dict get $L p_trim])}]]] }
    }
}

# A poly cut at (x, pc level) with its poly pad (licon.8 in x, licon.8a in
# y) and a poly jog as tall as the pad from x1 to x2 (no notch between pad
# and gate for poly.2); li1: the pad's when given, else li.5 in x. Returns
# the cut's centre (cell coordinates).
proc fe_dcdlnand_1::polycut {p row L x x1 x2 {li 1}} {
    set c2 [expr {[dict get $p licon] / 2.0}]
    set hp [expr {[dict get $p poly_width] / 2.0}]
    lassign [dict get $L pc] lo hi
    set ps [dict get $p poly_surround]
    set pe [dict get $p poly_surround_end]
    rect $p $row poly [sn [expr {$x - $c2 - $ps}]] [sn [expr {$lo - $pe}]] [sn [expr {$x + $c2 + $ps}]] [sn [expr {$hi + $pe}]]
    set y [dict get $L pcy]
    rect $p $row poly $x1 [sn [expr {$lo - $pe}]] $x2 [sn [expr {$hi + $pe}]]
    rect $p $row polycont [sn [expr {$x - $c2}]] $lo [sn [expr {$x + $c2}]] $hi
    if {$li} {
        set le [dict get $p li_surround_end]
        rect $p $row locali [sn [expr {$x - $c2 - $le}]] $lo [sn [expr {$x + $c2 + $le}]] $hi
    }
    return [list $x [my $p $row $y]]
}

# An li1 column at x from y1 to y2 (bottom-row y).
proc fe_dcdlnand_1::wire {p row x y1 y2} {
    set h [expr {[dict get $p li_width] / 2.0}]
    lassign [lsort -real [list $y1 $y2]] a b
    rect $p $row locali [sn [expr {$x - $h}]] $a [sn [expr {$x + $h}]] $b
}

# A VGND column: li1 from its cuts to the outer rail's strip.
proc fe_dcdlnand_1::gnd {p row x li} {
    ::fetsize::template::tie $p $x [my $p $row [lindex $li 1]] [my $p $row 0] 0
}

# A VPWR column: li1 from its cuts to an mcon on the middle rail.
proc fe_dcdlnand_1::pwr {p row x li} {
    ::fetsize::template::tie $p $x [my $p $row [lindex $li 1]] [dict get $p row_height]
}

# The bottom row: the inverter chained to a, FO beyond a break.
proc fe_dcdlnand_1::bottom {p P L} {
    set row bottom
    set c2 [expr {[dict get $p licon] / 2.0}]
    set de [dict get $p diff_surround]
    set hp [expr {[dict get $p poly_width] / 2.0}]
    set lw [dict get $p li_width]
    set wn1 [dict get $p wn1]; set wp1 [dict get $p wp1]
    set wn2 [dict get $p wn2]; set wp2 [dict get $p wp2]
    set iwn [dict get $p inv_wn]; set iwp [dict get $p inv_wp]
    foreach k {B0 gI B1 gS B2 gIN B3 R0 gR1 R1 gR2 R2 stepB} { set $k [dict get $P $k] }
    set e0 [sn [expr {$B0 - $c2 - $de}]]
    set e3 [sn [expr {$B3 + $c2 + $de}]]
    set f0 [sn [expr {$R0 - $c2 - $de}]]
    set f2 [sn [expr {$R2 + $c2 + $de}]]
    strip $p $row n [list $e0 $stepB $iwn $stepB $e3 $wn1 $f0 $f2 $wn2] [list $gI $iwn $gS $wn1 $gIN $wn1 $gR1 $wn2 $gR2 $wn2]
    strip $p $row p [list $e0 $stepB $iwp $stepB $e3 $wp1 $f0 $f2 $wp2] [list $gI $iwp $gS $wp1 $gIN $wp1 $gR1 $wp2 $gR2 $wp2]
    # B0: the inverter's Sb, n and p cut columns joined straight
    set n [cuts $p $row n $B0 {*}[span $p $L nfull $iwn]]
    set q [cuts $p $row p $B0 {*}[span $p $L pthru $iwp]]
    wire $p $row $B0 [lindex $n 0] [lindex $q 1]
    # B1: VGND and VPWR of the inverter and a (the shorter strip's range)
    gnd $p $row $B1 [cuts $p $row n $B1 {*}[span $p $L nshort $iwn]]
    pwr $p $row $B1 [cuts $p $row p $B1 {*}[span $p $L pshort $iwp]]
    # B2: a's pMOS output over the uncontacted series node to the foot
    set q [cuts $p $row p $B2 {*}[span $p $L pthru $wp1]]
    wire $p $row $B2 [lindex [dict get $L low] 0] [lindex $q 1]
    # B3: a's nMOS output (short), VPWR
    cuts $p $row n $B3 {*}[span $p $L nshort $wn1]
    pwr $p $row $B3 [cuts $p $row p $B3 {*}[span $p $L pshort $wp1]]
    # FO: G at R0, FO's pMOS output R1 through, nMOS output R2
    gnd $p $row $R0 [cuts $p $row n $R0 {*}[span $p $L nshort $wn2]]
    pwr $p $row $R0 [cuts $p $row p $R0 {*}[span $p $L pshort $wp2]]
    set q [cuts $p $row p $R1 {*}[span $p $L pthru $wp2]]
    wire $p $row $R1 [lindex [dict get $L low] 0] [lindex $q 1]
    cuts $p $row n $R2 {*}[span $p $L nshort $wn2]
    pwr $p $row $R2 [cuts $p $row p $R2 {*}[span $p $L pshort $wp2]]
    # feet: output columns joined under the gate
    lassign [dict get $L low] l0 l1
    set h [expr {$lw / 2.0}]
    rect $p $row locali [sn [expr {$B2 - $h}]] $l0 [sn [expr {$B3 + $h}]] $l1
    rect $p $row locali [sn [expr {$R1 - $h}]] $l0 [sn [expr {$R2 + $h}]] $l1
    # band: S pad with the cut bridging both S gates, IN pad, a jog to FO's cut
    lassign [dict get $P padS] s1 s2
    lassign [dict get $P padIN] i1 i2
    set lo [dict get $p pad_lo]; set hi [dict get $p pad_hi]
    set padS  [rect $p $row locali $s1 $lo $s2 $hi]
    set padIN [rect $p $row locali $i1 $lo $i2 $hi]
    polycut $p $row $L $B1 [sn [expr {$gI - $hp}]] [sn [expr {$gS + $hp}]] 0
    polycut $p $row $L $B3 [sn [expr {$gIN - $hp}]] [sn [expr {$B3 + $c2 + [dict get $p poly_surround]}]] 0
    polycut $p $row $L $R0 [sn [expr {$R0 - $c2 - [dict get $p poly_surround]}]] [sn [expr {$gR2 + $hp}]]
    lassign [dict get $L jog] j0 j1
    rect $p $row locali [sn [expr {$B2 - $h}]] $j0 [sn [expr {$R0 + $h}]] $j1
    wire $p $row $R0 $j0 [lindex [dict get $L pc] 1]
    # FO: a bar over the pads' level joining its output column (the pin)
    lassign [dict get $L join] k0 k1
    set barFO [rect $p $row locali [sn [expr {$R0 - $h}]] $k0 [sn [expr {$R2 + $h}]] $k1]
    # gate poly of the bottom-only gates
    set ec [dict get $p poly_endcap]
    foreach g [list $gI $gR1 $gR2] {
        rect $p $row poly [sn [expr {$g - $hp}]] [sn [expr {[dict get $p yn0] - $ec}]] \
            [sn [expr {$g + $hp}]] [sn [expr {[dict get $p yp1] + $ec}]]
    }
    return [dict create S $padS IN $padIN FO $barFO]
}

# The top row: b and c chained, RO beyond a break (bottom-row y, mirrored).
proc fe_dcdlnand_1::top {p P L} {
    set row top
    set c2 [expr {[dict get $p licon] / 2.0}]
    set de [dict get $p diff_surround]
    set hp [expr {[dict get $p poly_width] / 2.0}]
    set lw [dict get $p li_width]
    set h [expr {$lw / 2.0}]
    set wn1 [dict get $p wn1]; set wp1 [dict get $p wp1]
    set wn2 [dict get $p wn2]; set wp2 [dict get $p wp2]
    foreach k {T0 gRI T1 gS T2 gIN T3 gSb T4 R0 gR1 R1 gR2 R2 stepT} { set $k [dict get $P $k] }
    set e0 [sn [expr {$T0 - $c2 - $de}]]
    set e4 [sn [expr {$T4 + $c2 + $de}]]
    set r0 [sn [expr {$R0 - $c2 - $de}]]
    set r2 [sn [expr {$R2 + $c2 + $de}]]
    strip $p $row n [list $e0 $e4 $wn1 $r0 $r2 $wn2] \
        [list $gRI $wn1 $gS $wn1 $gIN $wn1 $gSb $wn1 $gR1 $wn2 $gR2 $wn2]
    # pMOS: one strip; c's Sb pMOS reaches VPWR at R0's cut
    strip $p $row p [list $e0 $stepT $wp1 $stepT $r2 $wp2] \
        [list $gRI $wp1 $gS $wp1 $gIN $wp1 $gSb $wp1 $gR1 $wp2 $gR2 $wp2]
    cuts $p $row n $T0 {*}[span $p $L nshort $wn1]
    pwr $p $row $T0 [cuts $p $row p $T0 {*}[span $p $L pshort $wp1]]
    set q [cuts $p $row p $T1 {*}[span $p $L pthru $wp1]]
    wire $p $row $T1 [lindex [dict get $L low] 0] [lindex $q 1]
    gnd $p $row $T2 [cuts $p $row n $T2 {*}[span $p $L nshort $wn1]]
    pwr $p $row $T2 [cuts $p $row p $T2 {*}[span $p $L pshort $wp1]]
    set q [cuts $p $row p $T3 {*}[span $p $L pthru $wp1]]
    wire $p $row $T3 [lindex [dict get $L low] 0] [lindex $q 1]
    cuts $p $row n $T4 {*}[span $p $L nshort $wn1]
    gnd $p $row $R0 [cuts $p $row n $R0 {*}[span $p $L nshort $wn2]]
    pwr $p $row $R0 [cuts $p $row p $R0 {*}[span $p $L pshort $wp2]]
    set q [cuts $p $row p $R1 {*}[span $p $L pthru $wp2]]
    wire $p $row $R1 [lindex [dict get $L low] 0] [lindex $q 1]
    cuts $p $row n $R2 {*}[span $p $L nshort $wn2]
    pwr $p $row $R2 [cuts $p $row p $R2 {*}[span $p $L pshort $wp2]]
    lassign [dict get $L low] l0 l1
    rect $p $row locali [sn [expr {$T0 - $h}]] $l0 [sn [expr {$T1 + $h}]] $l1
    rect $p $row locali [sn [expr {$T3 - $h}]] $l0 [sn [expr {$T4 + $h}]] $l1
    rect $p $row locali [sn [expr {$R1 - $h}]] $l0 [sn [expr {$R2 + $h}]] $l1
    # band: RI pad and cut; Sb cut; c jog to RO's c cut; b's cut on RO
    lassign [dict get $P padRI] r1 r2
    set padRI [rect $p $row locali $r1 [dict get $p pad_lo] $r2 [dict get $p pad_hi]]
    set ps [dict get $p poly_surround]
    polycut $p $row $L $T0 [sn [expr {$T0 - $c2 - $ps}]] [sn [expr {$gRI + $hp}]] 0
    polycut $p $row $L $T4 [sn [expr {$gSb - $hp}]] [sn [expr {$T4 + $c2 + $ps}]]
    polycut $p $row $L $R0 [sn [expr {$R0 - $c2 - $ps}]] [sn [expr {$gR1 + $hp}]]
    polycut $p $row $L $R2 [sn [expr {$gR2 - $hp}]] [sn [expr {$R2 + $c2 + $ps}]]
    lassign [dict get $L jog] j0 j1
    rect $p $row locali [sn [expr {$T3 - $h}]] $j0 [sn [expr {$R0 + $h}]] $j1
    wire $p $row $R0 $j0 [lindex [dict get $L pc] 1]
    wire $p $row $R2 $j0 [lindex [dict get $L pc] 1]
    lassign [dict get $L join] k0 k1
    set barRO [rect $p $row locali [sn [expr {$R0 - $h}]] $k0 [sn [expr {$R2 + $h}]] $k1]
    set ec [dict get $p poly_endcap]
    foreach g [list $gRI $gSb $gR1 $gR2] {
        rect $p $row poly [sn [expr {$g - $hp}]] [sn [expr {[dict get $p yn0] - $ec}]] \
            [sn [expr {$g + $hp}]] [sn [expr {[dict get $p yp1] + $ec}]]
    }
    return [dict create RI $padRI RO $barRO]
}

proc fe_dcdlnand_1::_draw {p} {
    set P [plan $p]
    set L [levels $p]
    set W [dict get $P width]
    set H [dict get $p cell_height]
    set frame [::fetsize::template::frame $p $W]
    set B [bottom $p $P $L]
    set T [top $p $P $L]
    set hp [expr {[dict get $p poly_width] / 2.0}]
    set ec [dict get $p poly_endcap]
    set y0 [sn [expr {[dict get $p yn0] - $ec}]]
    # S and IN: one poly line each through both rows
    foreach g [list [dict get $P gS] [dict get $P gIN]] {
        ::fetsize::paint::gen_rect poly [sn [expr {$g - $hp}]] $y0 [sn [expr {$g + $hp}]] [sn [expr {$H - $y0}]]
    }
    # Sb: met1 strap over the bottom pMOS from B0 to the lane, the lane up
    # through the middle to the Sb cut of the top band
    set ys [dict get $p sb_strap]
    set xs [dict get $P T4]
    set m2 [expr {[dict get $p mcon] / 2.0}]
    set me [expr {$m2 + [dict get $p met1_surround_end]}]
    set ms [expr {$m2 + [dict get $p met1_surround]}]
    ::fetsize::paint::gen_contact $p mcon [dict get $P B0] $ys
    ::fetsize::paint::gen_contact $p mcon $xs $ys
    ::fetsize::paint::gen_rect metal1 [sn [expr {[dict get $P B0] - $me}]] [sn [expr {$ys - $ms}]] \
        [sn [expr {$xs + $me}]] [sn [expr {$ys + $ms}]]
    wire $p bottom $xs [sn [expr {$ys - $m2}]] [my $p top [lindex [dict get $L pc] 0]]
    # b: met1 strap over the top nMOS from T1 to RO's b column, dropped
    # onto its cut's li1
    set yb [my $p top [dict get $p b_strap]]
    set yd [my $p top [dict get $p b_drop]]
    set x1 [dict get $P T1]
    set x2 [dict get $P R2]
    ::fetsize::paint::gen_contact $p mcon $x1 $yb
    ::fetsize::paint::gen_contact $p mcon $x2 $yd
    ::fetsize::paint::gen_rect metal1 [sn [expr {$x1 - $me}]] [sn [expr {$yb - $ms}]] [sn [expr {$x2 + $me}]] [sn [expr {$yb + $ms}]]
    ::fetsize::paint::gen_rect metal1 [sn [expr {$x2 - $me}]] [sn [expr {$yd - $ms}]] [sn [expr {$x2 + $me}]] [sn [expr {$yb + $ms}]]
    # ports: the first two inputs, the rails (the frame's 3..6), then FO, S,
    # RO; the hand CDL's .SUBCKT line declares the same order (the LVS gate
    # compares the two by position)
    set pins [dict create IN [list [dict get $B IN]] S [list [dict get $B S]] RI [list [dict get $T RI]] \
                  FO [list [dict get $B FO]] RO [list [dict get $T RO]]]
    foreach {pin idx dir} {IN 1 input RI 2 input FO 7 output S 8 input RO 9 output} {
        ::fetsize::paint::gen_port locali $pin $idx $dir signal {*}[::fetsize::paint::centre [lindex [dict get $pins $pin] 0]]
    }
    return [dict create frame $frame pins $pins]
}
