# The code gate and the code-to-period ring (tcl/codes.tcl).
# Gate, both sides, on made-up period lists (ps): strictly monotonic passes,
# a step of exactly zero or below zero fails; a step of DNL exactly at
# spec codes.dnl_lsb_max passes on each side, one 0.01 LSB past fails.
# Then, for every cell whose bench is a ring, its ring at the phase-1
# corners as the build stage ran it (02_cells/00_rebuild; read from
# build/ring_cache):
# monotonic over all codes, figures printed, every |DNL| within the spec
# (or past it while UNMET lists "<cell> codes.dnl_lsb_max"); a deliberate
# test bug, a layout copy with the labels T1 and T2 exchanged (the stages'
# bit 1 drives bit 2's unit and the reverse), fails the monotonicity gate at
# tt on a fixed list of codes, and nothing else counts as caught; the same
# copy with its R+C netlist cut short is judged a failure of the bench; the
# hand CDL and the LVS netlist in place of a copy's R+C netlist are refused
# by the ring bench's netlist comparison, and by the characteriser.
source [file join [file dirname [info script]] .. lib.tcl]

set lim [spec codes dnl_lsb_max]
check {[fetsize::codes::data monotonic] eq [spec codes monotonic]} "the gate's monotonicity is '[spec codes monotonic]' as spec"

# Periods from steps (ps): 16 codes, P15 = 100.
proc periods {steps} {
    set p [list [expr {100.0 + [tcl::mathop::+ {*}$steps]}]]
    foreach s $steps { lappend p [expr {[lindex $p end] - $s}] }
    return $p
}
proc flat {} { lrepeat 15 8.0 }              ;# LSB 8 ps, every step 8
# Two steps moved apart by d LSB each way; the LSB stays 8.
proc pair {i j d} {
    set s [flat]
    lset s $i [expr {8.0 * (1 + $d)}]
    lset s $j [expr {8.0 * (1 - $d)}]
    return [periods $s]
}
proc gate_verdict {want p what} {
    set bad [fetsize::codes::gate $p $::lim]
    if {$want eq "fail"} { caught $bad $what } else {
        check {$bad eq ""} "$what passes"
    }
}
gate_verdict pass [periods [flat]] "strictly monotonic, equal steps"
set s [flat]; lset s 7 0.0; lset s 8 16.0
check {[llength [fetsize::codes::monotonic_fails [periods $s]]] == 1} "caught: a step of exactly zero (code 7 -> 8) fails strict monotonicity"
set s [flat]; lset s 7 -0.01; lset s 8 16.01
check {[llength [fetsize::codes::monotonic_fails [periods $s]]] == 1} "caught: a step of -0.01 ps fails strict monotonicity"
set s [flat]; lset s 7 0.01; lset s 8 15.99
check {[fetsize::codes::monotonic_fails [periods $s]] eq ""} "a step of +0.01 ps keeps strict monotonicity"
gate_verdict pass [pair 3 11 $lim] "DNL +$lim (code 3 -> 4) and -$lim (code 11 -> 12), at the goal,"
gate_verdict fail [pair 3 11 [expr {$lim + 0.01}]] "DNL +[expr {$lim + 0.01}] and -[expr {$lim + 0.01}] LSB"
set s [flat]; lset s 3 [expr {8.0 * (1 + $lim + 0.01)}]; lset s 11 [expr {8.0 * (1 - $lim + 0.01)}]
gate_verdict fail [periods $s] "one step just past +$lim LSB, the others inside"
set s [flat]; lset s 3 [expr {8.0 * (1 + $lim - 0.01)}]; lset s 11 [expr {8.0 * (1 - $lim - 0.01)}]
gate_verdict fail [periods $s] "one step just past -$lim LSB, the others inside"
set p [pair 0 14 0.25]
check {abs([fetsize::codes::lsb $p] - 8.0) < 1e-12 && abs([fetsize::codes::margin $p] - 0.75) < 1e-12
       && abs([fetsize::codes::worst_dnl $p] - 0.25) < 1e-12} "LSB, margin and worst |DNL| of a known list"

# A figure not met yet is listed in UNMET, a line "<cell> <spec key>: ...".
proc unmet {cell key} {
    set f [file join $::root UNMET]
    if {![file exists $f]} { return 0 }
    foreach line [split [fetsize::read_file $f] \n] {
        if {[regexp "^\\s*[string map {. \\.} $cell]\\s+[string map {. \\.} $key]\\M" $line]} { return 1 }
    }
    return 0
}

# Bad use ends in a numbered error before any simulation.
set chain [lsearch -inline -not [lmap c [cells] {
    fetsize::extract::load_cell $c
    expr {[fetsize::score::kind [dict get [set ::${c}::cell] bench]] eq "chain" ? $c : ""}
}] ""]
if {$chain ne ""} {
    must_fail {FE-0480:*not a ring*} [list fetsize::codes::bench $chain] "the ring bench on $chain, whose bench is a chain"
}
# settings a ring cannot run with (a cell's bench made a ring in memory)
set c [lindex [cells] 0]
set keep [set ::${c}::cell]
dict set ::${c}::cell bench {kind ring}
foreach {k v code} {same_code false 0481 stages 5 0484 monotonic weak 0485} {
    set saved [fetsize::tech codes]
    dict set fetsize::tech codes $k $v
    set bad [catch {fetsize::codes::settings $c} msg]
    dict set fetsize::tech codes $saved
    check {$bad && [string match "FE-$code:*" $msg]} "tech codes $k $v: $msg"
}
check {[dict get [fetsize::codes::settings $c] stages] == [spec codes trim_bench stages]} "the tech data as it is passes"
set ::${c}::cell $keep

# The ring bench on a layout copy (dir) and its R+C netlist nl at corner,
# the product's settings, the listed codes only, judged: {caught <the
# monotonicity gate's first complaint>}, {passed <periods>}, or {failed
# <error>} when the bench could not run (the netlist refused, ngspice
# crashed, a code not measured).
proc ring_judge {cell dir nl corner codes rundir} {
    set s [fetsize::codes::settings $cell]
    if {[catch {
        set nets [list $corner [dict create $cell [fetsize::netlist::verify $cell $nl $dir] \
                                    start [fetsize::codes::start_netlist [dict get $s start] $corner]]]
        set got [fetsize::codes::periods_at $cell $nets $s $codes $rundir]
    } err]} { return [list failed $err] }
    set p [dict values [dict get $got $corner]]
    puts "  $corner periods (ps) of codes $codes: [lmap x $p {format %.2f [expr {$x * 1e12}]}]"
    set bad [fetsize::codes::monotonic_fails $p]
    if {[llength $bad]} { return [list caught [lindex $bad 0]] }
    return [list passed $p]
}

# ---- the cells with a ring bench ----
set rings [lmap c [cells] { if {![fetsize::codes::has_ring $c]} continue; set c }]
puts "cells with a ring bench: [expr {[llength $rings] ? $rings : {none}}]"

each_cell cell { if {$cell ni $rings} continue
    set dir [built $cell]
    set bits [dict get [fetsize::codes::settings $cell] bits]
    set t0 [clock seconds]
    set figs [fetsize::codes::bench $cell -dir $dir -rundir [fetsize::run_dir $cell codes_test]]
    puts "$cell ring bench in [expr {[clock seconds] - $t0}] s (corners at once):"
    foreach line [fetsize::codes::summary $figs] { puts "  $line" }
    dict for {corner f} $figs {
        check {[dict get $f seconds] eq "cached"} "$cell $corner: the build stage's ring, read (not run again)"
        puts "  $corner periods (ps): [lmap x [dict get $f periods] {format %.2f [expr {$x * 1e12}]}]"
        puts "  $corner DNL (LSB): [lmap x [dict get $f dnl] {format %.3f $x}]"
        check {[llength [dict get $f periods]] == (1 << [llength $bits])} "$cell $corner: all [expr {1 << [llength $bits]}] codes measured"
        set bad [fetsize::codes::monotonic_fails [dict get $f periods]]
        check {$bad eq ""} "$cell $corner: strictly monotonic over every code[expr {$bad eq {} ? {} : ": $bad"}]"
        set bad [fetsize::codes::dnl_fails [dict get $f periods] $lim]
        if {[unmet $cell codes.dnl_lsb_max]} {
            check {$bad ne ""} "$cell $corner: |DNL| past $lim LSB, as UNMET lists it (a met figure leaves UNMET): [lindex $bad 0]"
        } else {
            check {$bad eq ""} "$cell $corner: every |DNL| within $lim LSB[expr {$bad eq {} ? {} : ": $bad"}]"
        }
    }

    # Deliberate test bug: a copy of the built layout with the labels T1
    # and T2 exchanged, so the ring (the product's settings, unchanged)
    # drives bit 2's trim unit from bit 1 and bit 1's from bit 2; its R+C
    # netlist extracted from the copy and compared with the copy's layout.
    # The gate that must catch it: the monotonicity gate
    # (codes::monotonic_fails), a step not > 0, at the first corner, at a
    # fixed list of codes: 0 to 4, up to the first step the exchange
    # reverses (code 3 enables weights 1 + 4, code 4 weight 2).
    lassign [lrange $bits 1 2] T1 T2
    set c1 [lindex [fetsize::corners 1] 0]
    set fault_codes {0 1 2 3 4}
    set what "$cell $c1: trim bits 1 and 2 exchanged (the labels $T1 and $T2 of a layout copy)"
    set copy [damage_text $cell ${cell}_codes_fault [list " $T1\$" " TMP" " $T2\$" " $T1" " TMP\$" " $T2"]]
    fetsize::write_file [file join $copy BUG] "Deliberate test bug, made by tests/02_cells/21_codes.tcl: $what.\nThe gate that must catch it: the monotonicity gate (a step not > 0 among codes $fault_codes).\n"
    set nl [fetsize::extract::rc $cell $copy $c1]
    lassign [ring_judge $cell $copy $nl $c1 $fault_codes [fetsize::run_dir $cell codes_fault]] outcome detail
    if {$outcome ne "caught"} { error "not caught by the monotonicity gate: $what: $outcome: $detail" }
    puts "caught: $what fail the monotonicity gate (codes $fault_codes: $detail)"

    # The bench crashed: the same copy's R+C netlist with its .ends card
    # removed (the netlist comparison reads it, ngspice cannot): the judge
    # must call it a failure of the bench, not caught.
    set crash [damage_text $cell ${cell}_codes_crash [list " $T1\$" " TMP" " $T2\$" " $T1" " TMP\$" " $T2"]]
    fetsize::write_file [file join $crash BUG] "Deliberate test bug, made by tests/02_cells/21_codes.tcl: the copy of the bits-exchanged layout with its R+C netlist's .ends card removed.\nNo gate may call it caught: the ring bench must fail (ngspice cannot read the netlist).\n"
    set bad [file join $crash [file tail $nl]]
    fetsize::write_file $bad [regsub -all -nocase -line {^\.ends.*$} [fetsize::read_file $nl] {}]
    lassign [ring_judge $cell $crash $bad $c1 $fault_codes [fetsize::run_dir $cell codes_crash]] outcome detail
    regsub { \(see .*} $detail {} detail
    check {$outcome eq "failed"} "bench failure, not caught: $cell: the bits-exchanged copy's R+C netlist without its .ends card ($outcome: $detail)"

    # pre-layout and LVS netlists refused, by the ring bench (a copy of the
    # build folder whose R+C netlist is replaced by the hand CDL or by the
    # LVS netlist; the netlist comparison, FE-0492) and the characteriser
    foreach {kind f} [list cdl [file join $root cells $cell $cell.cdl] lvs [file join $dir $cell.lvs.spice]] {
        set d [damage_text $cell ${cell}_codes_refused_$kind {}]
        fetsize::write_file [file join $d BUG] "Deliberate test bug, made by tests/02_cells/21_codes.tcl: the R+C netlist at $c1 replaced by [file tail $f].\nThe gate that must catch it: the netlist comparison (FE-0492, not an R+C extracted netlist).\n"
        # written after the layout copy: a netlist older than its layout
        # would be extracted again
        fetsize::write_file [file join $d $cell.$c1.rc.spice] [fetsize::read_file $f]
        must_fail {FE-0492:*not an R+C extracted netlist*} {
            fetsize::codes::bench $cell -dir $d -corners $c1 -rundir [fetsize::run_dir $cell codes_refused]
        } "$cell: [file tail $f] in place of the R+C netlist, fed to the ring bench: refused by its netlist comparison (FE-0492)"
        must_fail {FE-0443:*not an R+C extracted netlist*} {
            fetsize::char::ports $f $cell
        } "$cell: [file tail $f] fed to the characteriser: refused (FE-0443)"
    }
}
