# The line-of-bins bench of a TDC bin (bench kind bins, the interface in
# tcl/score.tcl; numbers in tech/tdc.tcl). The cell's bench entry names
# its pins: {kind bins in D out Z clk CLK q Q}; the element is inverting
# (Z = !D), so the bins of a line see alternate edges.
#
# Two lines of bins per candidate, b1..bN each, b_k's Z into b_{k+1}'s D (a
# wire on each Z): START of line A (an ideal ramp into its b1's D) rises,
# START of line B falls, so that the middle bins b_m of the two see
# opposite edges. Every CLK takes one initial pulse (each flop holds its
# line's idle state: none starts from the DC solution's arbitrary one) and
# then stays low: every master is transparent, the load a line sees while
# a TDC waits for STOP. Each line's b_m is measured, on its own supply and
# its own CLK source:
#   transient 1: tr, tf the D->Z 50 % delays (the line whose b_m's Z
#     rises, falls); e the supply energy per transition (the mean of the
#     two); then two CLK pulses on line A's b_m with D steady, the first
#     taking the new value: es the energy per sample of the second (Q
#     unchanged; b_m's supply plus the charge its CLK pin takes, x VDD).
#   transients 2..: the sampling point of each Z edge, bisected: each
#     line's b_m samples its edge at its own trial time; Q read at the end
#     of the pulse says whether the new value was taken. The initial pulse
#     stays: the flop holds the old value before it samples, as in a TDC
#     whose registers were clocked while the line idled (without it the
#     slave starts from the DC solution's state, and a slave that must
#     flip loads the master as it decides: the drawn cell's sampling point
#     moved by 25-50 ps). (One line taking both edges in turn needs a
#     pulse between them that re-captures the old value, and the master of
#     the drawn cell needs CLK low for about 0.4 ns at ss before it
#     follows D again: two lines are no dearer.)
# Figures per corner: tr tf (s); e es (J); zr zf, Z's rising and falling
# 50 % crossing after START's; sr sf, the STOP (CLK 50 %) time after
# START's at which b_m just takes that edge. The sampling offset is
# (sr - zr) - (sf - zf); the score (tech/tdc.tcl) turns them into the LSB
# and the alternate bins' DNL.

namespace eval fetsize::tdc {
    variable data {}
}

# The settings (tech/tdc.tcl), read once.
proc fetsize::tdc::data {args} {
    variable data
    if {![dict size $data]} {
        set data [apply {{f} { source $f; set tdc }} [file join $::fetsize::root tech tdc.tcl]]
    }
    return [dict get $data {*}$args]
}

# The 0-100 % time of a ramp whose 20-80 % time is the settings' ramp.
proc fetsize::tdc::full {} { expr {[data ramp] / 0.6} }

# A cell's bench pins {in D out Z clk CLK q Q} (its bench entry).
proc fetsize::tdc::pins {cell} {
    ::fetsize::extract::load_cell $cell
    set b [dict get [set ::${cell}::cell] bench]
    foreach k {in out clk q} {
        if {![dict exists $b $k]} { ::fetsize::fail 0721 "$cell: its bins bench entry names no '$k' pin" }
    }
    return $b
}

# Whether Z of bin k falls on START's rising edge (odd k: the element inverts).
proc fetsize::tdc::falls_first {k} { expr {$k % 2 == 1} }

# ---- the bench kind -----------------------------------------------------------

# START of each line (A rises, B falls) and the other bins' CLK.
proc fetsize::tdc::shared {cell corner} {
    set vdd [::fetsize::spice::corner $corner vdd]
    set f [full]
    set t0 [data t_edge]
    # KLU: two lines of R+C bins solve faster with it (as the code
    # density's line), the figures the same
    return [join [list ".options klu" "VDD vdd 0 $vdd" \
        "VINA lina 0 PWL(0 0 $t0 0 [expr {$t0 + $f}] $vdd)" \
        "VINB linb 0 PWL(0 $vdd $t0 $vdd [expr {$t0 + $f}] 0)" \
        "VCKL ckl 0 [pulse_pwl $vdd [list [data t_init] [data clk_high]]]"] \n]
}

# A CLK source's PWL: pulses {rise width ...} (rise: the ramp's start).
proc fetsize::tdc::pulse_pwl {vdd pulses} {
    set f [full]
    set pts [list 0 0]
    foreach {t w} $pulses {
        lappend pts $t 0 [expr {$t + $f}] $vdd [expr {$t + $f + $w}] $vdd [expr {$t + 2 * $f + $w}] 0
    }
    return "PWL([join $pts])"
}

# The energy-per-sample pulses of line A's b_m: the first takes the new
# value, the second (measured) has Q unchanged.
proc fetsize::tdc::samples {} {
    set t [data t_sample]
    return [list $t [data clk_high] [expr {$t + [data clk_high] + 2 * [full] + [data clk_low]}] [data clk_high]]
}

proc fetsize::tdc::cards {cell sub netlist corner p} {
    set b [pins $cell]
    set vdd [::fetsize::spice::corner $corner vdd]
    set order [::fetsize::score::pins $netlist $sub]
    set n [data bins]
    set m [data measured]
    set init [list [data t_init] [data clk_high]]
    set ckt [list "V${p}dua ${p}vdua 0 $vdd" "V${p}dub ${p}vdub 0 $vdd" \
                 "V${p}cka ${p}cka 0 [pulse_pwl $vdd [concat $init [samples]]]" \
                 "V${p}ckb ${p}ckb 0 [pulse_pwl $vdd $init]"]
    foreach l {a b} {
        for {set k 1} {$k <= $n} {incr k} {
            set d [expr {$k == 1 ? "lin$l" : "${p}${l}z[expr {$k - 1}]"}]
            set map [dict create [dict get $b in] $d [dict get $b out] ${p}${l}z$k [dict get $b q] ${p}${l}q$k \
                         [dict get $b clk] [expr {$k == $m ? "${p}ck$l" : "ckl"}]]
            lappend ckt [::fetsize::score::inst X${p}$l$k $sub $order $map [expr {$k == $m ? "${p}vdu$l" : "vdd"}]] \
                "C${p}$l$k ${p}${l}z$k 0 [data wire_cap]"
        }
    }
    return [join $ckt \n]
}

# The end of transient 1.
proc fetsize::tdc::stop1 {} { expr {[lindex [samples] 2] + [data clk_high] + 2 * [full] + 0.1e-9} }

# State that lives across transients is made in the const plot before the
# first one (a later `let` of the same name updates it there; what a
# transient measures lives in its own plot, gone at `destroy all`).
proc fetsize::tdc::control {cell corner ps} {
    set vdd [::fetsize::spice::corner $corner vdd]
    set h [expr {$vdd / 2.0}]
    set m [data measured]
    set dt [data tstep]
    set f [full]
    set tstop [stop1]
    lassign [data offset_window] lo hi
    set L {}
    foreach p $ps {
        foreach v {za0 zb0 xa xb ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3} { lappend L "let ${p}$v = 0" }
        lappend L "let ${p}la = $lo" "let ${p}ha = $hi" "let ${p}lb = $lo" "let ${p}hb = $hi"
    }
    # D and Z of each line's b_m
    set dz {}
    foreach p $ps {
        foreach l {a b} { dict set dz $p$l [list [expr {$m == 1 ? "lin$l" : "${p}${l}z[expr {$m - 1}]"}] ${p}${l}z$m] }
    }
    lappend L "save [join [lmap p $ps { list {*}[dict get $dz ${p}a] {*}[dict get $dz ${p}b] ${p}aq$m ${p}bq$m v${p}dua#branch v${p}dub#branch v${p}cka#branch }]]" \
        "tran $dt $tstop 0 $dt"
    set te [expr {[data t_edge] - 0.1e-9}]
    lassign [samples] s1 - s2 -
    set ts [expr {$s2 - 0.1e-9}]
    set tc [expr {$s2 + $f + [data clk_high] / 2}]
    set s0 [expr {[data t_edge] + $f / 2}]
    # line A's b_m: Z falls when m is odd
    set A [expr {[falls_first $m] ? "fall" : "rise"}]
    set B [expr {$A eq "fall" ? "rise" : "fall"}]
    set oA [expr {$A eq "fall" ? "rise" : "fall"}]
    foreach p $ps {
        lassign [dict get $dz ${p}a] da za
        lassign [dict get $dz ${p}b] db zb
        lappend L "meas tran ${p}dla trig v($da) val=$h $oA=1 targ v($za) val=$h $A=1" \
            "meas tran ${p}dlb trig v($db) val=$h $A=1 targ v($zb) val=$h $B=1" \
            "meas tran ${p}zam when v($za)=$h cross=1" \
            "meas tran ${p}zbm when v($zb)=$h cross=1" \
            "meas tran ${p}qta integ i(v${p}dua) from=$te to=[expr {$s1 - 0.1e-9}]" \
            "meas tran ${p}qtb integ i(v${p}dub) from=$te to=[expr {$s1 - 0.1e-9}]" \
            "meas tran ${p}qs integ i(v${p}dua) from=$ts to=$tstop" \
            "meas tran ${p}qc integ i(v${p}cka) from=$ts to=$tc" \
            "let ${p}e = -(${p}qta + ${p}qtb) * $vdd / 2" \
            "let ${p}es = -(${p}qs + ${p}qc) * $vdd" \
            "let ${p}za0 = ${p}zam" "let ${p}zb0 = ${p}zbm" \
            "let ${p}za = ${p}zam - $s0" "let ${p}zb = ${p}zbm - $s0"
        foreach k {dla dlb e es za zb} { lappend L "echo FSR ${p}$k \$&${p}$k" }
    }
    lappend L "destroy all" {*}[bisect $ps $vdd $h $m]
    foreach p $ps {
        foreach ab {a b} {
            lappend L "let ${p}s$ab = ${p}z${ab}0 + (${p}l$ab + ${p}h$ab) / 2 - $s0" "echo FSR ${p}s$ab \$&${p}s$ab"
        }
    }
    return [join $L \n]
}

# The bisection's control lines: each step one transient for every
# candidate, each line's b_m sampling its edge at its own trial point, its
# Q read at the pulse's end; the transient ends when the latest pulse has.
proc fetsize::tdc::bisect {ps vdd h m} {
    set f [full]
    set w [data clk_high]
    # Q (Z as sampled) after taking the new value: line A's Z falls for odd m
    set cmp [dict create a [expr {[falls_first $m] ? "lt" : "gt"}] b [expr {[falls_first $m] ? "gt" : "lt"}]]
    set hi [lindex [data offset_window] 1]
    set L [list "let step = 0" "let tend = 0"]
    foreach p $ps {
        foreach ab {a b} { lappend L "if ${p}z${ab}0 + $hi gt tend" "let tend = ${p}z${ab}0 + $hi" "end" }
    }
    lappend L "let tend = tend + [expr {1.5 * $f + $w + 0.02e-9}]" "set tend = \$&tend"
    set t [data t_init]
    set init [list 0 0 $t 0 [expr {$t + $f}] $vdd [expr {$t + $f + $w}] $vdd [expr {$t + 2 * $f + $w}] 0]
    lappend L "while step lt [data offset_steps]"
    foreach p $ps {
        foreach ab {a b} {
            lappend L "let ${p}x$ab = (${p}l$ab + ${p}h$ab) / 2" \
                "let ${p}t${ab}0 = ${p}z${ab}0 + ${p}x$ab - [expr {$f / 2}]" \
                "let ${p}t${ab}1 = ${p}t${ab}0 + $f" "let ${p}t${ab}2 = ${p}t${ab}1 + $w" "let ${p}t${ab}3 = ${p}t${ab}2 + $f" \
                "alter @v${p}ck$ab\[pwl\] = \[ [join $init] \$&${p}t${ab}0 0 \$&${p}t${ab}1 $vdd \$&${p}t${ab}2 $vdd \$&${p}t${ab}3 0 \]"
        }
    }
    lappend L "tran [data offset_tstep] \$tend 0 [data offset_tstep]"
    foreach p $ps {
        foreach ab {a b} {
            set c [dict get $cmp $ab]
            lappend L "meas tran ${p}q$ab find v(${p}${ab}q$m) at=\$&${p}t${ab}2" \
                "if ${p}q$ab $c $h" "let ${p}h$ab = ${p}x$ab" "else" "let ${p}l$ab = ${p}x$ab" "end"
        }
    }
    lappend L "destroy all" "let step = step + 1" "end"
    return $L
}

proc fetsize::tdc::figures {cell res p} {
    set r [::fetsize::score::strip $res $p]
    foreach k {dla dlb e es za zb sa sb} {
        if {![dict exists $r $k]} { ::fetsize::fail 0722 "$cell bins bench: $p$k not measured" }
    }
    # a sampling point on the window's edge was not bracketed
    lassign [data offset_window] lo hi
    set res [expr {($hi - $lo) / (1 << [data offset_steps])}]
    foreach ab {a b} {
        set x [expr {[dict get $r s$ab] - [dict get $r z$ab]}]
        if {$x < $lo + 2 * $res || $x > $hi - 2 * $res} {
            ::fetsize::fail 0724 "$cell bins bench: $p sampling point [format %.1f [expr {$x * 1e12}]] ps from Z's crossing is on the edge of offset_window (tech/tdc.tcl): widen it"
        }
    }
    # line A's b_m sees Z fall when m is odd
    set A [expr {[falls_first [data measured]] ? "f" : "r"}]
    set B [expr {$A eq "f" ? "r" : "f"}]
    return [dict create t$A [dict get $r dla] t$B [dict get $r dlb] e [dict get $r e] es [dict get $r es] \
                z$A [dict get $r za] z$B [dict get $r zb] s$A [dict get $r sa] s$B [dict get $r sb]]
}

# What the figures of one corner give a TDC: the sampling offset, the
# alternate bins' widths w_r w_f, the LSB, their DNL, E per conversion.
proc fetsize::tdc::derived {f} {
    dict with f {}
    set off [expr {($sr - $zr) - ($sf - $zf)}]
    set wr [expr {$tr + $off}]
    set wf [expr {$tf - $off}]
    return [dict create off $off wr $wr wf $wf lsb [expr {($wr + $wf) / 2}] \
                dnl [expr {($wr - $wf) / ($wr + $wf)}] econv [expr {[data transitions] * $e + $es}]]
}

# The score (tech/tdc.tcl).
proc fetsize::tdc::value {cell figs area} {
    set lb 0.0; set le 0.0; set dn 0.0
    dict for {c f} $figs {
        set d [derived $f]
        if {[dict get $d lsb] <= 0 || [dict get $d econv] <= 0} { return Inf }
        set lb [expr {$lb + log([dict get $d lsb] * 1e12)}]
        set le [expr {$le + log([dict get $d econv] * 1e15)}]
        set dn [expr {max($dn, abs([dict get $d dnl]))}]
    }
    set n [dict size $figs]
    return [expr {[data w_bin] * $lb / $n + [data w_spread] * $dn + [data w_energy] * $le / $n
                  + [data w_area] * log($area)}]
}

proc fetsize::tdc::formula {} {
    return "[data w_bin] x mean over corners of ln(LSB / 1 ps) + [data w_spread] x worst-corner |DNL of alternate bins| + [data w_energy] x mean over corners of ln(E per conversion / 1 fJ), E per conversion = [data transitions] x E tr + E sample, + [data w_area] x ln(area / 1 um2) (tech/tdc.tcl)"
}

# ---- the Elmore estimate (tcl/elmore.tcl asks a kind it does not know) -------

# D->Z each edge, Z loaded by the next bin's D and the wire. CLK is held
# high: at CLK low the master's TG puts its latch in Z's network, whose
# feedback waits on Z itself (the switch-level model finds no order); the
# estimate only orders candidates (scaled by the gap to ngspice).
proc fetsize::tdc::elmore {cell nl corner} {
    set b [pins $cell]
    set in [dict get $b in]; set y [dict get $b out]
    set ld [dict create $y [expr {[::fetsize::elmore::pin_cap $nl $cell $corner $in] + [data wire_cap]}]]
    set f [dict create]
    foreach e {rise fall} {
        lassign [dict get [::fetsize::elmore::arc $nl $cell $corner $in $e [list [dict get $b clk] 1] $ld] $y] v d
        dict set f [expr {$v ? "tr" : "tf"}] $d
    }
    return $f
}

# The score's terms the estimate has: the LSB and the area. Not the
# spread: the flop's sampling offset, which the estimate lacks, is most
# of it (matched tr and tf are not the optimum; tr - tf = -2 offset is),
# and ordering by |tr - tf| ranked out the moves the score wanted.
proc fetsize::tdc::elmore_score {cell est area} {
    set lb 0.0
    dict for {c f} $est {
        set tr [dict get $f tr]; set tf [dict get $f tf]
        if {$tr + $tf <= 0} { return Inf }
        set lb [expr {$lb + log(($tr + $tf) / 2 * 1e12)}]
    }
    return [expr {[data w_bin] * $lb / [dict size $est] + [data w_area] * log($area)}]
}

# ---- the tuning report (tcl/loop.tcl asks a kind for its text and columns) ----

proc fetsize::tdc::text {} {
    set s "the line of TDC bins (tcl/tdc.tcl, tech/tdc.tcl): [data bins] bins, each Z into the next one's D "
    append s "([expr {[data wire_cap] * 1e15}] fF wire), START an ideal ramp into the first (rising into one line, "
    append s "falling into another), every CLK low after one initial pulse (the masters transparent); bin "
    append s "[data measured] of each measured on its own supply and CLK. tr/tf: "
    append s "its D->Z 50 % delay for a rising / falling Z; E tr: its supply energy per transition; E sample: a CLK "
    append s "pulse with D steady (its supply and its CLK pin's charge x VDD); offset: its flop's sampling point for a "
    append s "rising Z less that for a falling one (each bisected to [format %.3f [expr {([lindex [data offset_window] 1] - [lindex [data offset_window] 0]) / (1 << [data offset_steps]) * 1e12}]] ps); "
    append s "LSB: the mean of the alternate bins' widths tr + offset and tf - offset; DNL: theirs, +-. Score "
    append s "(lower is better): [formula]."
    return $s
}

proc fetsize::tdc::columns {} {
    return "E tr (fJ) | E sample (fJ) | offset (ps) | LSB (ps) | DNL (LSB)"
}

# A row's cells at corner c: the chain's tr/tf, Elmore and E, then the rest.
proc fetsize::tdc::cells {r c} {
    set s [::fetsize::loop::chain_cells $r $c]
    if {![dict exists $r figs $c]} { return "$s - | - | - | - |" }
    set f [dict get $r figs $c]
    set d [derived $f]
    append s [format " %.2f | %.2f | %.2f | %+.3f |" [expr {[dict get $f es] * 1e15}] [expr {[dict get $d off] * 1e12}] \
                  [expr {[dict get $d lsb] * 1e12}] [dict get $d dnl]]
    return $s
}
