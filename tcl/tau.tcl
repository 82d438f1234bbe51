# The metastability time constant (tau) of a sampling flop, measured: D's
# edge is moved against CLK's rising edge by bisection until the flop
# balances (the offset s0 where it just captures), then CLK->Q is measured
# at offsets dt past s0 over several decades; in the flop's metastable
# regime tcq = t0 + tau ln(1 / dt), and tau is the slope of a least-squares
# line over the straight part (tech/tdc_tau.tcl). One ngspice session per
# corner, its deck loaded once; every run an `alter` of D's source.
#
# A subject is a netlist and its subcircuit with pins D CLK Q Z and the
# supplies by name: the TDC bin (fe_tdcbin_1) is timed from D, through its
# inverting element, to its flop; the kit-built bin (tcl/views/kit.tcl
# bin) the same way, through inv_1 into dfxtp_1.

namespace eval fetsize::tau {
    variable data {}
}

# tech/tdc_tau.tcl, loaded once.
proc fetsize::tau::data {args} {
    variable data
    if {![dict size $data]} {
        set data [apply {{f} { source $f; set tdc_tau }} [file join $::fetsize::root tech tdc_tau.tcl]]
    }
    return [dict get $data {*}$args]
}

proc fetsize::tau::num {x} { format %.17g $x }

# The netlist a cell's tau is measured on at a corner: its R+C extraction
# (rebuilt when stale), checked against its layout (FE-0492 refuses a
# pre-layout netlist). A cell with no layout generator is an error: tau is
# never measured on a schematic. Returns {path what}.
proc fetsize::tau::netlist {name corner} {
    if {[catch {::fetsize::cell_dir $name}]} {
        ::fetsize::fail 0841 "$name: no layout generator: tau is measured on the R+C extraction of a layout only"
    }
    set path [::fetsize::netlist::verify $name [::fetsize::char::netlist $name $corner] [::fetsize::build_dir $name]]
    return [list $path "R+C extraction ([::fetsize::spice::corner $corner magic_ext])"]
}

# Bench cards: the subject with D and CLK on ramps (D's altered per run:
# its first level holds through the first capture, then its edge), Q and Z
# loaded; supplies at the corner's VDD.
proc fetsize::tau::cards {path sub corner} {
    set vdd [::fetsize::spice::corner $corner vdd]
    set b [data bench]
    set rp [ramp]
    set lines [list ".include $path" "VDD vdd 0 $vdd"]
    foreach o [data sim options] { lappend lines ".options $o" }
    lappend lines "VD d 0 PULSE(0 0 0 1e-12 1e-12 1 2)"
    set ti [dict get $b t_init]
    set tl [dict get $b t_low]
    set tc [dict get $b t_clk]
    lappend lines "VCLK clk 0 PWL(0 0 [num $ti] 0 [num [expr {$ti + $rp}]] $vdd [num $tl] $vdd [num [expr {$tl + $rp}]] 0 [num [expr {$tc - $rp / 2}]] 0 [num [expr {$tc + $rp / 2}]] $vdd)"
    set nets {}
    foreach p [::fetsize::score::pins $path $sub] {
        switch -- $p {
            D { lappend nets d }  CLK { lappend nets clk }  Q { lappend nets q }  Z { lappend nets z }
            VGND - VNB { lappend nets 0 }
            VPWR - VPB { lappend nets vdd }
            default { ::fetsize::fail 0843 "$sub: pin $p is not one of D CLK Q Z and the supplies" }
        }
    }
    lappend lines "XDUT [join $nets] $sub" "CQ q 0 [dict get $b load]"
    if {"Z" in [::fetsize::score::pins $path $sub]} { lappend lines "CZ z 0 [dict get $b load]" }
    return [join $lines \n]
}

# A full-swing ramp whose 20-80 time is the datasheet slew (s).
proc fetsize::tau::ramp {} {
    expr {[::fetsize::char::data datasheet slew] * 1e-9 / 0.6}
}

proc fetsize::tau::levels {edge vdd} {
    expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}
}

# One run at setup offset s (D's 50 % this long before CLK's): the time of
# Q's 50 % crossing after CLK's 50 %, or "" when Q kept the old value.
proc fetsize::tau::run {sVar corner edge s} {
    upvar 1 $sVar S
    set vdd [::fetsize::spice::corner $corner vdd]
    set rp [ramp]
    set b [data bench]
    set tc [dict get $b t_clk]
    set td [expr {$tc - $s - $rp / 2}]
    lassign [levels $edge $vdd] v0 v1
    set qe [expr {$edge eq "rise" ? "fall" : "rise"}]   ;# Q = !D
    set half [expr {$vdd / 2.0}]
    set r [::fetsize::spice::send S [list \
        "alter @vd\[pulse\] = \[ $v0 $v1 [num $td] [num $rp] [num $rp] 1 2 \]" \
        "tran [num [data sim tmax]] [num [expr {$tc + [dict get $b window]}]] 0 [num [data sim tmax]]" \
        "meas tran qend find v(q) at=[num [expr {$tc + [dict get $b window]}]]" \
        "echo FSR qend \$&qend" \
        "meas tran tq when v(q)=$half $qe=LAST" \
        "if length(tq) > 0" "let dq = tq - [num $tc]" "echo FSR dq \$&dq" "end" "destroy all"]]
    set took [expr {$edge eq "rise" ? [dict get $r qend] < $half : [dict get $r qend] > $half}]
    if {!$took} { return "" }
    if {![dict exists $r dq]} { ::fetsize::fail 0846 "$corner $edge: Q took the new value at setup [num $s] s without a 50 % crossing" }
    return [dict get $r dq]
}

# The balance point by bisection: {s0 width bisections}.
proc fetsize::tau::bisect {sVar corner edge} {
    upvar 1 $sVar S
    set bs [data bisect]
    set hi [dict get $bs search]
    set lo [expr {-$hi}]
    if {[run S $corner $edge $hi] eq ""} { ::fetsize::fail 0844 "$corner $edge: the flop does not capture at setup [expr {$hi * 1e12}] ps" }
    if {[run S $corner $edge $lo] ne ""} { ::fetsize::fail 0844 "$corner $edge: the flop captures at setup [expr {$lo * 1e12}] ps" }
    set n 0
    while {$hi - $lo > [dict get $bs tol]} {
        if {[incr n] > [dict get $bs iterations]} { ::fetsize::fail 0845 "$corner $edge: bisection did not close within [dict get $bs iterations] runs" }
        set m [expr {($hi + $lo) / 2.0}]
        if {$m == $hi || $m == $lo} break   ;# the double's last bit
        set t [run S $corner $edge $m]
        if {$t eq ""} { set lo $m } else { set hi $m }
    }
    return [dict create s0 [expr {($hi + $lo) / 2.0}] width [expr {$hi - $lo}] bisections $n]
}

# Least squares of y on x: {slope intercept worst_residual}.
proc fetsize::tau::line {xs ys} {
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    set a [expr {$sxy / $sxx}]
    set b [expr {$my - $a * $mx}]
    set worst 0.0
    foreach x $xs y $ys { set worst [expr {max($worst, abs($y - $a * $x - $b))}] }
    return [list $a $b $worst]
}

# The fit of points {dt tcq ...} (s): tcq = t0 + tau ln(1/dt) by least
# squares over the fit range; a range that is not straight (a residual past
# `resid` of tau) or a slope that is not positive is an error. Returns
# {tau t0 worst_residual}.
proc fetsize::tau::fit {pts what} {
    set f [data fit]
    set xs {}
    set ys {}
    foreach {dt t} $pts {
        if {$dt < [dict get $f fit_min] * 0.999 || $dt > [dict get $f fit_max] * 1.001} continue
        lappend xs [expr {log(1.0 / $dt)}]
        lappend ys $t
    }
    if {[llength $xs] < 3} { ::fetsize::fail 0847 "$what: fewer than 3 offsets in the fit range" }
    lassign [line $xs $ys] tau tz worst
    if {$tau <= 0 || $worst > [dict get $f resid] * $tau} {
        ::fetsize::fail 0848 "$what: CLK->Q is not straight in ln(1/dt) over [dict get $f fit_min]..[dict get $f fit_max] s (slope [num $tau] s, worst residual [num $worst] s)"
    }
    return [list $tau $tz $worst]
}

# tau of subject {path sub} at a corner for one data edge in session S:
# the balance point, CLK->Q at each offset past it, the fit. Returns {tau
# t0 s0 width fit_min fit_max resid points {dt tcq ..} runs}.
proc fetsize::tau::edge {sVar corner edge} {
    upvar 1 $sVar S
    set b [bisect S $corner $edge]
    set runs [expr {[dict get $b bisections] + 2}]
    set pts {}
    foreach dt [data offsets] {
        set t [run S $corner $edge [expr {[dict get $b s0] + $dt}]]
        incr runs
        if {$t eq ""} { ::fetsize::fail 0846 "$corner $edge: no capture at [num $dt] s past the balance point" }
        lappend pts $dt $t
    }
    lassign [fit $pts "$corner $edge"] tau tz worst
    return [dict create tau $tau t0 $tz s0 [dict get $b s0] width [dict get $b width] \
        fit_min [data fit fit_min] fit_max [data fit fit_max] resid $worst points $pts runs $runs]
}

# The tau reported over the data edges of a measure: the larger (the
# slower resolution bounds the metastability window).
proc fetsize::tau::largest {m edges} {
    tcl::mathfunc::max {*}[lmap e $edges { dict get $m $e tau }]
}

# tau of subject {path sub} at a corner, each data edge of tech/tdc_tau.tcl
# `edges`, in one session (run folder dir): {edge {..fetsize::tau::edge..}
# ... tau <the largest> runs n seconds s}.
proc fetsize::tau::measure {path sub corner dir} {
    set t0 [clock milliseconds]
    set S [::fetsize::spice::start $dir $corner [cards $path $sub $corner] tau]
    set out {}
    try {
        foreach e [data edges] { dict set out $e [edge S $corner $e] }
    } finally {
        ::fetsize::spice::stop S
    }
    dict set out tau [largest $out [data edges]]
    dict set out runs [tcl::mathop::+ {*}[lmap e [data edges] { dict get $out $e runs }]]
    dict set out seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $out
}

# CLK->Q at given offsets past given balance points (a kit reference's
# fixed points, tcl/views/kitref.tcl), one session: s0s {edge s0},
# offsets {dt ...}. Returns {edge {dt tcq ...}}, tcq "" where Q kept the
# old value.
proc fetsize::tau::at_offsets {path sub corner s0s offsets dir} {
    set S [::fetsize::spice::start $dir $corner [cards $path $sub $corner] tau_points]
    set out {}
    try {
        dict for {e s0} $s0s {
            foreach dt $offsets { dict lappend out $e $dt [run S $corner $e [expr {$s0 + $dt}]] }
        }
    } finally {
        ::fetsize::spice::stop S
    }
    return $out
}

# ---------------------------------------------------------------- subjects

# The subjects tau is measured on: the cell (cell), the kit-built bin
# beside it (kit): {path sub what} at a corner.
proc fetsize::tau::subject {name who corner} {
    switch -- $who {
        cell {
            lassign [netlist $name $corner] path what
            return [list $path $name $what]
        }
        kit {
            set st [::fetsize::views::kit::bin $name $corner]
            return [list [dict get $st path] [dict get $st subckt] \
                "R+C extraction of the kit's layout ([::fetsize::spice::corner $corner magic_ext])"]
        }
        default { ::fetsize::fail 0849 "tau subject '$who': cell or kit" }
    }
}

# Cache key: the netlist's elements (names stripped and sorted: Magic
# numbers them differently each run) and the code and data of the bench.
proc fetsize::tau::key {path corner} {
    set root $::fetsize::root
    set lines [lmap l [split [::fetsize::read_file $path] \n] {
        if {[string match {\**} $l] || $l eq ""} continue
        lrange $l 1 end
    }]
    set text [join [lsort $lines] \n]
    foreach f {tcl/tau.tcl tcl/spice.tcl tech/tdc_tau.tcl tech/corners.tcl} {
        append text [::fetsize::read_file [file join $root $f]]
    }
    append text [::fetsize::spice::models $corner] [ramp]
    return [format %08x [zlib crc32 $text]]
}

# tau of a cell (who: cell) or of its kit-built bin (kit) at each corner,
# cached in build/<name>/tau/<who>.<corner>.<key>.tau while the netlist and
# bench are unchanged (claimed first: a parallel test wanting the same
# waits for it, fetsize::cache_claim); the stale corners at once, a tclsh
# and an ngspice each (the corners are two). Returns {corner {what ..
# measure's dict}}.
proc fetsize::tau::figures {name who {corners ""}} {
    if {$corners eq ""} { set corners [::fetsize::corners 1] }
    set dir [::fetsize::build_dir $name tau]
    file mkdir $dir
    set jobs {}
    set files {}
    foreach corner $corners {
        lassign [subject $name $who $corner] path sub what
        set key [key $path $corner]
        set f [cache_file $name $who $corner]
        dict set files $corner $f
        if {![::fetsize::cache_claim $f]} continue
        lappend jobs $corner $f [child $name $who $corner $f $key]
    }
    foreach {corner f ch} $jobs {
        # the child's own words (its error) come down the pipe: read them
        # before the close, which only says how it ended
        set said [read $ch]
        set bad [catch {close $ch} msg]
        ::fetsize::cache_release $f
        if {$bad || ![file exists $f]} {
            ::fetsize::fail 0850 "tau of $name ($who) at $corner failed: [string trim "$said $msg"]"
        }
    }
    set out {}
    foreach corner $corners {
        dict set out $corner [::fetsize::read_file [dict get $files $corner]]
    }
    return $out
}

# The cache file of a subject's tau at a corner (it may not be there yet).
proc fetsize::tau::cache_file {name who corner} {
    lassign [subject $name $who $corner] path
    file join [::fetsize::build_dir $name tau] $who.$corner.[key $path $corner].tau
}

# One corner's tau in a child tclsh (its own ngspice), written to f.
proc fetsize::tau::child {name who corner f key} {
    set script [string map [list @TCL@ [file join $::fetsize::root tcl] @NAME@ $name @WHO@ $who \
                                @CORNER@ $corner @F@ $f @KEY@ $key @PID@ [pid]] {
        lappend auto_path @TCL@
        package require fetsize
        if {[catch {
            lassign [fetsize::tau::subject @NAME@ @WHO@ @CORNER@] path sub what
            set r [fetsize::tau::measure $path $sub @CORNER@ [fetsize::run_dir @NAME@ tau_@WHO@_@CORNER@_@PID@]]
            fetsize::write_file @F@ "[dict create key @KEY@ what $what {*}$r]\n"
        } msg]} { puts stderr $msg; exit 1 }
    }]
    return [open |[list [info nameofexecutable] << $script 2>@1] r]
}
