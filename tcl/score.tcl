# Scoring one candidate: the cell in a three-stage chain (a copy of itself
# drives it, it drives a copy of itself), on the R+C netlist of each corner,
# one ngspice session per corner. Delay is the middle stage's input-to-output
# 50 % delay, each edge; energy is its own supply's energy per transition.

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

# Figures of one corner: tr tf (s), e (J per transition).
proc fetsize::score::corner {cell netlist corner bench dir} {
    lassign [chain $cell $netlist $corner $bench] ckt ctl
    return [::fetsize::spice::run $dir $corner $ckt $ctl score_$corner]
}

# The score of a candidate from its per-corner figures and area (lower is
# better): geometric mean over corners of mean delay (ps) and energy (fJ),
# each to its weight, times area (um2) to its weight (tech/tune.tcl).
proc fetsize::score::value {figs area} {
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
