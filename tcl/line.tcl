# The delay-line bench of a coarse delay unit (bench kind line, settings in
# tech/line.tcl): units u1..uN in a line, u_k's FO into u_{k+1}'s IN and
# u_{k+1}'s RO back into u_k's RI; u1 and u2 pass the edge on (S = 1), u3
# turns it back (S = 0), the rest load it. u2 is measured, on its own
# supply: forward IN -> FO (fo1 -> fo2), return RI -> RO (ro3 -> ro2), each
# edge; the unit delay of an edge is their sum (the edge keeps its sense:
# both paths are non-inverting). The cell's bench entry names its pins:
# {kind line in IN out FO ret RI back RO sel S}.

namespace eval fetsize::line {}

proc fetsize::line::data {args} { dict get [::fetsize::tech line] {*}$args }

# The input ramp and the neighbours' supply, shared by every candidate of
# a deck (tcl/score.tcl: a bench kind); the unit measured has its own.
proc fetsize::line::t1 {} { return 0.2e-9 }

proc fetsize::line::shared {cell corner} {
    set t [::fetsize::tech tune]
    set vdd [::fetsize::spice::corner $corner vdd]
    set full [expr {[dict get $t ramp] / 0.6}]   ;# 0-100 % from the 20-80 % ramp
    set t1 [t1]
    set t2 [expr {$t1 + [dict get $t period] / 2}]
    return "VDD vdd 0 $vdd\nVIN lin 0 PWL(0 0 $t1 0 [expr {$t1 + $full}] $vdd $t2 $vdd [expr {$t2 + $full}] 0)"
}

# One candidate's line: units u1..uN of subckt sub, the wire on every node.
proc fetsize::line::cards {cell sub netlist corner p} {
    upvar #0 ::${cell}::cell geom
    set bench [dict get $geom bench]
    set vdd [::fetsize::spice::corner $corner vdd]
    set order [::fetsize::score::pins $netlist $sub]
    set n [data units]
    set c [dict get [::fetsize::tech tune] wire_cap]
    set ckt "V${p}dut ${p}vdut 0 $vdd\n"
    for {set k 1} {$k <= $n} {incr k} {
        set in [expr {$k == 1 ? "lin" : "${p}fo[expr {$k - 1}]"}]
        set sel [expr {$k <= 2 ? "vdd" : "0"}]
        set ri [expr {$k < $n ? "${p}ro[expr {$k + 1}]" : "0"}]
        set map [dict create [dict get $bench in] $in [dict get $bench out] ${p}fo$k \
                     [dict get $bench ret] $ri [dict get $bench back] ${p}ro$k [dict get $bench sel] $sel]
        set s [expr {$k == 2 ? "${p}vdut" : "vdd"}]
        append ckt [::fetsize::score::inst X${p}u$k $sub $order $map $s] \n
        append ckt "C${p}f$k ${p}fo$k 0 $c\nC${p}r$k ${p}ro$k 0 $c\n"
    }
    return [string trimright $ckt]
}

# One transient (tech/tune.tcl tstep, also its largest step), then each
# candidate's forward and return delays, each edge, and u2's energy.
proc fetsize::line::control {cell corner ps} {
    set t [::fetsize::tech tune]
    set vdd [::fetsize::spice::corner $corner vdd]
    set h [expr {$vdd / 2.0}]
    set tstop [expr {[t1] + [dict get $t period]}]
    set dt [dict get $t tstep]
    set ctl [list "tran $dt $tstop 0 $dt"]
    foreach p $ps {
        foreach {e edge} {r rise f fall} {
            lappend ctl "meas tran ${p}fwd_$e trig v(${p}fo1) val=$h $edge=1 targ v(${p}fo2) val=$h $edge=1" \
                "meas tran ${p}ret_$e trig v(${p}ro3) val=$h $edge=1 targ v(${p}ro2) val=$h $edge=1"
        }
        # u2 makes four transitions a period: FO and RO, each rise and fall
        lappend ctl "meas tran ${p}q integ i(v${p}dut) from=0 to=$tstop" "let ${p}e = -${p}q * $vdd / 4"
        foreach m {fwd_r ret_r fwd_f ret_f e} { lappend ctl "echo FSR ${p}$m \$&${p}$m" }
    }
    return [join $ctl \n]
}

# Figures of a candidate: forward and return delays per edge (s), the unit
# delay of each edge (tr, tf) and their mean (unit), e (J per transition).
proc fetsize::line::figures {cell res p} {
    set r [::fetsize::score::strip $res $p]
    set f [dict create]
    foreach m {fwd_r ret_r fwd_f ret_f e} {
        if {![dict exists $r $m]} { ::fetsize::fail 0707 "$cell line bench: $p$m not measured" }
        dict set f $m [dict get $r $m]
    }
    dict set f tr [expr {[dict get $f fwd_r] + [dict get $f ret_r]}]
    dict set f tf [expr {[dict get $f fwd_f] + [dict get $f ret_f]}]
    dict set f unit [expr {([dict get $f tr] + [dict get $f tf]) / 2}]
    return $f
}

# The unit delay a coarse unit aims at (ps): the trim cell's LSB target x
# (codes - 0.5) / crossings, the middle of the window where its fine codes
# cover the coarse step and the code after them still steps (tech/line.tcl).
proc fetsize::line::target {} {
    set trim [data trim]
    ::fetsize::extract::load_cell $trim
    return [expr {[::fetsize::score::lsb_target $trim] * ([data codes] - 0.5) / double([data crossings])}]
}

# The score (tech/line.tcl): the step first, the returned edge's rise and
# fall matched, then energy and area.
proc fetsize::line::value {cell figs area} {
    set unit [expr {[dict get $figs [data step_corner] unit] * 1e12}]
    if {$unit <= 0} { return Inf }
    set mm 0.0
    set le 0.0
    dict for {c f} $figs {
        set mm [expr {max($mm, abs([dict get $f tr] - [dict get $f tf]) / [dict get $f unit])}]
        set le [expr {$le + log([dict get $f e] * 1e15)}]
    }
    set le [expr {$le / [dict size $figs]}]
    return [expr {[data w_step] * abs(log($unit / [target])) + [data w_match] * $mm
                  + [data w_energy] * $le + [data w_area] * log($area)}]
}

proc fetsize::line::formula {} {
    return "[data w_step] x |ln(unit delay at [data step_corner] / [format %.0f [target]] ps)| + [data w_match] x worst-corner |rise - fall| / unit delay + [data w_energy] x mean over corners of ln(E / 1 fJ) + [data w_area] x ln(area / 1 um2) (tech/line.tcl)"
}

# Does a coarse unit's step fit its trim? A ring period
# passes the unit twice, so one coarse step S = crossings x unit delay; the
# trim's codes fine codes cover it when codes x LSB >= S, and the code
# after the last fine one steps by S - (codes - 1) x LSB (> 0: monotonic
# across the coarse step). Returns {covers 0|1 step_lsb x ratio S/(codes LSB)}.
proc fetsize::line::coverage {lsb unit} {
    set S [expr {[data crossings] * $unit}]
    set n [data codes]
    return [dict create covers [expr {$n * $lsb >= $S}] step_lsb [expr {$S / $lsb - ($n - 1)}] \
                ratio [expr {$S / ($n * $lsb)}]]
}
