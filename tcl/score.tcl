# Scoring one candidate, on the R+C netlist of each corner, one ngspice
# session per corner (the corners at once), with the bench its cell's
# `bench` entry names:
#   chain (default): the cell in a three-stage chain (a copy of itself
#     drives it, it drives a copy of itself). Delay is the middle stage's
#     input-to-output 50 % delay, each edge; energy is its own supply's
#     energy per transition.
#   ring: the code-to-period ring of tcl/codes.tcl (trim cells).
# The formulas of the score are in tech/tune.tcl.

namespace eval fetsize::score {}

# Pin order of a subcircuit, from its .subckt card.
proc fetsize::score::pins {netlist cell} {
    foreach line [split [::fetsize::read_file $netlist] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)" $line -> p]} { return $p }
    }
    ::fetsize::fail 0701 "no .subckt $cell in $netlist"
}

# An instance line: nets by pin name (map), supplies by role.
proc fetsize::score::inst {name cell order map supply} {
    set nets {}
    foreach p $order {
        if {[dict exists $map $p]} { lappend nets [dict get $map $p]
        } elseif {$p in {VGND VNB}} { lappend nets 0
        } elseif {$p in {VPWR VPB}} { lappend nets $supply
        } else { ::fetsize::fail 0702 "$cell: bench has no net for pin $p" }
    }
    return "$name [join $nets] $cell"
}

# Circuit and control cards of the chain bench for one corner.
proc fetsize::score::chain {cell netlist corner bench} {
    set t [::fetsize::tech tune]
    set vdd [::fetsize::spice::corner $corner vdd]
    set order [pins $netlist $cell]
    set in  [dict get $bench in]
    set out [dict get $bench out]
    set hold {}
    dict for {p v} [dict get $bench hold] { dict set hold $p [expr {$v ? "vdd" : "0"}] }
    set full [expr {[dict get $t ramp] / 0.6}]   ;# 0-100 % from the 20-80 % ramp
    set per  [dict get $t period]
    set t1 0.2e-9
    set t2 [expr {$t1 + $per / 2}]
    set c [dict get $t wire_cap]
    set ckt ".include $netlist\nVDD vdd 0 $vdd\nVDUT vdut 0 $vdd\n"
    append ckt "VIN a 0 PWL(0 0 $t1 0 [expr {$t1 + $full}] $vdd $t2 $vdd [expr {$t2 + $full}] 0)\n"
    set i 1
    foreach {a y s} {a n1 vdd n1 n2 vdut n2 n3 vdd} {
        append ckt [inst X$i $cell $order [dict merge $hold [dict create $in $a $out $y]] $s] \n
        append ckt "C$i $y 0 $c\n"
        incr i
    }
    set h [expr {$vdd / 2.0}]
    set ctl "tran [dict get $t tstep] [expr {$t1 + $per}]\n"
    append ctl "meas tran tr trig v(n1) val=$h fall=1 targ v(n2) val=$h rise=1\n"
    append ctl "meas tran tf trig v(n1) val=$h rise=1 targ v(n2) val=$h fall=1\n"
    append ctl "meas tran q integ i(vdut) from=0 to=[expr {$t1 + $per}]\n"
    append ctl "let e = -q * $vdd / 2\n"
    append ctl "echo FSR tr \$&tr\necho FSR tf \$&tf\necho FSR e \$&e\n"
    return [list $ckt $ctl]
}

# Figures of a candidate painted in dir: {corner figures} by its bench.
# chain: tr tf (s), e (J per transition); ring: see codes::figures.
proc fetsize::score::figures {cell dir} {
    upvar #0 ::${cell}::cell geom
    set bench [dict get $geom bench]
    set corners [::fetsize::corners 1]
    switch -- [kind $bench] {
        chain {
            set jobs {}
            foreach corner $corners {
                set nl [::fetsize::extract::rc $cell $dir $corner]
                lassign [chain $cell $nl $corner $bench] ckt ctl
                lappend jobs [list $dir $corner $ckt $ctl score_$corner]
            }
            set figs [dict create]
            foreach corner $corners r [::fetsize::spice::parallel $jobs] { dict set figs $corner $r }
            return $figs
        }
        ring { return [::fetsize::codes::bench $cell -dir $dir -rundir [file join $dir ring]] }
        default { ::fetsize::fail 0703 "$cell: unknown bench kind '[kind $bench]' (chain, ring)" }
    }
}

# Why a simulated candidate is rejected (empty: it is not): a ring that is
# not strictly monotonic at a phase-1 corner (spec codes.monotonic).
proc fetsize::score::reject {cell figs} {
    upvar #0 ::${cell}::cell geom
    if {[kind [dict get $geom bench]] ne "ring"} { return {} }
    set out {}
    dict for {corner f} $figs {
        set bad [::fetsize::codes::monotonic_fails [dict get $f periods]]
        if {[llength $bad]} { lappend out "not strictly monotonic at $corner ([lindex $bad 0])" }
    }
    return $out
}

# The score of a candidate from its per-corner figures and area (lower is
# better), by its bench kind.
proc fetsize::score::value {cell figs area} {
    upvar #0 ::${cell}::cell geom
    if {[kind [dict get $geom bench]] eq "ring"} { return [ring_value $cell $figs $area] }
    return [chain_value $figs $area]
}

# chain: geometric mean over corners of mean delay (ps) and energy (fJ),
# each to its weight, times area (um2) to its weight (tech/tune.tcl).
proc fetsize::score::chain_value {figs area} {
    set t [::fetsize::tech tune]
    set a [dict get $t delay_exp]
    set b [dict get $t energy_exp]
    set lp 0.0
    dict for {c f} $figs {
        set d [expr {([dict get $f tr] + [dict get $f tf]) / 2 * 1e12}]
        set lp [expr {$lp + $a * log($d)}]
        if {$b != 0} { set lp [expr {$lp + $b * log([dict get $f e] * 1e15)}] }
    }
    return [expr {exp($lp / [dict size $figs]) * pow($area, [dict get $t area_exp])}]
}

# The score's formula in words, for the tuning report.
proc fetsize::score::formula {} {
    set t [::fetsize::tech tune]
    set f {}
    foreach {k what} {delay_exp delay energy_exp energy} {
        set x [dict get $t $k]
        if {$x != 0} { lappend f [expr {$x == 1 ? $what : "$what^$x"}] }
    }
    set x [dict get $t area_exp]
    return "geometric mean over corners of [join $f { x }], times [expr {$x == 1 ? {area} : "area^$x"}]"
}

# The LSB a trim cell aims at (ps), as its file states it: `lsb_target_ps`
# in its bench entry (or its cell dict).
proc fetsize::score::lsb_target {cell} {
    upvar #0 ::${cell}::cell geom
    foreach d [list [dict get $geom bench] $geom] {
        if {[dict exists $d lsb_target_ps]} { return [dict get $d lsb_target_ps] }
    }
    ::fetsize::fail 0704 "$cell: its ring bench states no lsb_target_ps"
}

# ring: the delay step first, then energy and area (tech/tune.tcl `ring`):
#   w_dnl * worst-corner |DNL| + w_lsb * |ln(LSB / lsb_target)|
#   + w_energy * mean over corners of ln(E / 1 fJ) + w_area * ln(area / 1 um2)
# with the LSB at lsb_corner.
proc fetsize::score::ring_value {cell figs area} {
    set w [dict get [::fetsize::tech tune] ring]
    set dnl [tcl::mathfunc::max {*}[lmap {c f} $figs { dict get $f worst_dnl }]]
    set lsb [expr {[dict get $figs [dict get $w lsb_corner] lsb] * 1e12}]
    if {$lsb <= 0 || $dnl eq "Inf"} { return Inf }
    set le 0.0
    dict for {c f} $figs { set le [expr {$le + log([dict get $f e] * 1e15)}] }
    set le [expr {$le / [dict size $figs]}]
    return [expr {[dict get $w w_dnl] * $dnl
                  + [dict get $w w_lsb] * abs(log($lsb / [lsb_target $cell]))
                  + [dict get $w w_energy] * $le + [dict get $w w_area] * log($area)}]
}

# The kind of a cell's bench entry: chain (the FO1 chain above, the
# default) or ring (the code-to-period ring of tcl/codes.tcl).
proc fetsize::score::kind {bench} {
    expr {[dict exists $bench kind] ? [dict get $bench kind] : "chain"}
}
