# Scoring candidates, on the R+C netlist of each corner, one ngspice
# session per corner (the corners at once), with the bench its cell's
# `bench` entry names:
#   chain (default): the cell in a three-stage chain (a copy of itself
#     drives it, it drives a copy of itself). Delay is the middle stage's
#     input-to-output 50 % delay, each edge; energy is its own supply's
#     energy per transition.
#   ring: the code-to-period ring of tcl/codes.tcl (trim cells).
#   line: the delay line of tcl/line.tcl (coarse delay units).
#   bins: the line of TDC bins of tcl/tdc.tcl (a delay element and its
#     sampling flop).
# The formulas of the score are in tech/tune.tcl.
#
# ---- A bench kind -----------------------------------------------------------
# Kind K lives in the namespace `kinds` maps it to (chain: fetsize::chain
# below; ring: fetsize::codes; line: fetsize::line; bins: fetsize::tdc) and gives the procs
# below. Several candidates of one cell share a deck per corner (a batch,
# tcl/batch.tcl); a candidate alone is the same deck with one candidate and
# the prefix "". Procs marked optional have the default given.
#
#   K::prepare cell dir corner -> path                          (optional)
#       The candidate's netlist at the corner from its layout dir/<cell>.mag,
#       checked as the bench needs. Default: its R+C extraction
#       (extract::rc). Runs in the candidate's worker, after its paint.
#   K::shared cell corner -> cards                              (optional)
#       SPICE cards once per deck, after the candidates' includes and
#       before their cards: sources that every candidate reads (an input
#       ramp, a code level: ideal sources, so sharing them couples
#       nothing), other cells' includes, options. Default: none.
#   K::cards cell sub netlist corner p -> cards
#       One candidate's circuit: instances of subcircuit `sub` from
#       `netlist` (the caller includes it; in a batch it is a copy with its
#       .subckt renamed <cell>_k<i>, so candidates do not clash: read the
#       pin order with score::pins netlist sub), the candidate's own
#       supplies (every figure measured on a source must be on one of its
#       own), loads and nodes. Every instance, source, element and node
#       name carries p: X${p}1, V${p}dut, ${p}n1 ("" alone, k0_ k1_ ...
#       in a batch; score::inst writes an instance line).
#   K::control cell corner ps -> lines
#       The .control lines for the candidates of prefixes ps (list, in
#       deck order): the transient(s), one shared by them all, and each
#       candidate's measures, reported as `echo FSR ${p}<name> $&${p}<name>`
#       (ngspice lower-cases vector names: use lower-case names). A shared
#       transient must leave each candidate's figures as they are alone
#       within 0.1 % (tests/02_cells/23_batch.tcl): bound its step (tmax)
#       so that no candidate's edges set the others' time points.
#   K::figures cell res p -> figures
#       One candidate's figures at the corner from the session's FSR dict
#       (score::strip res p: its keys without the prefix).
#   K::reject cell figs -> reasons                              (optional)
#       Why a simulated candidate is rejected ({corner figures} of every
#       phase-1 corner); empty: it is not. Default: never.
#   K::value cell figs area -> score (lower is better)
#   K::alone cell dir -> {corner figures}                       (optional)
#       A candidate alone (score::figures), when the kind runs it its own
#       way (the ring: its cached bench). Default: the deck above with the
#       one candidate, prefix "", one session per corner.
#
#   K::elmore cell netlist corner -> {tr tf ...}              (optional)
#   K::elmore_score cell est area -> score                    (optional)
#       A kind tcl/elmore.tcl does not know gives its own Elmore estimate
#       and the score terms it covers (the loop orders candidates by them).
#   K::text, K::columns, K::cells r corner                    (optional)
#       The tuning report's description of the bench, its columns after
#       the chain's (tr/tf, Elmore, E) and a row's cells at a corner.
#
# A new kind: its namespace in `kinds` below, and its entry in tech/tune.tcl
# `per_session` (how many candidates one ngspice session holds: a count,
# 0 for the whole batch, or {jobs n}; a kind it does not name: 0).

namespace eval fetsize::score {
    variable kinds {chain ::fetsize::chain ring ::fetsize::codes line ::fetsize::line bins ::fetsize::tdc}
}
namespace eval fetsize::chain {}

# The kind of a cell's bench entry: chain (the default) or as it names.
proc fetsize::score::kind {bench} {
    expr {[dict exists $bench kind] ? [dict get $bench kind] : "chain"}
}

# The namespace of a cell's bench kind.
proc fetsize::score::ns {cell} {
    ::fetsize::extract::load_cell $cell
    upvar #0 ::${cell}::cell geom
    variable kinds
    set k [kind [dict get $geom bench]]
    if {![dict exists $kinds $k]} {
        ::fetsize::fail 0703 "$cell: unknown bench kind '$k' ([join [dict keys $kinds] {, }])"
    }
    return [dict get $kinds $k]
}

# Call proc `what` of a cell's bench kind; an optional one that the kind
# lacks gives `default`.
proc fetsize::score::call {cell what args} {
    set ns [ns $cell]
    if {[info commands ${ns}::$what] ne ""} { return [${ns}::$what {*}$args] }
    switch -- $what {
        prepare { return [::fetsize::extract::rc {*}$args] }
        shared - reject { return {} }
    }
    ::fetsize::fail 0705 "$cell: its bench kind ([kind [dict get [set ::${cell}::cell] bench]]) has no ${ns}::$what (tcl/score.tcl lists what a kind gives)"
}

# A session's FSR dict reduced to the keys of prefix p, the prefix dropped.
proc fetsize::score::strip {res p} {
    if {$p eq ""} { return $res }
    set n [string length $p]
    set out [dict create]
    dict for {k v} $res {
        if {[string equal -length $n $k $p]} { dict set out [string range $k $n end] $v }
    }
    return $out
}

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

# Figures of a candidate painted in dir, alone: {corner figures}, one
# session per corner (the corners at once). A kind may run its own
# (K::alone cell dir: the ring's cached bench).
proc fetsize::score::figures {cell dir} {
    set ns [ns $cell]
    if {[info commands ${ns}::alone] ne ""} { return [${ns}::alone $cell $dir] }
    set corners [::fetsize::corners 1]
    set jobs {}
    foreach corner $corners {
        set nl [call $cell prepare $cell $dir $corner]
        lassign [::fetsize::batch::deck $cell $corner [list [dict create sub $cell netlist $nl p ""]]] ckt ctl
        lappend jobs [list $dir $corner $ckt $ctl score_$corner]
    }
    set figs [dict create]
    foreach corner $corners r [::fetsize::spice::parallel $jobs] {
        dict set figs $corner [call $cell figures $cell $r ""]
    }
    return $figs
}

# Why a simulated candidate is rejected (empty: it is not), by its kind.
proc fetsize::score::reject {cell figs} { call $cell reject $cell $figs }

# The score of a candidate from its per-corner figures and area (lower is
# better), by its bench kind.
proc fetsize::score::value {cell figs area} { call $cell value $cell $figs $area }

# The score's formula in words, for the tuning report (chain).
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

# ---- chain ----------------------------------------------------------------
# The input ramp, and the supply of the driving and the loading copy, are
# shared by every candidate of a deck; the middle stage (the one measured)
# has its own supply.

proc fetsize::chain::t1 {} { return 0.2e-9 }

proc fetsize::chain::shared {cell corner} {
    set t [::fetsize::tech tune]
    set vdd [::fetsize::spice::corner $corner vdd]
    set full [expr {[dict get $t ramp] / 0.6}]   ;# 0-100 % from the 20-80 % ramp
    set t1 [t1]
    set t2 [expr {$t1 + [dict get $t period] / 2}]
    return "VDD vdd 0 $vdd\nVIN a 0 PWL(0 0 $t1 0 [expr {$t1 + $full}] $vdd $t2 $vdd [expr {$t2 + $full}] 0)"
}

proc fetsize::chain::cards {cell sub netlist corner p} {
    upvar #0 ::${cell}::cell geom
    set bench [dict get $geom bench]
    set vdd [::fetsize::spice::corner $corner vdd]
    set order [::fetsize::score::pins $netlist $sub]
    set in  [dict get $bench in]
    set out [dict get $bench out]
    set hold {}
    dict for {pin v} [dict get $bench hold] { dict set hold $pin [expr {$v ? "vdd" : "0"}] }
    set c [dict get [::fetsize::tech tune] wire_cap]
    set ckt "V${p}DUT ${p}vdut 0 $vdd\n"
    set i 1
    foreach {a y s} [list a ${p}n1 vdd ${p}n1 ${p}n2 ${p}vdut ${p}n2 ${p}n3 vdd] {
        append ckt [::fetsize::score::inst X${p}$i $sub $order [dict merge $hold [dict create $in $a $out $y]] $s] \n
        append ckt "C${p}$i $y 0 $c\n"
        incr i
    }
    return [string trimright $ckt]
}

# One transient for every candidate (tech/tune.tcl tstep, also its largest
# step), then each one's middle-stage delays and supply energy.
proc fetsize::chain::control {cell corner ps} {
    set t [::fetsize::tech tune]
    set vdd [::fetsize::spice::corner $corner vdd]
    set h [expr {$vdd / 2.0}]
    set tstop [expr {[t1] + [dict get $t period]}]
    set dt [dict get $t tstep]
    # only what the measures read is kept: a deck of many saves less
    set ctl [list "save [join [lmap p $ps { list ${p}n1 ${p}n2 v${p}dut#branch }]]" "tran $dt $tstop 0 $dt"]
    foreach p $ps {
        lappend ctl "meas tran ${p}tr trig v(${p}n1) val=$h fall=1 targ v(${p}n2) val=$h rise=1" \
            "meas tran ${p}tf trig v(${p}n1) val=$h rise=1 targ v(${p}n2) val=$h fall=1" \
            "meas tran ${p}q integ i(v${p}dut) from=0 to=$tstop" \
            "let ${p}e = -${p}q * $vdd / 2" \
            "echo FSR ${p}tr \$&${p}tr" "echo FSR ${p}tf \$&${p}tf" "echo FSR ${p}e \$&${p}e"
    }
    return [join $ctl \n]
}

# tr tf (s), e (J per transition).
proc fetsize::chain::figures {cell res p} {
    set r [::fetsize::score::strip $res $p]
    set f [dict create]
    foreach k {tr tf e} {
        if {![dict exists $r $k]} { ::fetsize::fail 0706 "$cell chain bench: $p$k not measured" }
        dict set f $k [dict get $r $k]
    }
    return $f
}

# Geometric mean over corners of mean delay (ps) and energy (fJ), each to
# its weight, times area (um2) to its weight (tech/tune.tcl).
proc fetsize::chain::value {cell figs area} {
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
