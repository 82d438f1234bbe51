# Re-simulated arc, for every cell: the arcs of cells/<cell>/<cell>.bench.tcl
# (resim: fe_dcoen_1 A->Y; a trim cell A->Y at the codes listed, each its
# when-group; fe_dcdlnand_1 IN->FO and RI->RO at S, its unit delay's halves)
# re-simulated by the independent bench (no code shared with the
# characteriser) at one 7x7 table point of each corner's Liberty (the middle
# one, or further up the diagonal until every entry is past 1.2x abs/rel)
# lies within spec.yaml's tolerances.arc_resimulated of the table, both
# edges: cell_rise, cell_fall and both transitions. Just past: a Liberty
# copy with the entry at 1.055 or 0.945 times the re-simulated value fails,
# at 1.045 or 0.955 passes; a copy with the entry halved is caught; for a
# trim cell a copy with two of those codes' groups exchanged (the slowest
# and the fastest: adjacent codes lie closer than the tolerance, test 52's
# code order and test 54's ring tell those apart).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set corners [bench::corners]
set first_point {3 3}          ;# 0-based (slew, load): 0.122 ns, 9.1 fF, or further up the diagonal
set entries {cell_rise delay cell_fall delay rise_transition transition fall_transition transition}

# The arcs a cell re-simulates: the resim pin's arc (to out, for a cell of
# several outputs), or its groups at codes; or the arcs named pin->out.
proc resim_arcs {cell model} {
    set r [bench::table $cell resim]
    set names [expr {[dict exists $r arcs] ? [dict get $r arcs]
                     : [dict exists $r pin] ? [list [dict get $r pin]->[expr {[dict exists $r out] ? [dict get $r out] : "*"}]]
                     : [error "$cell: no resim arc in cells/$cell/$cell.bench.tcl"]}]
    set out {}
    foreach n $names {
        lassign [split [string map {-> >} $n] >] pin to
        if {[dict exists $r codes]} {
            lappend out {*}[lmap k [dict get $r codes] {bench::arc_at_code $model $pin $k}]
            continue
        }
        set a [lmap x [bench::arcs_of $model $pin * $to] {expr {[dict get $x kind] ne "default" ? $x : [continue]}}]
        if {[llength $a] != 1} { error "$cell: $n has [llength $a] measured arcs; name one (pin->out) or codes in cells/$cell/$cell.bench.tcl" }
        lappend out {*}$a
    }
    return $out
}

proc group_of {L cell model a} { bench::group $L $model $a }

# The gate: each entry of each arc at the point against the bench figures.
proc gate {L cell model arcs point figs} {
    set u [dict get [lib::units $L] time]
    set out {}
    foreach a $arcs {
        set t [group_of $L $cell $model $a]
        set f [dict get $figs [bench::arc_tag $a]]
        foreach {e kind} $::entries {
            set v [expr {[lib::at [lib::table $L $t $e] {*}$point] * $u}]
            lappend out [bench::compare $kind "[bench::arc_name $model $a] $e" $v [dict get $f $e]]
        }
    }
    return $out
}

# The table point: the first diagonal point from first_point on at which
# every entry of every arc is large enough for the relative part of the
# tolerance to govern (else the 5.5% copies would not be past it).
proc point_of {L cell model arcs} {
    set u [dict get [lib::units $L] time]
    for {set k [lindex $::first_point 0]} {$k < 7} {incr k} {
        set ok 1
        foreach a $arcs {
            foreach {e kind} $::entries {
                set v [expr {[lib::at [lib::table $L [group_of $L $cell $model $a] $e] $k $k] * $u}]
                set tol [dict get $bench::tol $kind]
                if {[dict get $tol rel] * $v <= 1.2 * [dict get $tol abs]} { set ok 0 }
            }
        }
        if {$ok} { return [list $k $k] }
    }
    error "$cell: no table point where the relative tolerance governs"
}

set jobs {}
foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set arcs [resim_arcs $cell $model]
        dict set arcsof $cell $arcs
        foreach corner $corners {
            set L [bench::liberty $cell $corner]
            set point [point_of $L $cell $model $arcs]
            dict set ptk $cell/$corner $point
            set tbl [lib::table $L [group_of $L $cell $model [lindex $arcs 0]] cell_rise]
            set slew [lindex [dict get $tbl slew] [lindex $point 0]]
            set load [lindex [dict get $tbl load] [lindex $point 1]]
            dict set pt $cell/$corner [list $slew $load]
            set cases [lmap a $arcs {
                bench::arc [bench::arc_tag $a] $cell [dict get $a pin] $slew $load [lindex [dict get $a hold] 0] [dict get $a out]
            }]
            dict set all $cell/$corner $cases
            set net [bench::slurp [bench::netlist $cell $corner]]
            set jobs [dict merge $jobs [bench::jobs $cell bench_arc $corner $model [dict create $cell $net] $cases]]
        }
    }
}
set res [bench::by_corner [bench::run_cases $jobs]]

foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set arcs [dict get $arcsof $cell]
        foreach corner $corners {
            set L [bench::liberty $cell $corner]
            set vdd [bench::vdd $corner]
            set figs {}
            foreach c [dict get $all $cell/$corner] {
                dict set figs [dict get $c id] [bench::arc_figures [dict get $res $cell/$corner] $c $vdd $model]
            }
            lassign [dict get $pt $cell/$corner] slew load
            set point [dict get $ptk $cell/$corner]
            set where [format "%s %s slew %.4g ns, load %.4g fF" $cell $corner [expr {$slew * 1e9}] [expr {$load * 1e15}]]
            foreach line [gate $L $cell $model $arcs $point $figs] { puts "ok: $where: $line" }

            # Damaged copies in build/: each entry scaled; and the delay halved.
            set dir [file join $::root build $cell run bench_arc $corner]
            file mkdir $dir
            foreach a $arcs {
                set t [group_of $L $cell $model $a]
                set name [bench::arc_name $model $a]
                foreach {e kind} $entries {
                    # The relative part of the tolerance must govern at this point, or
                    # the 5.5% cases would not be past it.
                    set v [expr {[lib::at [lib::table $L $t $e] {*}$point] * [dict get [lib::units $L] time]}]
                    set tol [dict get $bench::tol $kind]
                    if {[dict get $tol rel] * $v <= [dict get $tol abs]} {
                        error "$where: $name $e [format %.4g $v] s is below abs/rel: choose a larger table point"
                    }
                    # The just-past copies scale the re-simulated value (the
                    # committed entry may sit a little off it, and a copy 5.5%
                    # off the entry could then lie within 5% of the bench);
                    # the halved copy halves the committed entry.
                    set sim [dict get $figs [bench::arc_tag $a] $e]
                    set u [dict get [lib::units $L] time]
                    foreach {k must} {1.055 fail 0.945 fail 1.045 pass 0.955 pass 0.5 fail} {
                        set x [expr {$k == 0.5 ? 0.5 * $v : $k * $sim}]
                        set f [lib::write_text [file join $dir $cell.[bench::arc_tag $a].$e.x$k.lib] \
                                   [lib::patch_entry $L [lib::table $L $t $e] {*}$point [list apply {{x old} {format %.10g $x}} [expr {$x / $u}]]]]
                        set bad [catch {gate [lib::load $f] $cell $model $arcs $point $figs} msg]
                        set txt [expr {$k == 0.5 ? "$where: Liberty copy with $name $e halved"
                                       : "$where: Liberty copy with $name $e at x$k the bench's ([bench::fmt $kind $x])"}]
                        verdict $must $bad $msg "$txt ([lindex [split $msg \;] 0])" "$txt passes"
                    }
                }
            }
            # Two codes' groups exchanged (their when and sdf_cond swapped): the
            # slowest and the fastest of the codes re-simulated.
            if {[llength $arcs] > 1 && [llength [dict get $model code]]} {
                set ds [lsort -real -index 0 [lmap a $arcs {
                    set f [dict get $figs [bench::arc_tag $a]]
                    list [expr {[dict get $f cell_rise] + [dict get $f cell_fall]}] $a
                }]]
                set fast [lindex $ds 0 1]
                set slow [lindex $ds end 1]
                set text [dict get $L text]
                set ga [group_of $L $cell $model $slow]
                set gb [group_of $L $cell $model $fast]
                # patch the later group first, so the earlier one's spans hold
                foreach {g other} [lsort -stride 2 -index 0 -decreasing -integer \
                        [list [dict get $ga s] [list $ga $fast] [dict get $gb s] [list $gb $slow]]] {
                    lassign $other grp to
                    set L2 [lib::from_text $text]
                    set grp [lib::find_at $L2 [dict get $grp s]]
                    set text [lib::patch_attr $L2 $grp when [dict get $to when]]
                    set L2 [lib::from_text $text]
                    set grp [lib::find_at $L2 [dict get $grp s]]
                    if {[lib::attr $grp sdf_cond ""] ne ""} {
                        set text [lib::patch_attr $L2 $grp sdf_cond [dict get $to sdf]]
                    }
                }
                set f [lib::write_text [file join $dir $cell.exchanged.lib] $text]
                set L2 [lib::load $f]
                # judged as the gate reads it: each code's group found by its when
                set bad [catch {gate $L2 $cell $model $arcs $point $figs} msg]
                verdict fail $bad $msg "$where: Liberty copy with the groups of [bench::arc_name $model $slow] and [bench::arc_name $model $fast] exchanged ($msg)" ""
            }
        }
    }
}
bench::finish
