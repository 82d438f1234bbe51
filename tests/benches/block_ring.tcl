# The routed DCO block's ring, by the benches' own hand: the block's merged
# final GDS flattened and extracted by Magic with R and C (the corner's
# extract style from spec.yaml corners), the whole block simulated from its
# ports at a fixed list of codes, one ngspice session per corner; and the
# benches' own reader of the block's codes report. Shares no code with
# tcl/ (tcl/blockcodes.tcl, tcl/codes.tcl, tcl/extract.tcl): its own Magic
# script, deck, node lookup and parser. Needs bench.tcl loaded first.
#
# Each code: the code on the code bus, en low, a first clk rise (the flops
# take the code, the ring stops), en high, a second clk rise `wait` later
# (the ring starts); the period of the start gate's output is measured from
# rise skip+1 to rise skip+1+count after the second clk edge. The edges sit
# elsewhere than the report's run (clk1 0.2 ns, wait 4.5 ns) on purpose: a
# ring's period does not depend on when it started.

namespace eval bench {
    # tmax per corner: the report's own steps (a 10 ps bound moves the
    # block's periods at tt by +0.07 % against 5 ps, alike at every code;
    # ss's edges are about 1.7 times slower): two runs at one bound agree
    # far inside the period tolerance. Each code's wait after en
    # rises (the ring stops in half a period; 0.4 ns more for the flop's
    # clk->Q) and its window (half a period to the first rise, then skip +
    # count, and 2 ns for the clock tree and the flop: code 63 at ss came
    # 1.6 ns late on a window of 0.4 ns) follow the period the report
    # states for it, a fifth more: a report that states it far too short
    # leaves the measurement short, and the bench fails.
    variable block_ring {tmax {tt_025C_1v80 10e-12 ss_100C_1v60 15e-12} skip 1 count 1 clk1 0.2e-9 high 0.6e-9 edge 20e-12}
}

# Magic: GDS in, the top flattened (labels kept as <instance>/<label>),
# R+C extraction of the corner's style, one flat netlist out.
proc bench::block_extract {gds top corner dir} {
    file delete -force $dir
    file mkdir $dir
    set style [dict get [spec corners $corner] magic_ext]
    set tcl [join [list "gds readonly true" "gds rescale false" "gds read [file normalize $gds]" \
        "load $top" "flatten bench_$top" "load bench_$top" "select top cell" "extract style $style" \
        "extract do capacitance" "extract do coupling" "extract do resistance" "extract all" \
        "extresist tolerance 10" "extresist all" "ext2spice lvs" "ext2spice cthresh 0" \
        "ext2spice extresist on" "ext2spice -o bench_$top.spice" "puts BENCH-MAGIC-END" "quit -noprompt"] \n]
    spit [file join $dir extract.tcl] $tcl\n
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    # Magic's extractor sums and orders capacitances by address: run to run
    # the flat netlist came out labelled and summed otherwise (7,200 of
    # 11,500 cards), and code 63's period at ss moved 2499.5 -> 2504.3 ps.
    # Without address randomisation (setarch -R) and with a fixed
    # environment (env -i) a cell's extraction gave the same bytes run after
    # run in the same folder; the bench runs Magic so too. Where setarch -R
    # is refused the bench cannot repeat itself and stops.
    set magic [lindex [auto_execok magic] 0]
    if {$magic eq ""} { error "bench: magic not found" }
    set arch [exec uname -m]
    set run [list env -i PATH=[file dirname $magic]:/usr/bin:/bin PDK_ROOT=$::env(PDK_ROOT) PDK=sky130A HOME=/nonexistent]
    if {[catch {exec {*}$run setarch $arch -R true} why]} { error "bench: setarch -R refused ($why): Magic's extraction would not repeat" }
    set cwd [pwd]
    cd $dir
    catch {exec {*}$run setarch $arch -R $magic -dnull -noconsole -rcfile $rc extract.tcl </dev/null >extract.log 2>@1}
    cd $cwd
    set f [file join $dir bench_$top.spice]
    if {![string match *BENCH-MAGIC-END* [slurp [file join $dir extract.log]]] || ![file exists $f]} {
        error "bench: Magic did not extract $gds at $corner (see $dir/extract.log)"
    }
    return $f
}

# The start gate's output in the flat netlist: the one token that names
# the Y label of an instance of the start cell (any separator Magic puts
# between instance and label), not a node extresist split off it.
proc bench::block_ring_node {text start} {
    set hits {}
    foreach tok [regexp -all -inline {\S+} $text] {
        if {[string first $start $tok] >= 0 && [regexp {[/.]Y$} $tok] && ![regexp {\.n\d+$} $tok]} { dict set hits $tok 1 }
    }
    if {[dict size $hits] != 1} { error "bench: the start gate's output is [dict size $hits] nodes ([dict keys $hits])" }
    return [lindex [dict keys $hits] 0]
}

# The deck of a corner: the netlist with the ring node renamed to
# ringout (a name ngspice reads inside the instance, xb.ringout), the
# block on its ports, every listed code in turn (rep: code -> the
# reported period, s, which times its run).
proc bench::block_ring_deck {nltext top corner rep} {
    variable block_ring
    dict with block_ring {}
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set node [block_ring_node $nltext [spec codes trim_bench start]]
    set nltext [regsub -all "(^|\\s)[string map {. \\. [ \\[ ] \\] / /} $node](?=\\s|$)" $nltext {\1ringout}]
    # the top card on one line
    set nltext [regsub -all {\n\+} $nltext " "]
    # the flattened top, the netlist's one subcircuit
    if {[regexp -all -nocase -line {^\.subckt\s} $nltext] != 1 || ![regexp -nocase -line {^\.subckt\s+(\S+)\s+(.*)$} $nltext -> sub ports]} {
        error "bench: the flat netlist of $top is not one subcircuit"
    }
    set nets {}
    set bits 0
    foreach p $ports {
        if {[regexp {^code\[(\d+)\]$} $p -> i]} { lappend nets c$i; set bits [expr {max($bits, $i + 1)}]; continue }
        switch -- $p {
            clk { lappend nets ck } en { lappend nets en } clkout { lappend nets out }
            VDD - VPWR { lappend nets p } VSS - VGND { lappend nets 0 }
            default { error "bench: $top port $p is not one the bench drives" }
        }
    }
    set ten [expr {$clk1 + $high}]
    set out [list "* independent block ring: $top, $corner" [model_cards [dict get $c models]] \
        ".temp [dict get $c temp]" [string trim $nltext] "Vp p 0 $vdd" "Vck ck 0 0" \
        "Ven en 0 PWL(0 0 $ten 0 [expr {$ten + $edge}] $vdd)"]
    for {set i 0} {$i < $bits} {incr i} { lappend out "Vc$i c$i 0 0" }
    lappend out "Xb [join $nets] $sub" ".options klu" ".control" "set num_threads=1" "save xb.ringout"
    set v [expr {$vdd / 2}]
    dict for {code prep} $rep {
        for {set i 0} {$i < $bits} {incr i} { lappend out "alter vc$i dc = [expr {(($code >> $i) & 1) * $vdd}]" }
        set t2 [expr {$ten + $edge + 1.2 * (0.5 * $prep) + 0.4e-9}]
        set tstop [expr {$t2 + 1.2 * ($skip + $count + 0.5) * $prep + 2e-9}]
        lappend out "alter @vck\[pwl\] = \[ 0 0 $clk1 0 [expr {$clk1 + $edge}] $vdd [expr {$clk1 + $high}] $vdd [expr {$clk1 + $high + $edge}] 0 $t2 0 [expr {$t2 + $edge}] $vdd \]" \
            [format "tran %g %g 0 %g" [dict get $tmax $corner] $tstop [dict get $tmax $corner]] \
            "meas tran pr$code trig v(xb.ringout) val=$v rise=[expr {$skip + 1}] td=$t2 targ v(xb.ringout) val=$v rise=[expr {$skip + 1 + $count}] td=$t2" \
            "echo BENCH pr$code \$&pr$code" "destroy all"
    }
    lappend out "echo BENCH done 1" "quit" ".endc" ".end"
    return [join $out \n]\n
}

# The block's periods at the listed codes, each corner's session at once:
# corner -> code -> period (s). gds: the flow's merged final GDS; rep:
# corner -> code -> the reported period (s), which times each run.
proc bench::block_ring_run {gds top rep dir} {
    variable block_ring
    set hs {}
    foreach corner [corners] {
        set d [file join $dir $corner]
        set nl [block_extract $gds $top $corner $d]
        spit [file join $d .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        spit [file join $d ring.sp] [block_ring_deck [slurp $nl] $top $corner [dict get $rep $corner]]
        set cwd [pwd]
        cd $d
        lappend hs $corner $d [open |[list ngspice -b ring.sp >& ring.log] w]
        cd $cwd
    }
    set out {}
    foreach {corner d ch} $hs {
        catch {close $ch}
        set log [slurp [file join $d ring.log]]
        if {![regexp -line {^BENCH done 1} $log]} { error "bench: the block ring at $corner did not finish (see $d/ring.log)" }
        foreach code [dict keys [dict get $rep $corner]] {
            if {![regexp -line "^BENCH pr$code (\\S+)" $log -> p] || ![string is double -strict $p] || $p <= 0} {
                error "bench: the block ring at $corner: code $code not measured (see $d/ring.log)"
            }
            dict set out $corner $code [expr {$p / [dict get $block_ring count]}]
        }
    }
    return $out
}

# ---- the report's reader ------------------------------------------------------------

# A table of a markdown text whose header row matches pattern: its header
# cells and rows (cells trimmed).
proc bench::md_table {text pattern} {
    set lines [split $text \n]
    set i [lsearch -regexp $lines $pattern]
    if {$i < 0} { error "bench: the report has no table whose header matches '$pattern'" }
    # cells split at the bars that are not escaped (\| is a bar in a cell)
    set cells {apply {{l} { lmap c [lrange [split [string map {\\| \x01} $l] |] 1 end-1] { string trim [string map {\x01 |} $c] } }}}
    set head [{*}$cells [lindex $lines $i]]
    set rows {}
    foreach l [lrange $lines [expr {$i + 2}] end] {
        if {![string match |* $l]} break
        lappend rows [{*}$cells $l]
    }
    return [list $head $rows]
}

# The summary rows: corner -> {worst_dnl LSB monotonic 0|1}.
proc bench::block_summary {text} {
    lassign [md_table $text {^\| corner \| P0 }] head rows
    set iW [lsearch -glob $head {worst |DNL|*}]
    set iM [lsearch -exact $head monotonic]
    if {$iW < 0 || $iM < 0} { error "bench: the report's summary has no worst |DNL| or monotonic column" }
    set out {}
    foreach r $rows {
        set m [lindex $r $iM]
        if {$m ni {yes no}} { error "bench: the report's monotonic at [lindex $r 0] is '$m'" }
        dict set out [lindex $r 0] [dict create worst_dnl [num [lindex [lindex $r $iW] 0] "worst |DNL|"] monotonic [expr {$m eq "yes"}]]
    }
    return $out
}

# A number of the report, or a failure of the bench.
proc bench::num {s what} {
    if {![string is double -strict $s]} { error "bench: the report's $what is '$s', not a number" }
    return $s
}

# The block codes report: corner -> {period {code s} dnl {code LSB} lsb s
# worst_dnl LSB}: the per-code table (period, the DNL of the step from the
# code) and the summary's LSB and worst |DNL|.
proc bench::block_report {text} {
    lassign [md_table $text {^\| corner \| P0 }] head rows
    set out {}
    set iL [lsearch -glob $head {LSB*}]
    set iW [lsearch -glob $head {worst |DNL|*}]
    if {$iL < 0 || $iW < 0} { error "bench: the report's summary has no LSB or worst |DNL| column" }
    foreach r $rows {
        set corner [lindex $r 0]
        dict set out $corner lsb [expr {[num [lindex $r $iL] "LSB at $corner"] * 1e-12}]
        dict set out $corner worst_dnl [num [lindex [lindex $r $iW] 0] "worst |DNL| at $corner"]
    }
    lassign [md_table $text {^\| code \| period }] head rows
    dict for {corner -} $out {
        set ip [lsearch -exact $head "period $corner (ps)"]
        if {$ip < 0} { error "bench: the per-code table has no period column for $corner" }
        foreach r $rows {
            set code [lindex $r 0]
            dict set out $corner period $code [expr {[num [lindex $r $ip] "period of code $code at $corner"] * 1e-12}]
            set d [lindex $r [expr {$ip + 1}]]
            if {$d ne "-"} { dict set out $corner dnl $code [num $d "DNL of code $code at $corner"] }
        }
    }
    return $out
}

# ---- the gate ---------------------------------------------------------------------

# The report's text against the bench's periods (corner -> code -> s):
# each listed code's period within tolerances.tcl's period; the LSB
# from the end codes within lsb; the DNL of each step the list holds whole
# (k, k+1 both listed) within dnl; the report's worst |DNL| the greatest of
# its own per-step column and no less than any |DNL| the bench measured
# (less the dnl tolerance). Raises the gate's mismatch (judge::mismatch
# block_ring) naming each figure past its tolerance.
proc bench::block_ring_gate {text bench} {
    variable tol
    set rep [block_report $text]
    set bad {}
    dict for {corner codes} $bench {
        if {![dict exists $rep $corner]} { lappend bad "no figures at $corner"; continue }
        set r [dict get $rep $corner]
        dict with tol {}
        dict for {code p} $codes {
            if {![dict exists $r period $code]} { error "bench: the report has no period of code $code at $corner" }
            set q [dict get $r period $code]
            set lim [expr {max([dict get $period rel] * abs($p), [dict get $period abs])}]
            if {abs($q - $p) > $lim} {
                lappend bad [format "period of code %d at %s: report %.2f ps, bench %.2f ps (tolerance %.2f ps)" $code $corner [expr {$q * 1e12}] [expr {$p * 1e12}] [expr {$lim * 1e12}]]
            }
        }
        set ks [lsort -integer [dict keys $codes]]
        set n [expr {[dict size [dict get $r period]] - 1}]
        if {[lindex $ks 0] != 0 || [lindex $ks end] != $n} { error "bench: the code list must hold codes 0 and $n" }
        set q [expr {([dict get $codes 0] - [dict get $codes $n]) / double($n)}]
        set lim [expr {max([dict get $lsb rel] * $q, [dict get $lsb abs])}]
        if {abs([dict get $r lsb] - $q) > $lim} {
            lappend bad [format "LSB at %s: report %.3f ps, bench %.3f ps" $corner [expr {[dict get $r lsb] * 1e12}] [expr {$q * 1e12}]]
        }
        set worst_bench 0.0
        foreach k $ks {
            if {[incr k] ni $ks} continue
            set d [expr {([dict get $codes [expr {$k - 1}]] - [dict get $codes $k]) / $q - 1}]
            set worst_bench [expr {max($worst_bench, abs($d))}]
            set rd [dict get $r dnl [expr {$k - 1}]]
            if {abs($rd - $d) > [dict get $dnl abs]} {
                lappend bad [format "DNL of code %d at %s: report %+.3f, bench %+.3f LSB" [expr {$k - 1}] $corner $rd $d]
            }
        }
        set own [tcl::mathfunc::max {*}[lmap x [dict values [dict get $r dnl]] { expr {abs($x)} }]]
        set w [dict get $r worst_dnl]
        if {abs($w - $own) > 0.0015 || $w < $worst_bench - [dict get $dnl abs]} {
            lappend bad [format "worst |DNL| at %s: report %.3f, its own steps' greatest %.3f, the bench's greatest %.3f LSB" $corner $w $own $worst_bench]
        }
    }
    if {[llength $bad]} { judge::mismatch block_ring $bad }
}
