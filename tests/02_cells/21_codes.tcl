# The code gate and the code-to-period ring (tcl/codes.tcl).
# Gate, both sides, on made-up period lists (ps): strictly monotonic passes,
# a step of exactly zero or below zero fails; a step of DNL exactly at
# spec codes.dnl_lsb_max passes on each side, one 0.01 LSB past fails.
# Then, for every cell whose bench is a ring, its ring at the phase-1
# corners as the build stage ran it (02_cells/00_rebuild; read from
# build/ring_cache):
# monotonic over all codes, figures printed, every |DNL| within the spec
# (or past it while UNMET lists "<cell> codes.dnl_lsb_max"); the
# planted fault (the stages' T1 driven by bit 2 and T2 by bit 1) fails the
# monotonicity gate at tt on a fixed list of codes; the hand CDL and the LVS netlist fed to the ring bench
# and to the characteriser are refused by the netlist comparison.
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

    # planted fault: T1 driven by bit 2 and T2 by bit 1, at the first
    # corner, at a fixed list of codes: 0 to 4, up to the first step the
    # exchange reverses (code 3 enables weights 1 + 4, code 4 weight 2);
    # the gate is the one above, on those codes' periods
    set swapped [lreplace $bits 1 2 [lindex $bits 2] [lindex $bits 1]]
    set c1 [lindex [fetsize::corners 1] 0]
    set s [dict merge [fetsize::codes::settings $cell] [list bits $swapped]]
    set nets [list $c1 [dict create $cell [fetsize::netlist::verify $cell [file join $dir $cell.$c1.rc.spice] $dir] \
                            start [fetsize::codes::start_netlist [dict get $s start] $c1]]]
    set fault_codes {0 1 2 3 4}
    set got [fetsize::codes::periods_at $cell $nets $s $fault_codes [fetsize::run_dir $cell codes_fault]]
    dict for {corner r} $got {
        set p [dict values $r]
        puts "  fault: $corner periods (ps) of codes $fault_codes: [lmap x $p {format %.2f [expr {$x * 1e12}]}]"
        caught [fetsize::codes::monotonic_fails $p] \
            "$cell $corner: trim bits 1 and 2 exchanged fail the monotonicity gate (codes $fault_codes)"
    }

    must_fail {FE-0483:*} {fetsize::codes::bench $cell -dir $dir -bits [lrange $bits 0 end-1]} \
        "$cell: -bits without one code pin"

    # pre-layout and LVS netlists refused, by the ring bench and the characteriser
    set corner [lindex [fetsize::corners 1] 0]
    foreach f [list [file join $root cells $cell $cell.cdl] [file join $dir $cell.lvs.spice]] {
        must_fail {FE-0492:*not an R+C extracted netlist*} {
            fetsize::codes::bench $cell -dir $dir -netlists [list $corner $f] -corners $corner \
                -rundir [fetsize::run_dir $cell codes_refused]
        } "$cell: [file tail $f] fed to the ring bench"
        must_fail {FE-0443:*not an R+C extracted netlist*} {
            fetsize::char::ports $f $cell
        } "$cell: [file tail $f] fed to the characteriser"
    }
}
