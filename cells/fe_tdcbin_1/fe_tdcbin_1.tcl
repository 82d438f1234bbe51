# fe_tdcbin_1: the TDC bin. An inverting delay element, Z = !D (one
# inverter: the finest bin), and a static master-slave flop that takes Z at
# each rising CLK and drives Q (Q = !D as sampled). Schematic (the hand CDL):
#
#   D --|>o-- Z --TG(cn/cp)-- m1 --|>o-- m2 --TG(cp/cn)-- s1 --|>o-- s2
#                             |  <-tri(m2; cp/cn)-+          |  <-tri(s2; cn/cp)-+
#                             +-------------------+          +--|>o-- Q
#   CLK --|>o-- cn --|>o-- cp
#
# Master open at CLK = 0 (its TG on Z, its feedback tristate off), slave
# open at CLK = 1; every node is driven in both phases (no dynamic node).
#
# Floorplan (x to the right, 11 sites; | contact columns, letters gates,
# : a gate line from the bottom row; top row mirrored, nMOS at its rail):
#
#  top    s2w |s2|I_s|G|FD_s|xs|  A  |s1|  B  |m2| FD  |cn|C0|G|  C1  NQ
#  band    s2 --> FD_s   cn cut -(c2)- cn cut   m2 : m2  cn--|CLK |     :
#                        J_t: B's nMOS -> line A  cn mid track over FD's two
#                                                 m2 cuts -> cn, under the
#                                                 CLK pad -> C1's cut
#  middle               line A  line B  FD line        C1 and NQ lines
#  band    D pad Z bar  cp cut -(c2)- cp cut->c3 down  m2 <-- m2w    Q pad
#                       J_b: A's nMOS -> line B
#  bottom  |G|E|Z  |  A  |m1|  B  |xm| FD  |G|I_m|m2 m2w  |cp|C1|G|NQ|Q
#
# Why: the master (bottom) and the slave (top) put their TG and feedback
# tristate in the same two columns A and B, so that A's and B's pMOS gates
# are one poly line each through the middle (A: cp for TG_m p and FC_s p,
# B: cn for FC_m p and TG_s p). A TG's nMOS has the other phase, so each
# band crosses the clocks: poly J_b joins TG_m's nMOS gate (cn) to line B,
# J_t joins TG_s's nMOS gate (cp) to line A, and the other pair of each
# band is cut and joined in li1 over the latch node's column (cp in the
# bottom, cn in the top). A cut, the jog and a cut stack in one gate
# column only over raised pMOS (levels yq; the lines through the middle
# allow it); the latch nodes m1, s1 join their nMOS and pMOS sides by met1
# over that li1; the Z column is wider than a contacted pitch so that line
# A takes its cp cut beside the Z wall. m2 goes up on FD_m's gate line,
# whose two top cuts join the slave's m2 columns and let cn pass between
# them to C0 and on to C1's gate; cp reaches C1 by a met1 strap over the
# bottom nMOS; C1's and NQ's gates run up to the top band (cn; s1 by its
# met1). Pins are li1: D and CLK pads over two met1 y-tracks (0.51 wide:
# one x-track at any phase), Z a bar under the D pad, Q a pad beside its
# wall; E sits at the D end, so Z is one li1 wall beside D.
# Width: the bottom row (E, the master, a break, C1 and NQ) against the
# top row's left end (I_s and s2's wall left of FD_s, which must touch xs):
# 4.9 um of 5.06. Moving I_s elsewhere needs s2 across s1's met1; moving NQ
# to the top needs room beside C1's gate line: either costs the site saved.
#
# The gencell contract: _defaults (the widths, written back by `make tune`),
# _check (numbered errors, nothing painted), _width (the cell's width),
# _draw (inside Magic).

namespace eval fe_tdcbin_1 {
    # Floorplan numbers (um, bottom-row y; the top row is the mirror).
    #   yn0, yp1: nMOS foot and pMOS top, as the hd cells (a poly end cap
    #     under the nMOS keeps poly.2 from a mirrored neighbour's, over the
    #     pMOS from the other row's). The master's pMOS right of E and the
    #     slave's TG and tristate pMOS sit higher (levels yq), so that a poly
    #     cut, the clock jog and a poly cut stack in one gate column.
    #   fn, fp: the flop's nMOS and pMOS width (fixed; the CDL's 0.42).
    #   pad_lo, pad_hi: the D, CLK and Q pads over the met1 y-tracks 1.19
    #     and 1.53; the D and CLK poly cuts sit at pad_lo.
    #   edge_li, li_low: li1 kept off the cell edge and off the outer rail's
    #     li1 strip (li.3 to a neighbour's li1 / the strip).
    #   wn_max, wp_max: the element's widths the band holds (nMOS under the
    #     nsdm band edge and 0.19 under the D cut; pMOS 0.235 over it).
    #   l1m1_pad: half the long side of the platform's L1M1 via pad (met1
    #     0.29 x 0.23), which the s1 strip keeps met1.2 from at CLK's pad.
    # Width keys: wn wp, the element's inverter (XNE, XPE). The loop keeps
    # nMOS >= 0.42: narrower nFETs extract as special_nfet_01v8.
    variable cell [dict create \
        yn0       0.235 \
        yp1       2.485 \
        fn        0.42 \
        fp        0.42 \
        pad_lo    1.105 \
        pad_hi    1.615 \
        edge_li   0.085 \
        li_low    0.255 \
        wn_max    0.65 \
        wp_max    0.975 \
        l1m1_pad  0.145 \
        ranges    {wn {0.42 0.65} wp {0.42 0.975}} \
        control   {D CLK} \
        bench     {kind bins in D out Z clk CLK q Q} \
        cdl_widths {XNE {$wn} XPE {$wp}} \
    ]
    # What no netlist states: the Liberty functions, the flop, the inputs
    # and outputs, the timing arcs and constraints, the kit peers the
    # datasheet sets beside the cell, and the _defaults keys of the widths.
    variable info [dict create \
        function {Z "!D" Q "IQ"} \
        inputs   {D CLK} \
        output   {Z Q} \
        ff       {state {IQ IQN} clocked_on CLK next_state "!D"} \
        timing   {
            {from D to Z side {CLK 0} sense negative_unate}
            {from CLK to Q type rising_edge}
        } \
        constraints {
            {pin D related CLK type setup_rising}
            {pin D related CLK type hold_rising}
            {pin CLK type min_pulse_width}
        } \
        peers    {sky130_fd_sc_hd__dfxtp_1 D} \
        widths   {nfet wn pfet wp} \
    ]
}

# The element's finger widths (um): wn nMOS, wp pMOS.
proc fe_tdcbin_1::_defaults {} {
    return {wn 0.65 wp 0.69} ;# tuned
}

# An unknown or missing key, a width that is not a number, below the
# device minimum, off grid or above what the floorplan holds is a numbered
# error; nothing is painted.
proc fe_tdcbin_1::_check {tech params} {
    variable cell
    set grid [dict get $tech rules grid]
    set keys {wn wp}
    foreach k [dict keys $params] {
        if {$k ni $keys} { error "FE-0101: fe_tdcbin_1: unknown width '$k' (known: [join $keys {, }])" }
    }
    # nMOS below nfet_special_below would extract as special_nfet (the CDL says nfet)
    set nmin [expr {max([dict get $tech devices nfet w_min], [dict get $tech devices nfet_special_below])}]
    set pmin [dict get $tech devices pfet w_min]
    foreach k $keys {
        if {![dict exists $params $k]} { error "FE-0101: fe_tdcbin_1: width '$k' missing" }
        set w [dict get $params $k]
        if {![string is double -strict $w]} { error "FE-0102: fe_tdcbin_1: $k '$w' is not a number" }
        lassign [expr {$k eq "wn" ? [list nfet $nmin] : [list pfet $pmin]}] dev min
        if {$w < $min - 1e-9} { error "FE-0103: fe_tdcbin_1: $k $w is below the $dev minimum $min" }
        if {abs(round($w / $grid) * $grid - $w) > 1e-9} { error "FE-0104: fe_tdcbin_1: $k $w is off the $grid um grid" }
        set max [dict get $cell ${k}_max]
        if {$w > $max + 1e-9} { error "FE-0105: fe_tdcbin_1: $k $w exceeds $max, the most the floorplan holds" }
    }
    return $params
}

# Rules, template and floorplan under params (tclsh: from the package).
proc fe_tdcbin_1::merged {params} {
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
proc fe_tdcbin_1::_width {params} {
    return [::fetsize::um [dict get [plan [merged $params]] width]]
}

proc fe_tdcbin_1::sn {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

# ---------------------------------------------------------------- planning

# Half sizes the plan and the drawing share (um).
proc fe_tdcbin_1::sizes {p} {
    set c [dict get $p licon]
    dict create \
        a   [expr {$c / 2.0 + [dict get $p licon_gate] + [dict get $p poly_width] / 2.0}] \
        ch  [expr {$c / 2.0}] \
        de  [expr {$c / 2.0 + [dict get $p diff_surround]}] \
        hl  [expr {[dict get $p li_width] / 2.0}] \
        ls  [dict get $p li_space] \
        lx  [expr {$c / 2.0 + [dict get $p li_surround_end]}] \
        px  [expr {$c / 2.0 + [dict get $p poly_surround]}] \
        hp  [expr {[dict get $p poly_width] / 2.0}] \
        pw  [expr {[dict get $p tracks met1 x_pitch] + [dict get $p mcon]}]
}

# x of every column (cell coordinates), the pads and the width. Names:
# bottom row c0 (E's rail side) g0 (E) c1 (Z) gA c2 (m1) gB c3 (xm) gF (FD)
# c4 gI (I_m) c5 (m2) m2w (its wall) c6 (cp) g6 (C1) c7 g7 (NQ) c8 (Q);
# top row t_1 (s2) s2w (its wall) tg_1 (I_s) c0 g0 (FD_s) c1 (xs) gA c2 (s1)
# gB c3 (m2) gF, then xcn (cn) xc0 (C0) xG.
proc fe_tdcbin_1::plan {p} {
    set S [sizes $p]; dict with S {}
    set ds [dict get $p diff_space]
    set x [dict create c0 0.0 g0 $a c1 [expr {2 * $a}]]
    # Z column: line A's cut takes its li1 (lx) li.3 from the Z wall, and
    # E's pMOS, poly.7 beyond its gate and licon.5a round Z's cuts, keeps
    # licon.9 from that cut
    set pcp [dict get $p polycont_pdiff]
    set zw [expr {max($hl + $ls + $lx, $hp + [dict get $p diff_sd_ext] + $ch + $pcp - $a, $de + $ch + $pcp)}]
    dict set x gA [expr {[dict get $x c1] + $zw}]
    dict set x c2 [expr {[dict get $x gA] + $a}]
    dict set x gB [expr {[dict get $x c2] + $a}]
    dict set x c3 [expr {[dict get $x gB] + $a}]
    # FD line: poly.4 past the top chain's end, its cuts' li1 li.3 from gB's
    set fw [expr {max($de + [dict get $p poly_diff_space] + $hp, 2 * $lx + $ls - $a)}]
    dict set x gF [expr {[dict get $x c3] + $fw}]
    dict set x c4 [expr {[dict get $x gF] + $a}]
    dict set x gI [expr {[dict get $x c4] + $a}]
    dict set x c5 [expr {[dict get $x gI] + $a}]
    dict set x m2w [expr {[dict get $x gI] + $lx + $ls + $hl}]
    # top row: s2 and I_s left of c0; the s2 wall li.3 from I_s's cut
    dict set x t_1 [expr {-2 * $a}]
    dict set x tg_1 [expr {-$a}]
    dict set x s2w [expr {-$a - $lx - $ls - $hl}]
    # C0 chain: its cn wall li.3 beyond the FD cuts' li1, its gate poly.2
    # from I_m's raised gate end across the middle
    set L [levels $p]
    set ec [dict get $p poly_endcap]
    set ps [dict get $p poly_space]
    set gap [expr {[dict get $p cell_height] - [dict get $p yp1] - $ec - [dict get $L yq] - $ec}]
    set dI [expr {2 * $hp + ($gap < $ps ? sqrt($ps * $ps - $gap * $gap) : 0)}]
    set g [dict get $p grid]
    dict set x xc0 [expr {max([dict get $x gF] + $lx + $ls + $hl + $a, ceil(([dict get $x gI] + $dI) / $g - 1e-9) * $g)}]
    dict set x xcn [expr {[dict get $x xc0] - $a}]
    dict set x xG  [expr {[dict get $x xc0] + $a}]
    # bottom right: cp wall li.3 from the m2 wall; C1's gate cut in the
    # top band poly.2 from the CLK cut's pad
    dict set x c6 [expr {max([dict get $x m2w] + 2 * $hl + $ls, [dict get $x c5] + 2 * $de + $ds,
                             [dict get $x xG] + 2 * $px + $ps - $a)}]
    foreach {k n} {g6 1 c7 2 g7 3 c8 4} { dict set x $k [expr {[dict get $x c6] + $n * $a}] }
    # pads: D left of the Z wall, Z's bar under it; CLK right of the cn
    # wall; Q from beside the cp wall to the Q wall
    set dr [expr {[dict get $x c1] - $hl - $ls}]
    set pads [dict create D [list [expr {$dr - $pw}] $dr] \
                  CLK [list [expr {[dict get $x xcn] + $hl + $ls}] [expr {[dict get $x xcn] + $hl + $ls + $pw}]] \
                  Q [list [expr {[dict get $x c6] + $hl + $ls}] [expr {[dict get $x c8] + $hl}]]]
    set el [dict get $p edge_li]
    set left [expr {min([lindex [dict get $pads D] 0] - $el, [dict get $x s2w] - $hl - $el,
                        [dict get $x t_1] - $de - $ds / 2.0)}]
    set right [expr {max([dict get $x c8] + $de + $ds / 2.0, [lindex [dict get $pads Q] 1] + $el,
                         [lindex [dict get $pads CLK] 1] + $el)}]
    set site [dict get $p site_width]
    set need [expr {$right - $left}]
    set n [expr {int(ceil($need / $site - 1e-9))}]
    set W [expr {$n * $site}]
    set x0 [expr {-$left + ($W - $need) / 2.0}]
    set out [dict create width [sn $W]]
    dict for {k v} $x { dict set out $k [sn [expr {$v + $x0}]] }
    dict for {k v} $pads { dict set out pad$k [lmap e $v { sn [expr {$e + $x0}] }] }
    return $out
}

# Levels (bottom-row y, mirrored in the top row): low and high poly cuts
# in the band, the jog between them, the raised pMOS top yq, a cut under
# a pMOS at yp1 (hs), the mid li1 track, the Z bar (also the cn track under
# the CLK pad), the D/CLK cut, the cp strap and the mcons of the met1 straps.
proc fe_tdcbin_1::levels {p} {
    set S [sizes $p]; dict with S {}
    set c [dict get $p licon]
    set pe [dict get $p poly_surround_end]
    set ps [dict get $p poly_space]
    set ntop [expr {[dict get $p yn0] + [dict get $p fn]}]
    set pbot [expr {[dict get $p yp1] - [dict get $p fp]}]
    set low0 [expr {$ntop + [dict get $p polycont_diff]}]
    set j0 [expr {$low0 + $c + $pe + $ps}]
    set hi0 [expr {$j0 + [dict get $p poly_width] + $ps + $pe}]
    # the raised pMOS top; both rows' raised pMOS keep difftap.3 across the middle
    set yq [expr {$hi0 + $c + [dict get $p polycont_pdiff] + [dict get $p fp]}]
    if {2 * $yq > [dict get $p cell_height] - [dict get $p diff_space] + 1e-9} {
        error "FE-0112: fe_tdcbin_1: the raised pMOS do not keep difftap.3 across the middle (floorplan)"
    }
    # a cut under a pMOS at yp1, licon.9 + psdm.5a
    set hs1 [expr {[dict get $p yp1] - [dict get $p fp] - [dict get $p polycont_pdiff]}]
    set m [dict get $p mcon]
    set rail [expr {[dict get $p rail_width] / 2.0 + [dict get $p met1_space]}]
    set m1s [dict get $p met1_surround]
    set lo [dict get $p pad_lo]
    set L [dict create \
        ntop $ntop pbot $pbot yq $yq \
        hs   [list [expr {$hs1 - $c}] $hs1] \
        low  [list $low0 [expr {$low0 + $c}]] \
        jog  [list $j0 [expr {$j0 + [dict get $p poly_width]}]] \
        high [list $hi0 [expr {$hi0 + $c}]] \
        mid  [list [expr {$low0 + $c + $ls}] [expr {$low0 + $c + $ls + 2 * $hl}]] \
        zbar [list [expr {$lo - $ls - 2 * $hl}] [expr {$lo - $ls}]] \
        pc   [list $lo [expr {$lo + $c}]] \
        strap [list [expr {$rail + [dict get $p met1_surround_end]}] \
                    [expr {$rail + [dict get $p met1_surround_end] + [dict get $p met1_width]}]] \
        mc_strap [expr {$rail + [dict get $p met1_surround_end] + $m / 2.0}] \
        mc_n [expr {$rail + $m1s + $m / 2.0}] \
        mc_p [expr {[dict get $p row_height] - $rail - $m1s - $m / 2.0}]]
    dict for {k v} $L { dict set L $k [lmap e $v { sn $e }] }
    return $L
}

# ---------------------------------------------------------------- drawing
# (inside Magic; the top row is the mirror of the bottom row in y)

proc fe_tdcbin_1::my {p row y} { ::fetsize::paint::row_y $p $row $y }

proc fe_tdcbin_1::rect {p row layer x1 y1 x2 y2} {
    ::fetsize::paint::gen_rect $layer {*}[::fetsize::paint::row_rect $p $row [sn $x1] [sn $y1] [sn $x2] [sn $y2]]
}

# li1 column of half width h (default li.1) at x from y1 to y2.
proc fe_tdcbin_1::li {p row x y1 y2 {h ""}} {
    if {$h eq ""} { set h [expr {[dict get $p li_width] / 2.0}] }
    lassign [lsort -real [list $y1 $y2]] a b
    rect $p $row locali [expr {$x - $h}] $a [expr {$x + $h}] $b
}

# Horizontal li1 from x1 to x2 over the level {y1 y2}.
proc fe_tdcbin_1::lih {p row x1 x2 lev} {
    lassign [lsort -real [list $x1 $x2]] a b
    rect $p $row locali $a [lindex $lev 0] $b [lindex $lev 1]
}

# A strip of diffusion and its FETs: segs {x1 x2 w ...} from the row's
# nMOS foot or pMOS top (type n, p, or q: a raised pMOS); gates {x w ...}.
proc fe_tdcbin_1::strip {p row type segs gates} {
    set hp [expr {[dict get $p poly_width] / 2.0}]
    foreach {x1 x2 w} $segs {
        lassign [yr $p $type $w] y0 y1
        rect $p $row [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x1 $y0 $x2 $y1
    }
    foreach {x w} $gates {
        lassign [yr $p $type $w] y0 y1
        rect $p $row [expr {$type eq "n" ? "scnfet" : "scpfet"}] [expr {$x - $hp}] $y0 [expr {$x + $hp}] $y1
    }
}

proc fe_tdcbin_1::yr {p type w} {
    if {$type eq "n"} {
        set y0 [dict get $p yn0]
        return [list $y0 [sn [expr {$y0 + $w}]]]
    }
    set y1 [expr {$type eq "q" ? [dict get [levels $p] yq] : [dict get $p yp1]}]
    return [list [sn [expr {$y1 - $w}]] [sn $y1]]
}

# The diffusion cuts of one column with their cut edges in [lo, hi]
# (row y) and the li1 over them; returns that li1's {bottom top} (row y).
proc fe_tdcbin_1::cuts {p row type x lo hi} {
    set c2 [expr {[dict get $p licon] / 2.0}]
    set le [dict get $p li_surround_end]
    set ys [::fetsize::paint::contact_column $p $lo $hi]
    foreach y $ys {
        rect $p $row [expr {$type eq "n" ? "ndiffc" : "pdiffc"}] [expr {$x - $c2}] [expr {$y - $c2}] [expr {$x + $c2}] [expr {$y + $c2}]
    }
    set b [sn [expr {[lindex $ys 0] - $c2 - $le}]]
    set t [sn [expr {[lindex $ys end] + $c2 + $le}]]
    li $p $row $x $b $t $c2
    return [list $b $t]
}

# Cut ranges (row y): an nMOS column of width w whose li1 stays li.3 under
# the low level (or lim) and off the rail strip (unless it ties to it); a
# pMOS one (raised or not) over the high level (or lim).
proc fe_tdcbin_1::nspan {p L w {rail 0} {lim ""}} {
    set dee [dict get $p diff_surround_end]
    set le [dict get $p li_surround_end]
    set y0 [dict get $p yn0]
    if {$lim eq ""} { set lim [lindex [dict get $L low] 0] }
    set lo [expr {$rail ? $y0 + $dee : max($y0 + $dee, [dict get $p li_low] + $le)}]
    set hi [expr {min($y0 + $w - $dee, $lim - [dict get $p li_space] - $le)}]
    list [sn $lo] [sn $hi]
}
proc fe_tdcbin_1::pspan {p L w {lim ""} {raised 0}} {
    set dee [dict get $p diff_surround_end]
    set le [dict get $p li_surround_end]
    set y1 [expr {$raised ? [dict get $L yq] : [dict get $p yp1]}]
    if {$lim eq ""} { set lim [lindex [dict get $L high] 1] }
    set lo [expr {max($y1 - $w + $dee, $lim + [dict get $p li_space] + $le)}]
    list [sn $lo] [sn [expr {$y1 - $dee}]]
}

# A poly cut at (x, level) with its pad (licon.8 in x, licon.8a in y) and
# li1 reaching licon.5 in x; returns the cut's centre (cell coordinates).
proc fe_tdcbin_1::pcut {p row x lev} {
    set c2 [expr {[dict get $p licon] / 2.0}]
    lassign $lev lo hi
    set ps [dict get $p poly_surround]
    set pe [dict get $p poly_surround_end]
    set le [dict get $p li_surround_end]
    rect $p $row poly [expr {$x - $c2 - $ps}] [expr {$lo - $pe}] [expr {$x + $c2 + $ps}] [expr {$hi + $pe}]
    rect $p $row polycont [expr {$x - $c2}] $lo [expr {$x + $c2}] $hi
    rect $p $row locali [expr {$x - $c2 - $le}] $lo [expr {$x + $c2 + $le}] $hi
    return [list [sn $x] [my $p $row [sn [expr {($lo + $hi) / 2.0}]]]]
}

# A gate line at x from row y y1 to y2 (poly.1 wide).
proc fe_tdcbin_1::gate {p row x y1 y2} {
    set hp [expr {[dict get $p poly_width] / 2.0}]
    lassign [lsort -real [list $y1 $y2]] a b
    rect $p $row poly [expr {$x - $hp}] $a [expr {$x + $hp}] $b
}

# An mcon at (x, y) in cell coordinates with its met1 pad, m1.5 along dir
# (x or y).
proc fe_tdcbin_1::mc {p x y dir} {
    set m [expr {[dict get $p mcon] / 2.0}]
    set s [dict get $p met1_surround]
    set e [dict get $p met1_surround_end]
    ::fetsize::paint::gen_rect viali [sn [expr {$x - $m}]] [sn [expr {$y - $m}]] [sn [expr {$x + $m}]] [sn [expr {$y + $m}]]
    lassign [expr {$dir eq "x" ? [list $e $s] : [list $s $e]}] ex ey
    ::fetsize::paint::gen_rect metal1 [sn [expr {$x - $m - $ex}]] [sn [expr {$y - $m - $ey}]] \
        [sn [expr {$x + $m + $ex}]] [sn [expr {$y + $m + $ey}]]
}

# met1 from (x1,y1) to (x2,y2), m1.1 wide, square ends (cell coordinates).
proc fe_tdcbin_1::m1 {p x1 y1 x2 y2} {
    set h [expr {[dict get $p met1_width] / 2.0}]
    lassign [lsort -real [list $x1 $x2]] a b
    lassign [lsort -real [list $y1 $y2]] c d
    ::fetsize::paint::gen_rect metal1 [sn [expr {$a - $h}]] [sn [expr {$c - $h}]] [sn [expr {$b + $h}]] [sn [expr {$d + $h}]]
}

# A VGND column: li1 from its cuts to the outer rail's strip.
proc fe_tdcbin_1::gnd {p row x li} {
    ::fetsize::template::tie $p $x [my $p $row [lindex $li 1]] [my $p $row 0] 0
}

# A VPWR column: li1 from its cuts to an mcon on the middle rail.
proc fe_tdcbin_1::pwr {p row x li} {
    ::fetsize::template::tie $p $x [my $p $row [lindex $li 0]] [dict get $p row_height]
}

# ---------------------------------------------------------------- rows

# The bottom row: E and the master (one chain), C1 and NQ (a second).
proc fe_tdcbin_1::bottom {p P L} {
    set row bottom
    dict with P {}
    set S [sizes $p]; dict with S {}
    set wn [dict get $p wn]; set wp [dict get $p wp]
    set fn [dict get $p fn]; set fp [dict get $p fp]
    # E's wider strips end poly.7 past its gate; the flop's run on
    set tall [expr {max($g0 + $hp + [dict get $p diff_sd_ext], $c1 + $de)}]
    strip $p $row n [list [expr {$c0 - $de}] $tall $wn $c1 [expr {$c5 + $de}] $fn [expr {$c6 - $de}] [expr {$c8 + $de}] $fn] \
        [list $g0 $wn $gA $fn $gB $fn $gF $fn $gI $fn $g6 $fn $g7 $fn]
    # the master's pMOS raised (levels yq), from poly.4 past E's gate
    set step [expr {$g0 + $hp + [dict get $p poly_diff_space]}]
    strip $p $row p [list [expr {$c0 - $de}] $tall $wp [expr {$c6 - $de}] [expr {$c8 + $de}] $fp] \
        [list $g0 $wp $g6 $fp $g7 $fp]
    strip $p $row q [list $step [expr {$c5 + $de}] $fp] [list $gA $fp $gB $fp $gF $fp $gI $fp]
    set le [dict get $p li_surround_end]
    set dee [dict get $p diff_surround_end]
    set y0 [dict get $p yn0]
    # E's VGND: li.3 under the Z bar; its VPWR: over the D pad
    set zb [lindex [dict get $L zbar] 0]
    gnd $p $row $c0 [cuts $p $row n $c0 [sn [expr {$y0 + $dee}]] [sn [expr {min($y0 + $wn - $dee, $zb - $ls - $le)}]]]
    pwr $p $row $c0 [cuts $p $row p $c0 {*}[pspan $p $L $wp [dict get $p pad_hi]]]
    # Z: E's and TG_m's drains, one wall
    set n [cuts $p $row n $c1 {*}[nspan $p $L $wn]]
    set q [cuts $p $row p $c1 [sn [expr {[dict get $p yp1] - $wp + $dee}]] [sn [expr {[dict get $p yp1] - $dee}]]]
    li $p $row $c1 [lindex $n 0] [lindex $q 1]
    # m1 (met1 joins its two sides), VGND/VPWR, m2 (its wall right of c5)
    set m1n [cuts $p $row n $c2 {*}[nspan $p $L $fn]]
    set m1p [cuts $p $row p $c2 {*}[pspan $p $L $fp "" 1]]
    gnd $p $row $c4 [cuts $p $row n $c4 {*}[nspan $p $L $fn 1]]
    pwr $p $row $c4 [cuts $p $row p $c4 {*}[pspan $p $L $fp "" 1]]
    # m2's pMOS cuts and wall stay li.3 under the top row's VPWR tie (xG)
    set cap [expr {[dict get $p row_height] - [dict get $p mcon] / 2.0 - $ls}]
    set n [cuts $p $row n $c5 {*}[nspan $p $L $fn]]
    set q [cuts $p $row p $c5 [lindex [pspan $p $L $fp "" 1] 0] [sn [expr {$cap - $le}]]]
    rect $p $row locali $c5 [lindex $n 0] [expr {$m2w + $hl}] [lindex $n 1]
    rect $p $row locali $c5 [lindex $q 0] [expr {$m2w + $hl}] [lindex $q 1]
    li $p $row $m2w [lindex $n 0] [lindex $q 1]
    # second chain: cp wall, VGND/VPWR, Q wall
    set n [cuts $p $row n $c6 {*}[nspan $p $L $fn]]
    set q [cuts $p $row p $c6 {*}[pspan $p $L $fp]]
    li $p $row $c6 [lindex $n 0] [lindex $q 1]
    gnd $p $row $c7 [cuts $p $row n $c7 {*}[nspan $p $L $fn 1]]
    pwr $p $row $c7 [cuts $p $row p $c7 {*}[pspan $p $L $fp]]
    set n [cuts $p $row n $c8 {*}[nspan $p $L $fn]]
    set q [cuts $p $row p $c8 {*}[pspan $p $L $fp]]
    li $p $row $c8 [lindex $n 0] [lindex $q 1]
    # D: cut over E's VGND column, jog to E's gate; the pad; Z's bar under it
    set ps [dict get $p poly_surround]
    set pe [dict get $p poly_surround_end]
    lassign [dict get $L pc] k0 k1
    pcut $p $row $c0 [dict get $L pc]
    rect $p $row poly [expr {$c0 - $ch - $ps}] [expr {$k0 - $pe}] [expr {$g0 + $hp}] [expr {$k1 + $pe}]
    set padD [rect $p $row locali {*}[lindex [dict get $P padD] 0] [dict get $p pad_lo] [lindex [dict get $P padD] 1] [dict get $p pad_hi]]
    set barZ [lih $p $row [lindex [dict get $P padD] 0] $c1 [dict get $L zbar]]
    # gates of this row alone
    set ec [dict get $p poly_endcap]
    gate $p $row $g0 [expr {$y0 - $ec}] [expr {[dict get $p yp1] + $ec}]
    gate $p $row $gI [expr {$y0 - $ec}] [expr {[dict get $L yq] + $ec}]
    # clock cross: TG_m's nMOS gate (cn) jogs to line B; FC_m's nMOS gate
    # (cp) and line A (cp) take cuts joined in li1 over c2, which runs on
    # over the xm column down to the cp strap
    lassign [dict get $L jog] j0 j1
    gate $p $row $gA [expr {$y0 - $ec}] $j1
    rect $p $row poly [expr {$gA - $hp}] $j0 [expr {$gB + $hp}] $j1
    gate $p $row $gB [expr {$y0 - $ec}] [lindex [dict get $L low] 0]
    pcut $p $row $gB [dict get $L low]
    pcut $p $row $gA [dict get $L high]
    li $p $row $c2 [lindex [dict get $L low] 0] [lindex [dict get $L high] 1]
    lih $p $row $gB [expr {$c3 + $hl}] [dict get $L low]
    set ms [dict get $L mc_strap]
    li $p $row $c3 [expr {$ms - [dict get $p mcon] / 2.0}] [lindex [dict get $L low] 1]
    # m2: FD's gate line takes a cut joined to the m2 wall
    pcut $p $row $gF [dict get $L high]
    lih $p $row $gF $m2w [dict get $L high]
    # m1: I_m's cut
    pcut $p $row $gI [dict get $L low]
    # Q's pad from beside the cp wall to the Q wall
    set padQ [rect $p $row locali {*}[lindex [dict get $P padQ] 0] [dict get $p pad_lo] [lindex [dict get $P padQ] 1] [dict get $p pad_hi]]
    return [dict create D $padD Z $barZ Q $padQ m1n $m1n m1p $m1p]
}

# The top row: the slave (one chain) and C0 (a second).
proc fe_tdcbin_1::top {p P L} {
    set row top
    dict with P {}
    set S [sizes $p]; dict with S {}
    set fn [dict get $p fn]; set fp [dict get $p fp]
    strip $p $row n [list [expr {$t_1 - $de}] [expr {$c3 + $de}] $fn [expr {$xcn - $de}] [expr {$xG + $de}] $fn] \
        [list $tg_1 $fn $g0 $fn $gA $fn $gB $fn $xc0 $fn]
    # the slave's TG and tristate pMOS raised; I_s's and FD_s's not (FD_s's
    # gate ends over E's); they overlap from poly.7 of gA to poly.4 of it
    set sd [expr {$hp + [dict get $p diff_sd_ext]}]
    strip $p $row p [list [expr {$t_1 - $de}] [expr {$gA - $hp - [dict get $p poly_diff_space]}] $fp [expr {$xcn - $de}] [expr {$xG + $de}] $fp] \
        [list $tg_1 $fp $g0 $fp $xc0 $fp]
    strip $p $row q [list [expr {$gA - $sd}] [expr {$c3 + $de}] $fp] [list $gA $fp $gB $fp]
    set y0 [dict get $p yn0]
    # s2: its wall left of the chain (li.3 from I_s's cut)
    set n [cuts $p $row n $t_1 {*}[nspan $p $L $fn]]
    set q [cuts $p $row p $t_1 {*}[pspan $p $L $fp]]
    rect $p $row locali [expr {$s2w - $hl}] [lindex $n 0] $t_1 [lindex $n 1]
    rect $p $row locali [expr {$s2w - $hl}] [lindex $q 0] $t_1 [lindex $q 1]
    li $p $row $s2w [lindex $n 0] [lindex $q 1]
    gnd $p $row $c0 [cuts $p $row n $c0 {*}[nspan $p $L $fn 1]]
    pwr $p $row $c0 [cuts $p $row p $c0 {*}[pspan $p $L $fp]]
    set s1n [cuts $p $row n $c2 {*}[nspan $p $L $fn]]
    set s1p [cuts $p $row p $c2 {*}[pspan $p $L $fp "" 1]]
    # m2: its nMOS column up to the low level and over to the FD line's
    # low cut, its pMOS column over to the line's high cut
    set n [cuts $p $row n $c3 {*}[nspan $p $L $fn]]
    set q [cuts $p $row p $c3 {*}[pspan $p $L $fp "" 1]]
    lassign [dict get $L low] l0 l1
    lassign [dict get $L high] h0 h1
    li $p $row $c3 [lindex $n 0] $l1
    lih $p $row $c3 $gF [dict get $L low]
    set qj [list [lindex $q 0] [sn [expr {[lindex $q 0] + 2 * $hl}]]]
    lih $p $row $c3 [expr {$gF + $hl}] $qj
    li $p $row $gF $h0 [lindex $qj 1]
    pcut $p $row $gF [dict get $L low]
    pcut $p $row $gF [dict get $L high]
    # C0: cn wall, VGND/VPWR
    set n [cuts $p $row n $xcn {*}[nspan $p $L $fn]]
    set q [cuts $p $row p $xcn {*}[pspan $p $L $fp]]
    li $p $row $xcn [lindex $n 0] [lindex $q 1]
    gnd $p $row $xG [cuts $p $row n $xG {*}[nspan $p $L $fn 1 [lindex [dict get $L zbar] 0]]]
    pwr $p $row $xG [cuts $p $row p $xG {*}[pspan $p $L $fp]]
    # gates of this row alone
    set ec [dict get $p poly_endcap]
    foreach g [list $tg_1 $g0 $xc0] { gate $p $row $g [expr {$y0 - $ec}] [expr {[dict get $p yp1] + $ec}] }
    # clock cross: TG_s's nMOS gate (cp) jogs to line A; FC_s's nMOS gate
    # (cn) and line B (cn) take cuts joined in li1 over c2
    lassign [dict get $L jog] j0 j1
    gate $p $row $gB [expr {$y0 - $ec}] $j1
    rect $p $row poly [expr {$gA - $hp}] $j0 [expr {$gB + $hp}] $j1
    gate $p $row $gA [expr {$y0 - $ec}] $l0
    pcut $p $row $gA [dict get $L low]
    pcut $p $row $gB [dict get $L high]
    li $p $row $c2 $l0 $h1
    # cn on: the mid track to C0's cn wall, a track from there under the
    # CLK pad (at the Z bar's level) to C1's gate
    lih $p $row $c2 $xcn [dict get $L mid]
    lih $p $row $xcn $g6 [dict get $L zbar]
    pcut $p $row $g6 [dict get $L zbar]
    # s2 to FD_s's cut; I_s's and NQ's cuts (s1, by met1)
    pcut $p $row $g0 [dict get $L low]
    lih $p $row $s2w $g0 [dict get $L low]
    set cIs [pcut $p $row $tg_1 [dict get $L hs]]
    set cNQ [pcut $p $row $g7 [dict get $L hs]]
    # CLK: cut over C0's VGND column, jog to C0's gate; the pad
    set ps [dict get $p poly_surround]
    set pe [dict get $p poly_surround_end]
    lassign [dict get $L pc] k0 k1
    pcut $p $row $xG [dict get $L pc]
    rect $p $row poly [expr {$xc0 - $hp}] [expr {$k0 - $pe}] [expr {$xG + $ch + $ps}] [expr {$k1 + $pe}]
    set padCLK [rect $p $row locali {*}[lindex [dict get $P padCLK] 0] [dict get $p pad_lo] [lindex [dict get $P padCLK] 1] [dict get $p pad_hi]]
    return [dict create CLK $padCLK s1n $s1n s1p $s1p cIs $cIs cNQ $cNQ]
}

# Poly lines through the middle (cell y): line A (cp) from the bottom
# band's cut to the top jog, line B (cn) from the bottom jog to the top
# band's cut, FD's gate (m2), C1's (cn) and NQ's (s1) from the bottom nMOS
# to their top cuts.
proc fe_tdcbin_1::lines {p P L} {
    set H [dict get $p cell_height]
    set pe [dict get $p poly_surround_end]
    set y0 [expr {[dict get $p yn0] - [dict get $p poly_endcap]}]
    lassign [dict get $L low] l0 l1
    lassign [dict get $L high] h0 h1
    lassign [dict get $L jog] j0 j1
    gate $p bottom [dict get $P gA] [expr {$h0 - $pe}] [expr {$H - $j0}]
    gate $p bottom [dict get $P gB] $j0 [expr {$H - $h0 + $pe}]
    gate $p bottom [dict get $P gF] $y0 [expr {$H - $l0 + $pe}]
    gate $p bottom [dict get $P g6] $y0 [expr {$H - [lindex [dict get $L zbar] 0] + $pe}]
    gate $p bottom [dict get $P g7] $y0 [expr {$H - [lindex [dict get $L hs] 0] + $pe}]
}

# met1: m1 joins its nMOS and pMOS columns and reaches I_m's cut; s1 joins
# its columns and reaches I_s's and NQ's cuts over the top band, clear of
# the CLK pad's access; the cp strap over the bottom nMOS to C1's drain.
proc fe_tdcbin_1::metal {p P L B T} {
    dict with P {}
    set H [dict get $p cell_height]
    set m [expr {[dict get $p mcon] / 2.0}]
    set ms [dict get $L mc_strap]
    set mn [dict get $L mc_n]
    set mp [dict get $L mc_p]
    set lc [sn [expr {([lindex [dict get $L low] 0] + [lindex [dict get $L low] 1]) / 2.0}]]
    set hc [sn [expr {([lindex [dict get $L high] 0] + [lindex [dict get $L high] 1]) / 2.0}]]
    set sc [sn [expr {([lindex [dict get $L hs] 0] + [lindex [dict get $L hs] 1]) / 2.0}]]
    # m1: its pMOS column's li1 reaches down to the mcon under the rail's
    # met1.2; a strap joins both columns and runs over to I_m's cut
    li $p bottom $c2 [expr {$mp - $m}] [lindex [dict get $B m1p] 0]
    mc $p $c2 $mn x
    mc $p $c2 $mp x
    m1 $p $c2 $mn $c2 $mp
    m1 $p $c2 $hc $gI $hc
    m1 $p $gI $hc $gI $lc
    mc $p $gI $lc x
    # cp strap over the bottom nMOS
    set yst [sn [expr {[lindex [dict get $L strap] 0] + [dict get $p met1_width] / 2.0}]]
    mc $p $c3 $ms y
    mc $p $c6 $ms y
    m1 $p $c3 $yst $c6 $yst
    # s1: both columns, then a strip over the top band whose edge meets the
    # cut mcons' pads and keeps met1.2 from the CLK pad's upper access via
    li $p top $c2 [expr {$mp - $m}] [lindex [dict get $T s1p] 0]
    mc $p $c2 [expr {$H - $mn}] x
    mc $p $c2 [expr {$H - $mp}] x
    m1 $p $c2 [expr {$H - $mn}] $c2 [expr {$H - $mp}]
    set t [dict get $p tracks met1]
    set yo [dict get $t y_offset]; set yp [dict get $t y_pitch]
    set up [expr {$yo + floor(([dict get $p pad_hi] - $m - $yo) / $yp + 1e-9) * $yp}]
    set y1 [expr {max($sc + $m, $up + [dict get $p l1m1_pad] + [dict get $p met1_space])}]
    if {$y1 > $sc + $m + [dict get $p met1_surround] + 1e-9} {
        error "FE-0113: fe_tdcbin_1: the s1 strip does not meet its cuts' mcon pads (floorplan)"
    }
    set ys [sn [expr {$y1 + [dict get $p met1_width] / 2.0}]]
    mc $p $tg_1 [expr {$H - $sc}] x
    mc $p $g7 [expr {$H - $sc}] x
    m1 $p $tg_1 [expr {$H - $ys}] $g7 [expr {$H - $ys}]
}

proc fe_tdcbin_1::_draw {p} {
    set P [plan $p]
    set L [levels $p]
    set W [dict get $P width]
    set frame [::fetsize::template::frame $p $W]
    set B [bottom $p $P $L]
    set T [top $p $P $L]
    lines $p $P $L
    metal $p $P $L $B $T
    # ports, the kit's order: inputs, rails (the frame's 3..6), outputs
    set pins [dict create D [list [dict get $B D]] CLK [list [dict get $T CLK]] \
                  Q [list [dict get $B Q]] Z [list [dict get $B Z]]]
    foreach {pin idx dir} {CLK 1 input D 2 input Q 7 output Z 8 output} {
        ::fetsize::paint::gen_port locali $pin $idx $dir signal {*}[::fetsize::paint::centre [lindex [dict get $pins $pin] 0]]
    }
    return [dict create frame $frame pins $pins]
}
