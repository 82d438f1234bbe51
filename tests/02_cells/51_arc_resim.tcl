# Re-simulated arc: A->Y, both edges, at one 7x7 table point of each corner's
# Liberty, re-simulated by the independent bench (tests/benches, no code
# shared with the characteriser), lies within spec.yaml's
# tolerances.arc_resimulated of the table: cell_rise, cell_fall and both
# transitions. Just past: a Liberty copy with the entry scaled by 1.055 or
# 0.945 fails, 1.045 passes; a copy with the delay halved is caught.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set cell fe_dcoen_1
set corners {tt_025C_1v80 ss_100C_1v60}
set point {3 3}                ;# 0-based (slew, load): 0.122 ns, 9.1 fF
set entries {cell_rise delay cell_fall delay rise_transition transition fall_transition transition}

proc liberty_of {cell corner} { bench::need [file join $::root cells $cell $cell.$corner.lib] Liberty }

# The gate: each entry of arc A->Y at the point against the bench figures.
proc gate {L cell point figs} {
    set t [lib::timing $L $cell Y A]
    set u [dict get [lib::units $L] time]
    set out {}
    foreach {e kind} $::entries {
        set v [expr {[lib::at [lib::table $L $t $e] {*}$point] * $u}]
        lappend out [bench::compare $kind "A->Y $e" $v [dict get $figs $e]]
    }
    return $out
}

set jobs {}
foreach corner $corners {
    set L [lib::load [liberty_of $cell $corner]]
    set tbl [lib::table $L [lib::timing $L $cell Y A] cell_rise]
    set slew [lindex [dict get $tbl slew] [lindex $point 0]]
    set load [lindex [dict get $tbl load] [lindex $point 1]]
    dict set pt $corner [list $slew $load]
    set net [bench::slurp [bench::netlist $cell $corner]]
    set d [bench::run_dir $cell bench_arc/$corner]
    dict set jobs $corner [list $d [bench::deck $corner [dict create $cell $net] \
        [list [bench::arc a $cell A $slew $load]]]]
    dict set libs $corner $L
}
set res [bench::run $jobs]

foreach corner $corners {
    set L [dict get $libs $corner]
    set vdd [dict get [bench::corner $corner] vdd]
    set figs [bench::arc_figures [dict get $res $corner] [bench::arc a $cell A {*}[dict get $pt $corner]] $vdd]
    lassign [dict get $pt $corner] slew load
    set where [format "%s slew %.4g ns, load %.4g fF" $corner [expr {$slew * 1e9}] [expr {$load * 1e15}]]
    foreach line [gate $L $cell $point $figs] { puts "ok: $where: $line" }

    # Damaged copies in build/: each entry scaled; and the delay halved.
    set dir [file join $::root build $cell run bench_arc $corner]
    set t [lib::timing $L $cell Y A]
    foreach {e kind} $entries {
        # The relative part of the tolerance must govern at this point, or
        # the 5.5% cases would not be past it.
        set v [expr {[lib::at [lib::table $L $t $e] {*}$point] * [dict get [lib::units $L] time]}]
        set tol [dict get $bench::tol $kind]
        if {[dict get $tol rel] * $v <= [dict get $tol abs]} {
            error "$where: $e [format %.4g $v] s is below abs/rel: choose a larger table point"
        }
        foreach {k must} {1.055 fail 0.945 fail 1.045 pass 0.5 fail} {
            set f [lib::write_text [file join $dir $cell.$e.x$k.lib] \
                       [lib::patch_entry $L [lib::table $L $t $e] {*}$point [list apply {{k x} {expr {$x * $k}}} $k]]]
            set bad [catch {gate [lib::load $f] $cell $point $figs} msg]
            set txt "$where: Liberty copy with A->Y $e x$k"
            verdict $must $bad $msg "$txt ($msg)" "$txt passes"
        }
    }
}
