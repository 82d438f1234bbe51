# The code-to-period figures of a routed DCO block (dco64): its ring taken
# from the flow's merged final GDS, every cell from its own layout there
# (the kit's cells as the flow merged them, the project's as the library
# built them), flattened and extracted by Magic with R and C in the
# corner's extract style (tech/corners.tcl magic_ext, as tcl/extract.tcl
# does for a cell), then simulated whole (flops, glue, clock tree and
# divider with it: the wiring and the neighbours are what this measures)
# in one ngspice session per corner over every code.
#
# Each code is one transient from the block's own ports: the code on
# code[], a first rising clk registers it with en low (the ring stops and
# settles), en rises, a second clk edge starts the ring; its start gate's
# output (the node the cell-level trim ring measures, tcl/codes.tcl) is
# read over whole periods after the start as the trim ring is (tech/codes.tcl
# block_ring: settle, measure). Figures per corner: the period of each
# code, LSB = (P0 - Plast) / (n - 1), the DNL of each step and the INL of
# each code (end points fitted), the monotonic margin (each step / LSB)
# and at the coarse boundaries (the steps from a fine code's last to the
# next coarse code's first). Beside them the cell-level figures: the trim
# ring's periods (tcl/codes.tcl, the build's cached run) and the coarse
# unit's step (tcl/line.tcl), so that what the block's wiring adds shows
# per code. The report is blocks/<block>/<block>.codes.md with a PNG plot.

namespace eval fetsize::blockcodes {}

proc fetsize::blockcodes::data {args} { dict get [::fetsize::tech codes] block_ring {*}$args }

# The block's ring: its code width and the start gate (spec.yaml blocks:
# <block>.codes; tech/codes.tcl start).
proc fetsize::blockcodes::shape {block} {
    set codes [::fetsize::blockcodes::spec_codes $block]
    set bits [expr {int(round(log($codes) / log(2)))}]
    if {(1 << $bits) != $codes} { ::fetsize::fail 0670 "$block: $codes codes is not a power of two" }
    return [dict create codes $codes bits $bits fine [llength [::fetsize::codes::data bits]] \
                start [::fetsize::codes::data start]]
}

# The block's code count from tech/codes.tcl's block_ring entry (the
# spec.yaml blocks value, which tests/00_format/03_tech.tcl compares).
proc fetsize::blockcodes::spec_codes {block} {
    if {![dict exists [data blocks] $block]} {
        ::fetsize::fail 0671 "$block has no ring to report (tech/codes.tcl block_ring blocks: [join [dict keys [data blocks]] {, }])"
    }
    return [dict get [data blocks] $block]
}

# ---- extraction ---------------------------------------------------------------

# Magic on the merged GDS: the top cell flattened (each cell's labels kept
# under its instance's name, so the start gate's pins are found by name),
# extracted with R and C in the corner's style into dir/<top>.<corner>.rc.spice.
proc fetsize::blockcodes::extract {gds top corner dir} {
    file mkdir $dir
    set flat ${top}_flat
    set s "gds readonly true\ngds rescale false\ngds read [file normalize $gds]\n"
    append s "load $top\nflatten $flat\nload $flat\n[::fetsize::extract::rc_script $top $corner]"
    ::fetsize::magic $dir $s extract_$corner.log
    set f [file join $dir $top.$corner.rc.spice]
    if {![file exists $f]} { ::fetsize::fail 0672 "Magic wrote no $f (see [file join $dir extract_$corner.log])" }
    ::fetsize::write_file $f [::fetsize::extract::canonical [::fetsize::read_file $f]]
    return $f
}

# The flat netlist's top subcircuit: {name pins} (its continuation lines
# joined).
proc fetsize::blockcodes::top_of {nl} {
    set lines [split [::fetsize::read_file $nl] \n]
    set i [lsearch -regexp $lines {(?i)^\.subckt\s}]
    if {$i < 0} { ::fetsize::fail 0673 "$nl has no .subckt" }
    set card [lindex $lines $i]
    foreach l [lrange $lines $i+1 end] {
        if {![string match +* $l]} break
        append card " [string range $l 1 end]"
    }
    return [list [lindex $card 1] [lrange $card 2 end]]
}

# The node of the start gate's output in the flat netlist: the label
# <inst>/<out> of the one instance of the start cell (Magic names a net
# after a label on it; extresist keeps that name on the node at the label).
proc fetsize::blockcodes::ring_node {nl start} {
    set out [dict get [dict get [set ::${start}::cell] bench] out]
    set t [::fetsize::read_file $nl]
    set names [lsort -unique [regexp -all -inline "\[^\\s\]*${start}\[^\\s/.\]*\[/.\]$out\\M" $t]]
    set names [lmap n $names { if {[regexp {[#.]n\d+$} $n]} continue; set n }]
    if {[llength $names] != 1} {
        ::fetsize::fail 0674 "$nl: the start gate's output ($start $out) is [expr {[llength $names] ? "each of [join $names {, }]" : "no node"}], not one node"
    }
    return [lindex $names 0]
}

# The netlist with the ring node as one more port of the top subcircuit
# (its card written on one line, the node last).
proc fetsize::blockcodes::with_port {nl node path} {
    lassign [top_of $nl] top pins
    set out {}
    set skip 0
    foreach l [split [::fetsize::read_file $nl] \n] {
        if {$skip && [string match +* $l]} continue
        set skip 0
        if {[regexp -nocase "^\\.subckt\\s+$top\\s" $l]} {
            set l ".subckt $top [join $pins] $node"
            set skip 1
        }
        lappend out $l
    }
    ::fetsize::write_file $path [join $out \n]
    return $path
}

# ---- the session --------------------------------------------------------------

# The circuit: the block on its ports (pins: the top subcircuit's, the
# ring node last, on r0), the supplies, the code bits on b0.., clk with two rising edges (t_clk1: the code in with en low; t_clk1
# + wait: en in, the ring starts), en rising between them.
proc fetsize::blockcodes::circuit {nl top pins vdd bits} {
    set e [::fetsize::codes::data edge]
    set t1 [data t_clk1]
    set w [data clk_high]
    set t2 [expr {$t1 + [data wait]}]
    set ten [expr {$t1 + $w}]
    # the second edge moves with each code (control)
    # KLU, and bypass: the static flops and glue are left out of the
    # Newton iterations where nothing moves (11 % faster, code 63 at tt
    # within 0.005 %)
    set ckt [list ".include $nl" ".options noinit klu bypass=1" "VPWR vpwr 0 $vdd" \
                 "VCLK clk 0 PWL(0 0 $t1 0 [expr {$t1 + $e}] $vdd [expr {$t1 + $w}] $vdd [expr {$t1 + $w + $e}] 0 $t2 0 [expr {$t2 + $e}] $vdd)" \
                 "VEN en 0 PWL(0 0 $ten 0 [expr {$ten + $e}] $vdd)"]
    for {set i 0} {$i < $bits} {incr i} { lappend ckt "VB$i b$i 0 0" }
    # the supplies by the nets the platform's grid ties the cells' rails to
    set pwr [::fetsize::block::supply VPWR]
    set gnd [::fetsize::block::supply VGND]
    set nets {}
    foreach p [lrange $pins 0 end-1] {
        if {[regexp {^code\[(\d+)\]$} $p -> i]} { lappend nets b$i; continue }
        if {$p eq $pwr} { lappend nets vpwr; continue }
        if {$p eq $gnd} { lappend nets 0; continue }
        if {$p ni {clk en clkout}} {
            ::fetsize::fail 0675 "$top: port $p is none of clk, en, code\[\], clkout and the supplies $pwr, $gnd"
        }
        lappend nets $p
    }
    lappend nets r0
    lappend ckt "XB [join $nets] $top"
    return [join $ckt \n]
}

# The control lines: every code, slowest (0) first, one transient each;
# FSR p<k> (s). Code 0 waits `wait` between the clk edges and runs from
# tstop0, twice as long until its periods are in. Every later code is
# timed by the code before it (the period falls with the code, and rises
# a little at most across a coarse boundary): the wait wait_frac of its
# period plus wait_add (the ring stops in half a period after en_q
# falls), the transient until settle + measure + 1 of its periods past
# the second edge (the ring's first rise comes half a period after the
# start, which the flops' clk->Q and the clock tree delay), times
# tstop_margin; twice as long once if its periods are not in.
proc fetsize::blockcodes::control {corner vdd bits codes} {
    set h [expr {$vdd / 2.0}]
    set S [data settle]
    set M [data measure]
    set dt [dict get [data tstep] $corner]
    set e [::fetsize::codes::data edge]
    set t1 [data t_clk1]
    set w [data clk_high]
    set head [list 0 0 $t1 0 [expr {$t1 + $e}] $vdd [expr {$t1 + $w}] $vdd [expr {$t1 + $w + $e}] 0]
    set L [list "save r0"]
    foreach k $codes {
        for {set i 0} {$i < $bits} {incr i} {
            lappend L "alter vb$i dc = [expr {($k >> $i) & 1 ? $vdd : 0}]"
        }
        set meas [list "let tb$k = 0" "meas tran ta$k when v(r0)=$h rise=[expr {$S + 1}] td=\$&t2" \
                      "meas tran tb$k when v(r0)=$h rise=[expr {$S + $M + 1}] td=\$&t2"]
        if {$k == [lindex $codes 0]} {
            lappend L "let t2 = [expr {$t1 + [data wait]}]" \
                "alter @vclk\[pwl\] = \[ [join $head] \$&t2 0 [expr {$t1 + [data wait] + $e}] $vdd \]" \
                "let tfirst = [data tstop0]" "let tries = 0" "while tries < [data tstop_tries]" \
                "tran $dt \$&tfirst 0 $dt" {*}$meas "if tb$k > 0" "break" "end" \
                "let tfirst = tfirst * 2" "let tries = tries + 1" "end"
        } else {
            lappend L "let pp = \$pprev" "let t2 = $t1 + [data wait_frac] * pp + [data wait_add]" \
                "if t2 < [expr {$t1 + $w + 2 * $e}]" "let t2 = [expr {$t1 + $w + 2 * $e}]" "end" \
                "let t2e = t2 + $e" \
                "let tst = t2 + [expr {$S + $M + 1}] * pp * [data tstop_margin]" \
                "alter @vclk\[pwl\] = \[ [join $head] \$&t2 0 \$&t2e $vdd \]" \
                "let tries = 0" "while tries < 2" "tran $dt \$&tst 0 $dt" {*}$meas "if tb$k > 0" "break" "end" \
                "let tst = tst * 2" "let tries = tries + 1" "end"
        }
        lappend L "let p$k = (tb$k - ta$k) / $M" "set pprev = \$&p$k" \
            "if tb$k > 0" "echo FSR p$k \$&p$k" "echo FSR w$k \$&t2" "end" "destroy all"
    }
    return [join $L \n]
}

# ---- figures ------------------------------------------------------------------

# The figures of one corner from its periods (s, code 0 first) and the
# fine code count: periods, lsb, steps, dnl (per step k -> k+1), inl (per
# code: (P0 - Pk) / LSB - k, end points fitted), margins (each step / LSB),
# margin (the least) and margin_at, coarse ({code margin}: the step into
# each coarse code's first fine code), worst_dnl and dnl_at, worst_inl,
# monotonic.
proc fetsize::blockcodes::figures {periods fine} {
    set q [::fetsize::codes::lsb $periods]
    set steps [::fetsize::codes::steps $periods]
    set margins [lmap s $steps { expr {$s / $q} }]
    set dnl [lmap m $margins { expr {$m - 1} }]
    set p0 [lindex $periods 0]
    set k -1
    set inl [lmap p $periods { expr {($p0 - $p) / $q - [incr k]} }]
    set coarse {}
    for {set b $fine} {$b < [llength $periods]} {incr b $fine} {
        lappend coarse $b [lindex $margins $b-1]
    }
    set absd [lmap d $dnl { expr {abs($d)} }]
    set wd [::tcl::mathfunc::max {*}$absd]
    set m [::tcl::mathfunc::min {*}$margins]
    return [dict create periods $periods lsb $q steps $steps dnl $dnl inl $inl margins $margins \
                margin $m margin_at [lsearch -exact $margins $m] coarse $coarse \
                worst_dnl $wd dnl_at [lsearch -exact $absd $wd] \
                worst_inl [::tcl::mathfunc::max {*}[lmap x $inl { expr {abs($x)} }]] \
                monotonic [expr {![llength [::fetsize::codes::monotonic_fails $periods]]}]]
}

# The cell-level figures per corner: the trim ring's periods (the build's
# ring run, tcl/codes.tcl), the coarse unit's step S = crossings x unit
# delay (the line bench, tcl/line.tcl), and per block code k = fine x c + f
# the cell-level period P_trim(f) + (coarse - 1 - c) x S: the trim ring
# with the coarse units the code folds out of the line added at their
# bench delay (the unit that turns the edge back, the wiring and the
# block's loads are what the block adds to it).
proc fetsize::blockcodes::cell_level {shape} {
    set trim [::fetsize::line::data trim]
    set unit [lindex [lmap c [::fetsize::cells] {
        ::fetsize::extract::load_cell $c
        if {[::fetsize::score::kind [dict get [set ::${c}::cell] bench]] ne "line"} continue
        set c
    }] 0]
    if {$unit eq ""} { ::fetsize::fail 0676 "no coarse unit (a cell with the line bench) in the library" }
    set ring [::fetsize::codes::bench $trim]
    set line [::fetsize::score::figures $unit [::fetsize::build_dir $unit]]
    set fine [dict get $shape fine]
    set nc [expr {[dict get $shape codes] / (1 << $fine)}]
    set out [dict create trim $trim unit $unit]
    dict for {corner f} $ring {
        set S [expr {[::fetsize::line::data crossings] * [dict get $line $corner unit]}]
        set tp [dict get $f periods]
        set per {}
        for {set k 0} {$k < [dict get $shape codes]} {incr k} {
            set c [expr {$k >> $fine}]
            lappend per [expr {[lindex $tp [expr {$k & ((1 << $fine) - 1)}]] + ($nc - 1 - $c) * $S}]
        }
        dict set out $corner [dict create trim_periods $tp trim_lsb [dict get $f lsb] unit [dict get $line $corner unit] \
                                  step $S periods $per]
    }
    return $out
}

# ---- the run ------------------------------------------------------------------

# The block's code-to-period figures at the phase-1 corners (or those
# given): the main run of the block flow (run when stale: its final GDS),
# one extraction and one ngspice session per corner, the corners at once.
# Returns {corner {figures... seconds s netlist path}}.
proc fetsize::blockcodes::run {block {corners ""}} {
    set shape [shape $block]
    if {$corners eq ""} { set corners [::fetsize::corners 1] }
    set r [::fetsize::block::ensure $block]
    if {![dict exists $r gds] || ![file exists [dict get $r gds]]} {
        ::fetsize::fail 0677 "$block: the flow made no final GDS: [join [dict get $r fails] {; }]"
    }
    set c [::fetsize::block::config $block]
    set top [dict get $c DESIGN_NAME]
    set start [dict get $shape start]
    ::fetsize::extract::load_cell $start
    set dir [::fetsize::build_dir blocks $block codes]
    file delete -force $dir
    set hs {}
    foreach corner $corners {
        set d [file join $dir $corner]
        set nl [extract [dict get $r gds] $top $corner $d]
        set node [ring_node $nl $start]
        lassign [top_of $nl] name pins
        set nl2 [with_port $nl $node [file join $d $top.$corner.ring.spice]]
        set vdd [::fetsize::spice::corner $corner vdd]
        set codes {}
        for {set k 0} {$k < [dict get $shape codes]} {incr k} { lappend codes $k }
        lappend hs $corner $nl [clock seconds] [::fetsize::spice::launch $d $corner [circuit $nl2 $name [concat $pins [list $node]] $vdd [dict get $shape bits]] \
                                   [control $corner $vdd [dict get $shape bits] $codes] codes]
    }
    set out {}
    foreach {corner nl t0 h} $hs {
        set res [::fetsize::spice::collect $h]
        set per {}
        for {set k 0} {$k < [dict get $shape codes]} {incr k} {
            if {![dict exists $res p$k]} {
                ::fetsize::fail 0678 "$block at $corner: code $k not measured (no [expr {[data settle] + [data measure] + 1}] rises of the start gate's output; see [dict get $h dir])"
            }
            lappend per [dict get $res p$k]
        }
        # the stopped ring settles in half a period after en_q falls: each
        # code's wait after en rose must hold its own half period
        for {set k 0} {$k < [dict get $shape codes]} {incr k} {
            set spare [expr {[dict get $res w$k] - [data t_clk1] - [data clk_high]}]
            if {[lindex $per $k] / 2 > $spare} {
                ::fetsize::fail 0679 "$block at $corner: code $k's half period [format %.0f [expr {[lindex $per $k] / 2 * 1e12}]] ps exceeds its wait after en rose ([format %.0f [expr {$spare * 1e12}]] ps; tech/codes.tcl block_ring wait, wait_frac, wait_add)"
            }
        }
        set f [figures $per [expr {1 << [dict get $shape fine]}]]
        dict set f seconds [expr {[file mtime [file join [dict get $h dir] codes.log]] - $t0}]
        dict set f netlist $nl
        dict set out $corner $f
    }
    return $out
}

# ---- the report ---------------------------------------------------------------

# The commit and date a report names: the clone's HEAD (with "+ local
# changes" when its tree differs), or "no git".
proc fetsize::blockcodes::provenance {} {
    set root $::fetsize::root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} { return [list "no git" [clock format [clock seconds] -format %Y-%m-%d -gmt 1]] }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} st] && [string trim $st] ne ""} {
        append head " + local changes"
    }
    return [list $head [clock format [clock seconds] -format %Y-%m-%d -gmt 1]]
}

proc fetsize::blockcodes::ps {x} { format %.1f [expr {$x * 1e12}] }

# The report: how it was made, the figures per corner, the cell-level
# figures, per code both corners and the block against the cell level,
# the goals, the plot.
proc fetsize::blockcodes::report {block figs cells plot} {
    set shape [shape $block]
    set n [dict get $shape codes]
    set fine [expr {1 << [dict get $shape fine]}]
    set lim [::fetsize::codes::data dnl_lsb_max]
    lassign [provenance] commit date
    set corners [dict keys $figs]
    set s "# $block: code to period after routing\n\n"
    append s "Made by `make block-report BLOCK=$block` (`tclsh tcl/main.tcl blockreport -block $block`, "
    append s "tcl/blockcodes.tcl) at commit $commit on $date, corners [join $corners {, }]. The block's ring is taken "
    append s "from the flow's merged final GDS (`make block BLOCK=$block`, its main run): flattened and extracted by "
    append s "Magic with R and C in each corner's extract style (tech/corners.tcl), every cell from its own layout "
    append s "in the GDS (the kit's cells as the flow merged them, the library's as `make lib` built them), and "
    append s "simulated whole (flops, glue, clock tree, divider) from its ports, one ngspice session per corner over "
    append s "all $n codes. Each code is one transient: the code on code\[\], a rising clk with en low (the ring "
    append s "stops), en high, a second rising clk [expr {[data wait] * 1e9}] ns after the first (the ring starts); "
    append s "the period is read on the start gate's output ([dict get $shape start] Y, the node the trim ring bench "
    append s "reads) over [data measure] whole period(s) after [data settle] skipped, time step at most "
    append s "[join [lmap {c t} [data tstep] { format "%.0f ps at %s" [expr {$t * 1e12}] $c }] {, }] (tech/codes.tcl block_ring). LSB = (P0 - P[expr {$n - 1}]) / [expr {$n - 1}]; "
    append s "DNL of the step k -> k+1 = step / LSB - 1; INL of code k = (P0 - Pk) / LSB - k (end points fitted); "
    append s "the monotonic margin of a step = step / LSB (> 0: monotonic).\n\n"
    append s "| corner | P0 (ps) | P[expr {$n - 1}] (ps) | LSB (ps) | worst \\|DNL\\| (LSB) | worst \\|INL\\| (LSB) | least margin (LSB) | margin at the coarse boundaries (LSB) | monotonic | session (s) |\n"
    append s "|[string repeat { --- |} 10]\n"
    dict for {corner f} $figs {
        set p [dict get $f periods]
        set b [join [lmap {k m} [dict get $f coarse] { format "%d->%d %.3f" [expr {$k - 1}] $k $m }] ", "]
        append s [format "| %s | %s | %s | %.2f | %.3f (%d->%d) | %.3f | %.3f (%d->%d) | %s | %s | %s |\n" $corner \
            [ps [lindex $p 0]] [ps [lindex $p end]] [expr {[dict get $f lsb] * 1e12}] \
            [dict get $f worst_dnl] [dict get $f dnl_at] [expr {[dict get $f dnl_at] + 1}] [dict get $f worst_inl] \
            [dict get $f margin] [dict get $f margin_at] [expr {[dict get $f margin_at] + 1}] $b \
            [expr {[dict get $f monotonic] ? "yes" : "no"}] [dict get $f seconds]]
    }
    append s "\nThe cell-level figures beside them: [dict get $cells trim]'s trim ring (its start gate and four stages "
    append s "at one code, R+C, tcl/codes.tcl: the build's run) and [dict get $cells unit]'s coarse step S = "
    append s "[::fetsize::line::data crossings] x its unit delay (the line bench, tcl/line.tcl). The cell-level period of "
    append s "code k = $fine c + f is P_trim(f) + ([expr {$n / $fine}] - 1 - c) x S; the block adds the unit that turns "
    append s "the edge back, the wiring, the divider's load and the neighbours.\n\n"
    append s "| corner | trim ring P0 .. P[expr {$fine - 1}] (ps) | trim LSB (ps) | unit delay (ps) | coarse step S (ps) | S / trim LSB |\n"
    append s "|[string repeat { --- |} 6]\n"
    foreach corner $corners {
        set c [dict get $cells $corner]
        append s [format "| %s | %s | %.2f | %.1f | %.1f | %.2f |\n" $corner \
            [join [lmap p [dict get $c trim_periods] { ps $p }] " "] [expr {[dict get $c trim_lsb] * 1e12}] \
            [expr {[dict get $c unit] * 1e12}] [expr {[dict get $c step] * 1e12}] [expr {[dict get $c step] / [dict get $c trim_lsb]}]]
    }
    set head "| code |"
    set rule "| --- |"
    foreach corner $corners {
        append head " period $corner (ps) | DNL | INL | margin | cell level (ps) | block - cell (ps) |"
        append rule [string repeat { --- |} 6]
    }
    append s "\nPer code (DNL and margin of the step from the code to the next, INL of the code; LSB units):\n\n$head\n$rule\n"
    for {set k 0} {$k < $n} {incr k} {
        append s "| $k |"
        foreach corner $corners {
            set f [dict get $figs $corner]
            set p [lindex [dict get $f periods] $k]
            set cl [lindex [dict get $cells $corner periods] $k]
            # the last code has no step from it
            set d -
            set m -
            if {$k < $n - 1} {
                set d [format %+.3f [lindex [dict get $f dnl] $k]]
                set m [format %.3f [lindex [dict get $f margins] $k]]
            }
            append s [format " %s | %s | %+.3f | %s | %s | %+.1f |" [ps $p] $d [lindex [dict get $f inl] $k] $m [ps $cl] [expr {($p - $cl) * 1e12}]]
        }
        append s "\n"
    }
    append s "\nGoals (spec.yaml codes): strictly monotonic at every corner, |DNL| at most $lim LSB. "
    set miss {}
    dict for {corner f} $figs {
        if {![dict get $f monotonic]} { lappend miss [format "not monotonic at %s (least margin %.3f LSB at %d->%d)" $corner [dict get $f margin] [dict get $f margin_at] [expr {[dict get $f margin_at] + 1}]] }
        if {[dict get $f worst_dnl] > $lim} { lappend miss [format "worst |DNL| at %s %.3f LSB (%d->%d)" $corner [dict get $f worst_dnl] [dict get $f dnl_at] [expr {[dict get $f dnl_at] + 1}]] }
    }
    append s [expr {[llength $miss] ? "Not met: [join $miss {; }] (UNMET).\n" : "Both met at every corner.\n"}]
    append s "\n!\[period against code\]([file tail $plot])\n"
    return $s
}

# The plot (PNG, gnuplot's pngcairo, as the datasheets' period plots):
# the block's period against code at each corner, solid, the cell-level
# period dashed.
proc fetsize::blockcodes::plot {block figs cells path} {
    set dir [::fetsize::build_dir blocks $block plot]
    file mkdir $dir
    set plots {}
    dict for {corner f} $figs {
        set d [file join $dir $corner.dat]
        set k -1
        ::fetsize::write_file $d "[join [lmap p [dict get $f periods] c [dict get $cells $corner periods] { format "%d %.6f %.6f" [incr k] [expr {$p * 1e9}] [expr {$c * 1e9}] }] \n]\n"
        lappend plots "'$d' using 1:2 with linespoints lw 2 pt 7 ps 0.5 title '$block $corner'" \
            "'$d' using 1:3 with lines dashtype 2 lw 1 title 'cell level $corner'"
    }
    set n [llength [dict get [lindex [dict values $figs] 0] periods]]
    set gp [list "set terminal pngcairo noenhanced size 720,420 font ',10'" "set output '[file normalize $path]'" \
                "set title '$block after routing: ring period against code (R+C from the merged GDS)'" \
                "set xlabel 'code'" "set ylabel 'period (ns)'" "set grid" "set xtics 8" \
                "set xrange \[-0.5:[expr {$n - 0.5}]\]" "set key top right" "plot [join $plots {, }]"]
    ::fetsize::write_file [file join $dir period.gp] [join $gp \n]
    exec gnuplot [file join $dir period.gp] 2>@1
    return $path
}

# Run, then write blocks/<block>/<block>.codes.md and <block>.period.png.
proc fetsize::blockcodes::write {block {corners ""}} {
    set cells [cell_level [shape $block]]
    set figs [run $block $corners]
    ::fetsize::write_file [::fetsize::build_dir blocks $block codes figures.tcl] "[list $figs $cells]\n"
    set d [::fetsize::block::dir $block]
    set png [plot $block $figs $cells [file join $d $block.period.png]]
    set md [file join $d $block.codes.md]
    ::fetsize::write_file $md [report $block $figs $cells $png]
    return [list $md $png $figs]
}

# One line per corner.
proc fetsize::blockcodes::summary {figs} {
    set out {}
    dict for {corner f} $figs {
        set p [dict get $f periods]
        lappend out [format "%s: P0 %s ps, P%d %s ps, LSB %.2f ps, worst |DNL| %.3f, worst |INL| %.3f, margin %.3f, monotonic %s (%s s)" \
            $corner [ps [lindex $p 0]] [expr {[llength $p] - 1}] [ps [lindex $p end]] [expr {[dict get $f lsb] * 1e12}] \
            [dict get $f worst_dnl] [dict get $f worst_inl] [dict get $f margin] [dict get $f monotonic] [dict get $f seconds]]
    }
    return $out
}

namespace eval fetsize::cmd {}

proc fetsize::cmd::blockreport {args} {
    set o [::fetsize::parse_args blockreport {-block !required} $args]
    lassign [::fetsize::blockcodes::write [dict get $o block]] md png figs
    foreach l [::fetsize::blockcodes::summary $figs] { puts "[dict get $o block]: $l" }
    puts "wrote $md and $png"
}
