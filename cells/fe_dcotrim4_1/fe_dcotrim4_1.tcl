# fe_dcotrim4_1: DCO ring inverter with a 4-bit binary-weighted tristate trim.
# Y = !A at every code. Code k = sum(Ti * 2^i) enables 2^i tristate units of
# bit i, each in parallel with the main inverter, so a ring of these stages
# runs faster as k grows. Each Ti is inverted inside the cell (Tib, for the
# pMOS enables): no extra pins.
#
# A unit is an nMOS pair Y-A-m-Ti-VGND and a pMOS stack Y-A-p-Tib-VPWR, A
# next to the output as in the kit's einvp. The p stacks stay whole (their
# node p is uncontacted diffusion); the n pair is split between the rows:
# the A finger in the bottom row, the Ti finger in the top row, joined by an
# li1 line m that climbs over the p stacks' uncontacted node. So two units
# share one node m (the CDL's m<bit>_<k>), every p stack has its own node.
#
# Floorplan (x to the right; sites follow from mf):
#
#   | main | I3 A T3 | bit 3: L R L R | I2 | bit 2: L R | I1 | bit 1: R | I0 | bit 0 |
#
# A half period (L, R mirrored), 0.84 um, holds two units:
#
#   top row    nMOS  VGND | Ti | m | Ti | VGND      (Ti fingers, m from below)
#              band  Ti comb; Tib bus; A endcaps     (per bit, poly)
#              pMOS  VPWR | Tib | p | A | Y          (a p stack)
#   middle           VPWR li1+mcon, Tib and A poly, m and Y li1 cross
#   bottom row pMOS  VPWR | Tib | p | A | Y          (a p stack)
#              band  A bus (poly) under m and Y li1
#              nMOS  Y    | A  | m | A  | Y          (A fingers; Y on a low
#                                                      li1 bar, m cut high)
#
# main: the main inverter, two gen_inv rows on full-height A columns, its Y
# pad over the bottom band; its last column is the rail of bit 3's
# inverter. I<i>: the Ti -> Tib inverter of bit i (gen_inv, top row) at the
# left end of its bit; its gate runs on down to the Ti pad in the empty
# bottom row, its output reaches the bit's Tib bus by a poly contact. I3
# also holds the A pad, next to the main inverter, so the A bus to the main
# inverter is short and full height (poly resistance tripled the delay with
# the pad at the far end). Bit 3, with the largest current, sits next to
# the main inverter. Bit 0 (one unit) keeps only the top p stack. All pins
# are li1 pads two met1 tracks high.
#
# Why: with li1 and poly only, every net that runs along x needs a layer
# nothing crosses. Putting the A fingers in one row and the Ti fingers in
# the other leaves the bottom band to A (one poly bus) and the top band to
# Ti and Tib (two poly levels, per bit); Y and m only run vertically (Y
# along x on the low bar). The top band's two levels cost height: the trim
# p stacks follow t_i at p_ratio 1.0 (t_i (1 + p_ratio) <= 1.325 um).
#
# The gencell contract: _defaults (the widths, written back by `make tune`),
# _check (numbered errors, nothing painted), _width, _draw (inside Magic).

namespace eval fe_dcotrim4_1 {
    # Floorplan numbers (um, bottom-row y). yn1: top of the bottom-row nMOS,
    # 0.125 (nsdm surround) under the nsdm band; yp1: top of the pMOS.
    # Pads hold two met1 y-tracks (1.19, 1.53). The p stacks are p_ratio x
    # t_i; the inverters inv_wn x inv_wp. halves: each bit's half periods
    # (R1: one unit). Widths >= 0.42: narrower nFETs extract as special_nfet.
    # bench: the code-to-period ring (tcl/codes.tcl, tech/codes.tcl) scores
    # the loop's candidates; bit_widths names each code bit's width key
    # (LSB first) for the loop's bit-weight move, lsb_width the key of the
    # main drive for its LSB move (the LSB goes about as 1 / mf: 8.6, 15.5
    # and 25.0 ps at mf 10, 6 and 4, tt, the rest as drawn first). lsb_target_ps, the LSB the
    # DCO needs: its 16 fine codes must cover one coarse step, and the code
    # after them must still step: a ring period passes a coarse unit twice,
    # so 15 LSB < 2 x t_unit <= 16 LSB, t_unit the delay of one
    # fe_dcdlnand_1 unit, forward pair plus return pair (its line bench,
    # tcl/line.tcl). First estimated from the kit's nand2_1 at FO1 (4 x
    # 47.7 ps: LSB 24 ps); the drawn unit measured 277 ps at tt (mean of the
    # edges, its start widths, 9 sites, 2 fF on each node), no candidate of
    # its loop came much under that, and with its edges matched it is 288
    # ps: 2 x t_unit / 15.5, the middle of the window, is 37
    # (tests/02_cells/24_coarse.tcl checks the two at tt and ss).
    variable cell [dict create \
        yn0       0.235 \
        yn1       0.885 \
        yp1       2.485 \
        li_low    0.255 \
        edge_diff 0.135 \
        edge_li   0.085 \
        pad_lo    1.105 \
        pad_hi    1.615 \
        pad_w     0.51 \
        p_ratio   1.0 \
        inv_wn    0.42 \
        inv_wp    0.42 \
        halves    {3 {L R L R} 2 {L R} 1 {R} 0 {R1}} \
        t_max     0.65 \
        wn_max    0.65 \
        wp_max    1.0 \
        mf_min    2 \
        mf_max    16 \
        ranges    {mf {2 12} wn {0.42 0.65} wp {0.42 1.0} t0 {0.42 0.65} t1 {0.42 0.65} t2 {0.42 0.65} t3 {0.42 0.65}} \
        control   {A T0 T1 T2 T3} \
        bench     {kind ring lsb_target_ps 37 lsb_width mf bit_widths {t0 t1 t2 t3} in A out Y hold {T0 1 T1 0 T2 1 T3 0}} \
        cdl_widths {
            XMN {$mf*$wn} XMP {$mf*$wp}
            XNA3_* {2*$t3} XNE3_* {2*$t3} XPA3_* {$t3} XPE3_* {$t3}
            XNA2_* {2*$t2} XNE2_* {2*$t2} XPA2_* {$t2} XPE2_* {$t2}
            XNA1_* {2*$t1} XNE1_* {2*$t1} XPA1_* {$t1} XPE1_* {$t1}
            XNA0_* {$t0}   XNE0_* {$t0}   XPA0_* {$t0} XPE0_* {$t0}
        } \
    ]
    # What no netlist states: the Liberty function (the T pins change no
    # logic value, only the A->Y delay), the inputs and the output, the arc
    # with its side inputs, the pins whose every state is a timing group of
    # the arc (when: code k = sum Ti 2^i), the sense, and the kit peers the
    # datasheet sets beside the cell (spec.yaml kit_peers, and inv_16, the
    # kit inverter whose input capacitance is nearest A's at the tuned
    # widths: 33.4 against 34.8 fF at tt) with the arc's
    # pin; the same stage from kit cells (an inverter and einvp 1, 2, 4, 8,
    # their TE as T0..T3) and the ring it runs in (spec.yaml trim_bench).
    variable info [dict create \
        function "!A" \
        inputs   {A T0 T1 T2 T3} \
        output   Y \
        arcs     {A {}} \
        when     {A {T0 T1 T2 T3}} \
        sense    negative_unate \
        peers    {sky130_fd_sc_hd__einvp_1 A sky130_fd_sc_hd__inv_16 A} \
        kit_stage {sky130_fd_sc_hd__inv_1   {A A Y Y}
                   sky130_fd_sc_hd__einvp_1 {A A TE T0 Z Y}
                   sky130_fd_sc_hd__einvp_2 {A A TE T1 Z Y}
                   sky130_fd_sc_hd__einvp_4 {A A TE T2 Z Y}
                   sky130_fd_sc_hd__einvp_8 {A A TE T3 Z Y}} \
        ring     {start fe_dcoen_1 stages 4} \
    ]
}

# mf: main inverter fingers (nMOS and pMOS each); wn wp: their widths; ti:
# nMOS finger width of bit i (2^i units), its p stacks p_ratio x ti.
proc fe_dcotrim4_1::_defaults {} {
    return {mf 3 wn 0.65 wp 1 t0 0.42 t1 0.44 t2 0.46 t3 0.44} ;# tuned
}

proc fe_dcotrim4_1::_check {tech params} {
    variable cell
    set grid [dict get $tech rules grid]
    set keys {mf wn wp t0 t1 t2 t3}
    foreach k [dict keys $params] {
        if {$k ni $keys} { error "FE-0101: fe_dcotrim4_1: unknown width '$k' (known: [join $keys {, }])" }
    }
    foreach k $keys {
        if {![dict exists $params $k]} { error "FE-0101: fe_dcotrim4_1: width '$k' missing" }
        set w [dict get $params $k]
        if {![string is double -strict $w]} { error "FE-0102: fe_dcotrim4_1: $k '$w' is not a number" }
    }
    set mf [dict get $params mf]
    if {![string is integer -strict $mf] || $mf < [dict get $cell mf_min] || $mf > [dict get $cell mf_max]} {
        error "FE-0106: fe_dcotrim4_1: mf '$mf' is not a finger count in [dict get $cell mf_min]..[dict get $cell mf_max]"
    }
    # nMOS below nfet_special_below would extract as special_nfet (the CDL says nfet)
    set nmin [expr {max([dict get $tech devices nfet w_min], [dict get $tech devices nfet_special_below])}]
    set pmin [dict get $tech devices pfet w_min]
    set r [dict get $cell p_ratio]
    set band [band_min [dict merge [dict get $tech rules] $cell]]
    set room [expr {[dict get $cell yp1] - [dict get $cell yn0] - $band}]
    foreach {k dev min max} [list wn nfet $nmin [dict get $cell wn_max] wp pfet $pmin [dict get $cell wp_max] \
                                 t0 nfet $nmin [dict get $cell t_max] t1 nfet $nmin [dict get $cell t_max] \
                                 t2 nfet $nmin [dict get $cell t_max] t3 nfet $nmin [dict get $cell t_max]] {
        set w [dict get $params $k]
        if {$w < $min - 1e-9} { error "FE-0103: fe_dcotrim4_1: $k $w is below the $dev minimum $min" }
        if {abs(round($w / $grid) * $grid - $w) > 1e-9} { error "FE-0104: fe_dcotrim4_1: $k $w is off the $grid um grid" }
        if {[string match t* $k]} {
            # the top band holds two poly levels between the Ti and p stack FETs
            set max [expr {min($max, floor($room / (1 + $r) / $grid + 1e-9) * $grid)}]
        }
        if {$w > $max + 1e-9} {
            error "FE-0105: fe_dcotrim4_1: $k $w exceeds [format %.3f $max], the most the floorplan holds"
        }
    }
    return $params
}

# Cell width (um, whole sites) for a width dict.
proc fe_dcotrim4_1::_width {params} {
    variable cell
    set t [::fetsize::tech]
    return [dict get [plan [dict merge [dict get $t rules] [dict get $t template] $cell $params]] width]
}

# ---------------------------------------------------------------- planning
# (plain Tcl, no Magic: _width and the tests use it)

proc fe_dcotrim4_1::sn {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

# Contact centre to gate centre at the contacted pitch.
proc fe_dcotrim4_1::pitch {p} {
    expr {[dict get $p licon] / 2.0 + [dict get $p licon_gate] + [dict get $p poly_width] / 2.0}
}

# The top band's height: Ti comb (poly.4 from the n diffusion), Tib bus,
# the A endcaps of the p stacks, poly.2 between them.
proc fe_dcotrim4_1::band_min {p} {
    expr {[dict get $p poly_diff_space] + 2 * [dict get $p poly_width] \
              + 2 * [dict get $p poly_space] + [dict get $p poly_endcap]}
}

# First gate after a contact shared with a neighbour's diffusion of another
# width: the taller diffusion runs diff_sd_ext past its gate and keeps
# poly.4 from the other gate; and a gate that runs on past the neighbour's
# island end (the inverter's Ti) keeps poly.4 from it.
proc fe_dcotrim4_1::lead {p} {
    set a  [pitch $p]
    set pw [expr {[dict get $p poly_width] / 2.0}]
    set pds [dict get $p poly_diff_space]
    sn [expr {max($a, -($a - $pw) + [dict get $p diff_sd_ext] + $pds + $pw,
                  [dict get $p licon] / 2.0 + [dict get $p diff_surround] + $pds + $pw)}]
}

# Column types of a bit from its half periods. Contacts: V (VPWR/VGND side),
# M (node m, p stacks' node), Y; gates: T (Tib/Ti, A in the bottom nMOS), A.
proc fe_dcotrim4_1::types {halves} {
    set cs {}; set gs {}
    foreach h $halves {
        switch -- $h {
            L       { set c {V M Y}; set g {T A} }
            R - R1  { set c {Y M V}; set g {A T} }
        }
        if {[llength $cs]} { set c [lrange $c 1 end] }
        lappend cs {*}$c
        lappend gs {*}$g
    }
    return [list $cs $gs]
}

# x of every column. Returns {width W main {contacts {..} gates {..} types
# {..} na ne} inv {bit {xr xg xtb}} bits {bit {cx {..} ct {..} gx {..} gt
# {..} one 0|1}} pads {pin {x1 x2} ...} cuts {pin {x y} ...} abus {y1 y2}
# bar {y1 y2}}: the pins' pads span pad_lo..pad_hi, their poly cuts are
# centred on cuts; abus is the A bus, bar the Y bar (bottom row).
proc fe_dcotrim4_1::plan {p} {
    set a   [pitch $p]
    set c2  [expr {[dict get $p licon] / 2.0}]
    set de  [dict get $p diff_surround]
    set le  [dict get $p li_surround_end]
    set gap [expr {$c2 + $de + [dict get $p diff_space] + $de + $c2}]   ;# contact to contact across a break
    set ld  [lead $p]
    set lw  [dict get $p li_width]
    set ls  [dict get $p li_space]
    set pw  [dict get $p pad_w]
    set out [dict create]
    # pin cuts: A at the bottom of its pad, on the A bus; Ti high in its pad
    # but licon.9 clear of the widest bottom p stack. The A bus fills the
    # band up to poly.2 under the Ti cuts; the Y bar up to li.3 under the
    # m cuts.
    set ya [sn [expr {[dict get $p pad_lo] + $c2}]]
    set pmin [expr {[dict get $p yp1] - [dict get $p p_ratio] * [dict get $p t_max] - [dict get $p polycont_pdiff]}]
    set yt [sn [expr {min([dict get $p pad_hi], $pmin) - $c2}]]
    set yb [sn [expr {[dict get $p yn1] + [dict get $p poly_diff_space]}]]
    dict set out abus [list $yb [sn [expr {$yt - $c2 - [dict get $p poly_surround] - [dict get $p poly_space]}]]]
    set ym [expr {[dict get $p yn1] - [dict get $p diff_surround_end] - 2 * $c2}]
    dict set out bar [list [dict get $p li_low] [sn [expr {$ym - $ls}]]]
    # main inverter at the left edge, the A pad right after it: contacts
    # k = 0..na, the last of type 1 (bottom nMOS Y, pMOS VPWR, top nMOS
    # VGND) so that bit 3's inverter shares it; for an odd mf the top row
    # lacks the first finger
    set mf [dict get $p mf]
    set na [expr {($mf + 1) / 2}]
    set ne [expr {$mf / 2}]
    set x [sn [expr {[dict get $p edge_diff] + $de + $c2}]]
    set cons {}; set gates {}; set types {}
    for {set k 0} {$k <= $na} {incr k} {
        lappend cons [sn [expr {$x + 2 * $a * $k}]]
        lappend types [expr {($na - $k) % 2 ? 2 : 1}]
        if {$k < $na} { lappend gates [sn [expr {$x + $a + 2 * $a * $k}]] }
    }
    dict set out main [dict create contacts $cons gates $gates types $types na $na ne $ne]
    set x [lindex $cons end]
    set first 1
    foreach {bit halves} [dict get $p halves] {
        set xg [sn [expr {$x + $ld}]]
        set xtb [sn [expr {$xg + $a}]]
        dict set out inv $bit [dict create xr $x xg $xg xtb $xtb]
        set x0 [sn [expr {$xtb + $gap}]]
        lassign [types $halves] ct gt
        if {$first} {
            # the first zone also holds the A pad, beside the main inverter's
            # last column so the A bus to it is short and full height: its
            # cut licon.9 clear of that column's pMOS; then the Ti pad, its
            # cut npc.2 from the A cut's npc, reached by a jog of the
            # inverter gate, its poly clear of the bit's first diffusion.
            # li.5 wants li1 0.08 past a cut on two opposite sides; the bit's
            # first m line keeps li.3 from the Ti pad.
            set npc [expr {[dict get $p npc_space] + 2 * [dict get $p npc_surround] + 2 * $c2}]
            set ap [list [sn [expr {$x + $c2 + $ls}]] [sn [expr {$x + $c2 + $ls + $pw}]]]
            set xa [sn [expr {max([lindex $ap 0] + $c2 + $le, $x + $c2 + $de + [dict get $p polycont_pdiff] + $c2)}]]
            set tp [list [sn [expr {[lindex $ap 1] + $ls}]] [sn [expr {[lindex $ap 1] + $ls + $pw}]]]
            set xt [sn [expr {max($xa + $npc, [lindex $tp 0] + $c2 + $le)}]]
            if {$xa + $c2 + $le > [lindex $ap 1] + 1e-9 || $xt + $c2 + $le > [lindex $tp 1] + 1e-9} {
                error "FE-0109: fe_dcotrim4_1: the A and T$bit pads cannot hold their cuts"
            }
            dict set out pads A $ap
            dict set out pads T$bit $tp
            dict set out cuts A [list $xa $ya]
            dict set out cuts T$bit [list $xt $yt]
            set m [lsearch $ct M]
            set pg [expr {[dict get $p poly_width] / 2.0 + [dict get $p poly_diff_space] + $de + $c2}]
            set x0 [sn [expr {max($x0, [lindex $tp 1] + $ls + $lw / 2.0 - 2 * $a * $m, $xt + $pg)}]]
            set first 0
        } else {
            dict set out pads T$bit [list [sn [expr {$xg - $pw / 2.0}]] [sn [expr {$xg + $pw / 2.0}]]]
            dict set out cuts T$bit [list $xg $yt]
        }
        set cx {}; set gx {}
        for {set k 0} {$k < [llength $ct]} {incr k} { lappend cx [sn [expr {$x0 + 2 * $a * $k}]] }
        for {set k 0} {$k < [llength $gt]} {incr k} { lappend gx [sn [expr {$x0 + $a + 2 * $a * $k}]] }
        dict set out bits $bit [dict create cx $cx ct $ct gx $gx gt $gt one [expr {$halves eq "R1"}]]
        set x [lindex $cx end]
    }
    set site [dict get $p site_width]
    set right [expr {$x + $c2 + $de + [dict get $p edge_diff]}]
    dict set out width [sn [expr {ceil($right / $site - 1e-9) * $site}]]
    return $out
}

# Vertical levels (bottom-row y) of bit's strips and top band.
proc fe_dcotrim4_1::levels {p bit} {
    set t  [dict get $p t$bit]
    set tp [sn [expr {[dict get $p p_ratio] * $t}]]
    set yn0 [dict get $p yn0]; set yn1 [dict get $p yn1]; set yp1 [dict get $p yp1]
    set pw [dict get $p poly_width]; set ps [dict get $p poly_space]
    set pds [dict get $p poly_diff_space]; set ec [dict get $p poly_endcap]
    set nt [sn [expr {$yn0 + max($t, [dict get $p inv_wn])}]]
    set pe [sn [expr {$yp1 - max($tp, [dict get $p inv_wp])}]]
    set comb [list [sn [expr {$nt + $pds}]] [sn [expr {$nt + $pds + $pw}]]]
    set bus  [list [sn [expr {$pe - $ec - $ps - $pw}]] [sn [expr {$pe - $ec - $ps}]]]
    if {[lindex $comb 1] + $ps > [lindex $bus 0] + 1e-9} {
        error "FE-0107: fe_dcotrim4_1: bit $bit: the top band cannot hold the Ti comb and the Tib bus (t$bit $t)"
    }
    return [dict create t $t tp $tp nt $nt pe $pe comb $comb bus $bus endcap [sn [expr {$pe - $ec}]]]
}

# ---------------------------------------------------------------- drawing
# (inside Magic; bottom-row y mirrored by `my` for the top row)

proc fe_dcotrim4_1::my {p row y} { ::fetsize::paint::row_y $p $row $y }

proc fe_dcotrim4_1::ysort {a b} { lsort -real [list $a $b] }

proc fe_dcotrim4_1::rect {p row layer x1 y1 x2 y2} {
    ::fetsize::paint::gen_rect $layer {*}[::fetsize::paint::row_rect $p $row $x1 $y1 $x2 $y2]
}

# A poly contact cut and its poly (licon.8, licon.8a along `dir`); the
# caller draws the li1 over it.
proc fe_dcotrim4_1::polycut {p x y {dir x}} {
    set h [expr {[dict get $p licon] / 2.0}]
    set e [dict get $p poly_surround_end]; set s [dict get $p poly_surround]
    lassign [expr {$dir eq "x" ? [list $e $s] : [list $s $e]}] ex ey
    ::fetsize::paint::gen_rect poly [sn [expr {$x - $h - $ex}]] [sn [expr {$y - $h - $ey}]] \
                                    [sn [expr {$x + $h + $ex}]] [sn [expr {$y + $h + $ey}]]
    ::fetsize::paint::gen_rect polycont [sn [expr {$x - $h}]] [sn [expr {$y - $h}]] [sn [expr {$x + $h}]] [sn [expr {$y + $h}]]
    return [list [sn [expr {$x - $h - $ex}]] [sn [expr {$y - $h - $ey}]] [sn [expr {$x + $h + $ex}]] [sn [expr {$y + $h + $ey}]]]
}

# li1 x-extent of a contact column at x.
proc fe_dcotrim4_1::lix {p x} {
    set h [expr {[dict get $p licon] / 2.0}]
    list [sn [expr {$x - $h}]] [sn [expr {$x + $h}]]
}

# li1 y-extent of a contact column {x ys}.
proc fe_dcotrim4_1::liy {p col} {
    set e [expr {[dict get $p licon] / 2.0 + [dict get $p li_surround_end]}]
    set ys [lindex $col 1]
    list [sn [expr {[lindex $ys 0] - $e}]] [sn [expr {[lindex $ys end] + $e}]]
}

# One strip of a bit with gen_tran. cols: the column kinds from the first
# contact x0 (c: contacted, d: not, g: gate). Returns gen_tran's dict.
proc fe_dcotrim4_1::strip {p row type x0 kinds y0 y1 cy0 cy1} {
    set c2 [expr {[dict get $p licon] / 2.0}]
    set lead [expr {[lindex $kinds 0] eq "c" ? $c2 + [dict get $p diff_surround] : $c2 + [dict get $p licon_gate]}]
    ::fetsize::paint::gen_tran $p $type [sn [expr {$x0 - $lead}]] \
        {*}[ysort [my $p $row $y0] [my $p $row $y1]] $kinds {*}[ysort [my $p $row $cy0] [my $p $row $cy1]]
}

# A bit's four strips (gen_tran) and its gate poly. Records the li1 ends
# of every contact column in the array `col` (strip,x -> {lo hi}; strips
# an ap ep en: bottom nMOS, bottom pMOS, top pMOS, top nMOS).
proc fe_dcotrim4_1::bit_devices {p bit pl colVar} {
    upvar 1 $colVar col
    set b [dict get $pl bits $bit]
    set L [levels $p $bit]
    set pw [expr {[dict get $p poly_width] / 2.0}]
    set ec [dict get $p poly_endcap]
    set dee [dict get $p diff_surround_end]
    set low [expr {[dict get $p li_low] + [dict get $p li_surround_end]}]
    set yn0 [dict get $p yn0]; set yn1 [dict get $p yn1]; set yp1 [dict get $p yp1]
    set t [dict get $L t]; set tp [dict get $L tp]
    set cx [dict get $b cx]; set ct [dict get $b ct]; set gx [dict get $b gx]; set gt [dict get $b gt]
    set one [dict get $b one]
    set plo [sn [expr {[dict get $p pad_hi] + [dict get $p li_space] + [dict get $p li_surround_end]}]]
    # kinds per strip; bit 0 (one unit) starts its nMOS at the m column
    # (the bottom nMOS and both p stacks leave M uncontacted: the m cut is
    # drawn below, the p node stays diffusion)
    set kp {}; set ken {}
    foreach c $ct g [concat $gt {{}}] {
        lappend kp [expr {$c eq "M" ? "d" : "c"}]
        lappend ken c
        if {$g ne ""} { lappend kp g; lappend ken g }
    }
    set s0 [expr {$one ? 1 : 0}]         ;# first contact index of the nMOS strips
    set nk [lrange $kp [expr {2 * $s0}] end]
    set ek [lrange $ken [expr {2 * $s0}] end]
    set xn [lindex $cx $s0]
    # bottom nMOS (A fingers): under the band edge yn1; Y cuts low, m cut at the top
    set r [strip $p bottom n $xn $nk [sn [expr {$yn1 - $t}]] $yn1 [sn [expr {max($yn1 - $t + $dee, $low)}]] [sn [expr {$yn1 - $dee}]]]
    foreach cc [dict get $r contacts] { set col(an,[lindex $cc 0]) [liy $p $cc] }
    # bottom pMOS (not for bit 0): cuts keep li.3 above the pads
    if {!$one} {
        set r [strip $p bottom p [lindex $cx 0] $kp [sn [expr {$yp1 - $tp}]] $yp1 \
                   [sn [expr {max($yp1 - $tp + $dee, $plo)}]] [sn [expr {$yp1 - $dee}]]]
        foreach cc [dict get $r contacts] { set col(ap,[lindex $cc 0]) [liy $p $cc] }
    }
    set r [strip $p top p [lindex $cx 0] $kp [sn [expr {$yp1 - $tp}]] $yp1 [sn [expr {$yp1 - $tp + $dee}]] [sn [expr {$yp1 - $dee}]]]
    foreach cc [dict get $r contacts] { set col(ep,[lindex $cc 0]) [liy $p $cc] }
    set r [strip $p top n $xn $ek $yn0 [sn [expr {$yn0 + $t}]] [sn [expr {max($yn0 + $dee, $low)}]] [sn [expr {$yn0 + $t - $dee}]]]
    foreach cc [dict get $r contacts] { set col(en,[lindex $cc 0]) [liy $p $cc] }
    # m cuts of the bottom nMOS: one, at the top, its li1 0.08 wider on both
    # sides (li.5) and none below, so it keeps li.3 from the Y bar
    set c2 [expr {[dict get $p licon] / 2.0}]
    set ym [sn [expr {$yn1 - $dee - $c2}]]
    foreach x $cx c $ct {
        if {$c ne "M"} continue
        lassign [lix $p $x] x1 x2
        ::fetsize::paint::gen_rect ndiffc $x1 [sn [expr {$ym - $c2}]] $x2 [sn [expr {$ym + $c2}]]
        set col(an,$x) [list [sn [expr {$ym - $c2}]] [sn [expr {$ym + $c2}]]]
        set le [dict get $p li_surround_end]
        ::fetsize::paint::gen_rect locali [sn [expr {$x1 - $le}]] [lindex $col(an,$x) 0] [sn [expr {$x2 + $le}]] [lindex $col(an,$x) 1]
    }
    # gate poly
    lassign [dict get $pl abus] abus0 abus
    set nlo [sn [expr {$yn1 - $t - $ec}]]
    set comb [dict get $L comb]; set bus [dict get $L bus]
    foreach x $gx g $gt {
        set x1 [sn [expr {$x - $pw}]]; set x2 [sn [expr {$x + $pw}]]
        set hasn [expr {!$one || $g eq "T"}]
        # top nMOS Ti finger up to the comb
        if {$hasn} { rect $p top poly $x1 [sn [expr {$yn0 - $ec}]] $x2 [lindex $comb 1] }
        if {$g eq "A"} {
            # A column: bottom nMOS (or the A bus) to past the top p stack
            set lo [expr {$hasn ? $nlo : $abus0}]
            ::fetsize::paint::gen_rect poly $x1 $lo $x2 [my $p top [dict get $L endcap]]
        } else {
            # A finger of the bottom nMOS to the A bus; Tib column from the
            # bottom p stack (or the middle) into the top band's bus
            if {$hasn} { ::fetsize::paint::gen_rect poly $x1 $nlo $x2 $abus }
            set lo [expr {$one ? [my $p top [sn [expr {$yp1 + $ec}]]] : [sn [expr {$yp1 - $tp - $ec}]]}]
            ::fetsize::paint::gen_rect poly $x1 $lo $x2 [my $p top [lindex $bus 0]]
        }
    }
    return $L
}

# The bit's inverter (gen_inv, top row), its Ti line down to the Ti pad,
# the Ti comb and the Tib bus with the inverter's output on it.
proc fe_dcotrim4_1::bit_inverter {p bit pl L colVar} {
    upvar 1 $colVar col
    set iv [dict get $pl inv $bit]
    set b [dict get $pl bits $bit]
    set a [pitch $p]
    set pw [expr {[dict get $p poly_width] / 2.0}]
    set c2 [expr {[dict get $p licon] / 2.0}]
    set H [dict get $p cell_height]
    set xr [dict get $iv xr]; set xg [dict get $iv xg]; set xtb [dict get $iv xtb]
    # its rail contact is the previous column's (main inverter or bit)
    set opts [dict create lead [sn [expr {$xg - $xr}]] nleft e pleft e]
    set inv [::fetsize::paint::gen_inv $p 1 [dict get $p inv_wn] [dict get $p inv_wp] $xr top $opts]
    foreach t {n p} {
        foreach cc [dict get $inv ${t}contacts] { set col(e$t,[lindex $cc 0]) [liy $p $cc] }
    }
    # comb: from the inverter gate to the last Ti finger
    set comb [dict get $L comb]; set bus [dict get $L bus]
    set gx [dict get $b gx]; set gt [dict get $b gt]
    rect $p top poly [sn [expr {$xg - $pw}]] [lindex $comb 0] [sn [expr {[lindex $gx end] + $pw}]] [lindex $comb 1]
    # Tib: inverter output column to a poly contact beside it, on the bus
    set xc [sn [expr {$xtb + $a}]]
    set e8 [dict get $p poly_surround_end]
    set yc [sn [expr {max(([lindex $bus 0] + [lindex $bus 1]) / 2.0,
                          [lindex $comb 1] + [dict get $p poly_space] + $c2 + $e8)}]]
    set cut_top [expr {[dict get $p yp1] - [dict get $p inv_wp] - [dict get $p polycont_pdiff]}]
    if {$yc + $c2 > $cut_top + 1e-9 || $yc - $c2 - $e8 > [lindex $bus 1] + 1e-9} {
        error "FE-0108: fe_dcotrim4_1: bit $bit: no room for the Tib contact in the top band"
    }
    polycut $p $xc [my $p top $yc] y
    set lastT [lindex $gx [lindex [lsearch -all $gt T] end]]
    rect $p top poly [sn [expr {$xc - $c2 - [dict get $p poly_surround]}]] [lindex $bus 0] [sn [expr {$lastT + $pw}]] [lindex $bus 1]
    lassign [lix $p $xtb] lx1 -
    rect $p top locali $lx1 [sn [expr {$yc - $c2}]] [sn [expr {$xc + $c2 + [dict get $p li_surround_end]}]] [sn [expr {$yc + $c2}]]
    lassign [lix $p $xtb] lx1 lx2
    ::fetsize::paint::gen_rect locali $lx1 [lindex $col(ep,$xtb) 0] $lx2 [lindex $col(en,$xtb) 1]
    # Ti: the inverter gate runs on down to its pad's cut
    set ybot [my $p top [sn [expr {[dict get $p yp1] + [dict get $p poly_endcap]}]]]
    lassign [dict get $pl pads T$bit] px1 px2
    lassign [dict get $pl cuts T$bit] xt yt
    set cp [polycut $p $xt $yt x]
    if {abs($xt - $xg) < 1e-6} {
        ::fetsize::paint::gen_rect poly [sn [expr {$xg - $pw}]] [lindex $cp 1] [sn [expr {$xg + $pw}]] $ybot
    } else {
        # jog across the middle (centred between the p strips)
        set ym [expr {$H / 2.0}]
        set j1 [sn [expr {$ym - $pw}]]; set j2 [sn [expr {$ym + $pw}]]
        ::fetsize::paint::gen_rect poly [sn [expr {$xg - $pw}]] $j1 [sn [expr {$xg + $pw}]] $ybot
        ::fetsize::paint::gen_rect poly [sn [expr {min($xt, $xg) - $pw}]] $j1 [sn [expr {max($xt, $xg) + $pw}]] $j2
        ::fetsize::paint::gen_rect poly [sn [expr {$xt - $pw}]] [lindex $cp 1] [sn [expr {$xt + $pw}]] $j2
    }
    return [::fetsize::paint::gen_rect locali $px1 [dict get $p pad_lo] $px2 [dict get $p pad_hi]]
}

# li1 of a bit: Y columns to the bar, m lines, VPWR columns, VGND ties.
proc fe_dcotrim4_1::bit_wires {p bit pl colVar vpwrVar} {
    upvar 1 $colVar col $vpwrVar vp
    set b [dict get $pl bits $bit]
    set H [dict get $p cell_height]
    set lo [dict get $p li_low]
    foreach x [dict get $b cx] c [dict get $b ct] {
        lassign [lix $p $x] x1 x2
        switch -- $c {
            Y {
                # Y: the bar, the bottom nMOS, both p stacks
                ::fetsize::paint::gen_rect locali $x1 $lo $x2 [lindex $col(ep,$x) 1]
                if {[info exists col(en,$x)]} { ::fetsize::template::tie $p $x [lindex $col(en,$x) 0] $H 0 }
            }
            V {
                if {[info exists col(an,$x)]} {
                    ::fetsize::paint::gen_rect locali $x1 $lo $x2 [lindex $col(an,$x) 1]
                }
                lappend vp($x) {*}$col(ep,$x)
                if {[info exists col(ap,$x)]} { lappend vp($x) {*}$col(ap,$x) }
                ::fetsize::template::tie $p $x [lindex $col(en,$x) 0] $H 0
            }
            M {
                ::fetsize::paint::gen_rect locali $x1 [lindex $col(an,$x) 0] $x2 [lindex $col(en,$x) 1]
            }
        }
    }
}

# Main inverter at the left edge: two gen_inv rows on shared A columns.
# Column types: 1: bottom nMOS Y, pMOS VPWR, top nMOS VGND; 2: bottom nMOS
# VGND, pMOS Y, top nMOS Y. The Y pad joins them over the bottom band.
proc fe_dcotrim4_1::main {p pl colVar vpwrVar} {
    upvar 1 $colVar col $vpwrVar vp
    set m [dict get $pl main]
    set cons [dict get $m contacts]; set gates [dict get $m gates]
    set na [dict get $m na]; set ne [dict get $m ne]
    set H [dict get $p cell_height]
    set wn [dict get $p wn]; set wp [dict get $p wp]
    set plo [sn [expr {[dict get $p pad_hi] + [dict get $p li_space] + [dict get $p li_surround_end]}]]
    set dee [dict get $p diff_surround_end]
    set pcut [list [sn [expr {max([dict get $p yp1] - $wp + $dee, $plo)}]] [sn [expr {[dict get $p yp1] - $dee}]]]
    set bot [::fetsize::paint::gen_inv $p $na $wn $wp [lindex $cons 0] bottom [dict create nalign band pcut $pcut]]
    foreach t {n p} { foreach cc [dict get $bot ${t}contacts] { set col(a$t,[lindex $cc 0]) [liy $p $cc] } }
    set skip [expr {$na - $ne}]
    set top [::fetsize::paint::gen_inv $p $ne $wn $wp [lindex $cons $skip] top]
    foreach t {n p} { foreach cc [dict get $top ${t}contacts] { set col(e$t,[lindex $cc 0]) [liy $p $cc] } }
    # A columns across the middle
    set pw [expr {[dict get $p poly_width] / 2.0}]
    set ec [dict get $p poly_endcap]
    foreach g [lrange $gates $skip end] {
        ::fetsize::paint::gen_rect poly [sn [expr {$g - $pw}]] [sn [expr {[dict get $p yp1] + $ec}]] \
            [sn [expr {$g + $pw}]] [my $p top [sn [expr {[dict get $p yp1] + $ec}]]]
    }
    set lo [dict get $p pad_lo]; set hi [dict get $p pad_hi]
    foreach x $cons type [dict get $m types] {
        lassign [lix $p $x] x1 x2
        if {$type == 1} {
            # (the last one also meets the Y bar of the trim bits)
            set y1 [lindex $col(an,$x) 0]
            if {$x == [lindex $cons end]} { set y1 [lindex [dict get $pl bar] 0] }
            ::fetsize::paint::gen_rect locali $x1 $y1 $x2 $hi
            lappend vp($x) {*}$col(ap,$x)
            if {[info exists col(ep,$x)]} { lappend vp($x) {*}$col(ep,$x) }
            if {[info exists col(en,$x)]} { ::fetsize::template::tie $p $x [lindex $col(en,$x) 0] $H 0 }
        } else {
            ::fetsize::template::tie $p $x [lindex $col(an,$x) 1] 0 0
            set y2 [lindex $col(ap,$x) 1]
            if {[info exists col(en,$x)]} { set y2 [lindex $col(en,$x) 1] }
            ::fetsize::paint::gen_rect locali $x1 $lo $x2 $y2
        }
    }
    set x1 [lindex [lix $p [lindex $cons 0]] 0]
    set x2 [lindex [lix $p [lindex $cons end]] 1]
    return [::fetsize::paint::gen_rect locali $x1 $lo [sn [expr {max($x2, $x1 + [dict get $p pad_w])}]] $hi]
}

proc fe_dcotrim4_1::_draw {p} {
    set pl [plan $p]
    set W [dict get $pl width]
    set frame [::fetsize::template::frame $p $W]
    array set col {}
    array set vp {}
    set pins [dict create]
    dict set pins Y [list [main $p $pl col vp]]
    foreach {bit -} [dict get $p halves] {
        set L [bit_devices $p $bit $pl col]
        dict set pins T$bit [list [bit_inverter $p $bit $pl $L col]]
        bit_wires $p $bit $pl col vp
    }
    # VPWR columns: the p contacts of both rows and an mcon on the middle rail
    set r [dict get $p row_height]
    set m [expr {[dict get $p mcon] / 2.0}]
    foreach x [array names vp] {
        set ys [concat $vp($x) [sn [expr {$r - $m}]] [sn [expr {$r + $m}]]]
        lassign [lix $p $x] x1 x2
        ::fetsize::paint::gen_rect locali $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]
        ::fetsize::paint::gen_contact $p mcon $x $r
    }
    # Y bar under the bottom nMOS, from the main inverter's last column to
    # the last bit's last contact
    set last [lindex [dict get $pl bits [lindex [dict get $p halves] end-1] cx] end]
    ::fetsize::paint::gen_rect locali [lindex [lix $p [lindex [dict get $pl main contacts] end]] 0] \
        [lindex [dict get $pl bar] 0] [lindex [lix $p $last] 1] [lindex [dict get $pl bar] 1]
    # A bus over the bottom nMOS, from the first main gate to the last gate
    lassign [dict get $pl pads A] ax1 ax2
    lassign [dict get $pl cuts A] xa ya
    polycut $p $xa $ya x
    set pw [expr {[dict get $p poly_width] / 2.0}]
    set glast [lindex [dict get $pl bits [lindex [dict get $p halves] end-1] gx] end]
    ::fetsize::paint::gen_rect poly [sn [expr {[lindex [dict get $pl main gates] 0] - $pw}]] \
        [lindex [dict get $pl abus] 0] [sn [expr {$glast + $pw}]] [lindex [dict get $pl abus] 1]
    # between the main inverter and the A cut the bus fills the band up to
    # poly.4 under the main pMOS (less resistance where all of A's current
    # to the main inverter flows)
    set c2 [expr {[dict get $p licon] / 2.0}]
    ::fetsize::paint::gen_rect poly [sn [expr {[lindex [dict get $pl main gates] 0] - $pw}]] \
        [lindex [dict get $pl abus] 0] [sn [expr {$xa + $c2 + [dict get $p poly_surround_end]}]] \
        [sn [expr {[dict get $p yp1] - [dict get $p wp] - [dict get $p poly_diff_space]}]]
    dict set pins A [list [::fetsize::paint::gen_rect locali $ax1 [dict get $p pad_lo] $ax2 [dict get $p pad_hi]]]
    # ports: A and T0, the rails (the frame's 3..6), Y, then T1..T3; the hand
    # CDL's .SUBCKT line declares the same order (the LVS gate compares the
    # two by position)
    set idx {A 1 T0 2 T1 8 T2 9 T3 10 Y 7}
    foreach pin {A T0 T1 T2 T3 Y} {
        set dir [expr {$pin eq "Y" ? "output" : "input"}]
        ::fetsize::paint::gen_port locali $pin [dict get $idx $pin] $dir signal \
            {*}[::fetsize::paint::centre [lindex [dict get $pins $pin] 0]]
    }
    return [dict create frame $frame pins $pins]
}
