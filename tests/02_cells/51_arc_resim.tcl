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
# A sequential cell (an ff in its Liberty) re-simulates its clock's arc
# (CLK->Q, rising_edge: the clock's rise captures a new state, its fall
# and a rise with the data unchanged must not move the output) and its
# data arcs the same way, its timing_type against what the bench saw; a
# copy with the arc on the falling edge is caught. Its setup_rising and
# hold_rising are found again by the benches' own bisection
# (tests/benches/constraint.tcl) at table points spoints, both data
# edges, under the criterion the Liberty states (violation_delay_degrade_pct,
# the load its header gives), and lie within tolerances.arc_resimulated of
# the tables. Copies: an entry just past (fails) and just inside (passes)
# on each side, setup halved, hold with its sign flipped, setup and hold
# exchanged: each caught.
# Each copy names the gate that must catch it (resim: the arcs' entries;
# constraints: setup and hold) and the entry it must name past its
# tolerance; any other outcome fails (tests/judge.tcl). A copy of the first
# cell's Liberty with a syntax error crashes the Liberty reader: the judge
# must call it a failure of the bench, not caught.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set corners [bench::corners]
set first_point {3 3}          ;# 0-based (slew, load): 0.122 ns, 9.1 fF, or further up the diagonal
set spoints {{0 0} {1 1}}      ;# 0-based (clock slew, data slew) of the setup and hold tables
# the arcs, the table point and the gate
source [file join $::root tests benches resim.tcl]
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
# A sequential cell's setup and hold searches: a deck per corner and point.
foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        if {![bench::is_seq $model]} continue
        set net [bench::slurp [bench::netlist $cell [lindex $corners 0]]]
        foreach corner $corners {
            set L [bench::liberty $cell $corner]
            set crit [bench::criterion $L $cell $model]
            dict set crits $cell/$corner $crit
            set net [bench::slurp [bench::netlist $cell $corner]]
            foreach sp $spoints {
                lassign $sp i j
                set searches {}
                foreach con [dict get $model constraints] {
                    set type [dict get $con type]
                    if {$type ni {setup_rising hold_rising}} continue
                    set tb [lib::ctable $L [bench::constraint_group $L $cell [dict get $con pin] $type] rise_constraint]
                    set cs [lindex [dict get $tb rel] $i]
                    set ds [lindex [dict get $tb con] $j]
                    foreach e {rise fall} {
                        lappend searches [bench::search [dict get $con pin]_[lindex [split $type _] 0]_${e}_$i$j \
                                              [lindex [split $type _] 0] $e $cs $ds [dict get $crit load]]
                    }
                }
                set d [bench::run_dir $cell bench_search/$corner/$i$j]
                dict set jobs $cell/$corner/s$i$j [list $d [bench::search_deck $corner $model $cell [dict create $cell $net] $searches [dict get $crit pushout]]]
                dict lappend sdone $cell/$corner $sp
            }
        }
    }
}
set t_run [clock milliseconds]
set raw [bench::run_cases $jobs]
set res [bench::by_corner [dict filter $raw script {k v} {expr {![string match */s?? $k]}}]]
puts "ok: [dict size $jobs] ngspice decks in [format %.0f [expr {([clock milliseconds] - $t_run) / 1000.0}]] s"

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
                        set txt [expr {$k == 0.5 ? "$where: Liberty copy with $name $e halved"
                                       : "$where: Liberty copy with $name $e at x$k the bench's ([bench::fmt $kind $x])"}]
                        judge::expect $must $txt resim "[judge::lit "$name $e"]: *, past the $kind tolerance*" \
                            [judge::run {gate [lib::load $f] $cell $model $arcs $point $figs}]
                    }
                }
            }
            # A clock's arc taken from the falling edge: its timing_type
            # falling_edge; and its rise and fall tables exchanged.
            foreach a $arcs {
                if {[dict get $a kind] ne "edge"} continue
                set t [group_of $L $cell $model $a]
                set name [bench::arc_name $model $a]
                # name -> {text, the miss the gate must say}
                set copies [dict create "$name taken from the falling edge (timing_type falling_edge)" \
                                [list [lib::patch_attr $L $t timing_type falling_edge] "[judge::lit $name] timing_type: liberty falling_edge, *"]]
                set cr [dict get [lib::table $L $t cell_rise] values]
                set L2 [lib::from_text [lib::patch_table $L [lib::table $L $t cell_rise] [dict get [lib::table $L $t cell_fall] values]]]
                set t2 [lib::find_at $L2 [dict get $t s]]
                dict set copies "$name cell_rise and cell_fall exchanged" \
                    [list [lib::patch_table $L2 [lib::table $L2 $t2 cell_fall] $cr] "[judge::lit $name] cell_*: *, past the delay tolerance*"]
                dict for {what tw} $copies {
                    lassign $tw text why
                    set f [lib::write_text [file join $dir $cell.[bench::arc_tag $a].[string map {" " _ ( "" ) ""} [lindex $what end]].lib] $text]
                    judge::expect fail "$where: Liberty copy with $what" resim $why \
                        [judge::run {gate [lib::load $f] $cell $model $arcs $point $figs}]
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
                # judged as the gate reads it: each code's group found by its when
                judge::expect fail "$where: Liberty copy with the groups of [bench::arc_name $model $slow] and [bench::arc_name $model $fast] exchanged" \
                    resim "[judge::lit [bench::arc_name $model $slow]] cell_*: *, past the delay tolerance*" \
                    [judge::run {gate [lib::load $f] $cell $model $arcs $point $figs}]
            }
            # The crash copy (the first cell's, at the first corner): the
            # Liberty with a syntax error, '=' for the ':' of its first
            # timing_sense. The reader cannot parse it: a failure of the
            # bench, never caught.
            if {$cell eq [lindex [bench::cells] 0] && $corner eq [lindex $corners 0]} {
                set text [dict get $L text]
                if {![regexp -indices {timing_sense\s*(:)} $text -> at]} { error "$cell: no timing_sense in its Liberty to garble" }
                set f [lib::write_text [file join $dir $cell.syntax_error.lib] [string replace $text {*}$at =]]
                judge::expect crash "$where: a Liberty copy with a syntax error ('timing_sense = ...')" resim "" \
                    [judge::run {gate [lib::load $f] $cell $model $arcs $point $figs}]
            }
        }
    }
}
# The constraint entries of a Liberty at the searched points against the
# bench: {pin type edge pt liberty bench}; the gate's mismatch on a miss,
# else ok lines.
proc sgate {L cell model found} {
    set u [dict get [lib::units $L] time]
    set ok {}
    set bad {}
    dict for {key sim} $found {
        lassign $key pin type e pt
        set tb [lib::ctable $L [bench::constraint_group $L $cell $pin $type] ${e}_constraint]
        set v [expr {[lib::at $tb {*}$pt] * $u}]
        set msg "[sname $tb $pin $type $e $pt]: liberty [bench::fmt delay $v], bench [bench::fmt delay $sim]"
        if {[bench::within delay $v $sim]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit delay]" }
    }
    if {[llength $bad]} { judge::mismatch constraints $bad }
    return $ok
}

# What the gate calls a constraint entry: "D setup_rising rise_constraint at
# clock 50 ps, data 50 ps" (tb: its table, pt: the 0-based point).
proc sname {tb pin type e pt} {
    return "$pin $type ${e}_constraint at clock [bench::fmt transition [lindex [dict get $tb rel] [lindex $pt 0]]], data [bench::fmt transition [lindex [dict get $tb con] [lindex $pt 1]]]"
}

# A copy with every entry of a constraint group's tables mapped by f.
proc scale_group {L cell pin type f} {
    set text [dict get $L text]
    foreach e {fall rise} {
        set L2 [lib::from_text $text]
        set text [lib::patch_ctable $L2 [lib::ctable $L2 [bench::constraint_group $L2 $cell $pin $type] ${e}_constraint] $f]
    }
    return $text
}

foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        if {![bench::is_seq $model]} continue
        foreach corner $corners {
            set L [bench::liberty $cell $corner]
            set crit [dict get $crits $cell/$corner]
            set found {}
            foreach sp [dict get $sdone $cell/$corner] {
                lassign $sp i j
                set r [dict get $raw $cell/$corner/s$i$j]
                foreach con [dict get $model constraints] {
                    set type [dict get $con type]
                    if {$type ni {setup_rising hold_rising}} continue
                    foreach e {rise fall} {
                        set tag [dict get $con pin]_[lindex [split $type _] 0]_${e}_$i$j
                        dict set found [list [dict get $con pin] $type $e $sp] [bench::search_value $r [string tolower $tag]]
                    }
                }
                puts [format "ok: %s %s reference CLK->Q (table point %s) at the constraint load %s: rise %s, fall %s" $cell $corner \
                    "$i$j" [bench::fmt capacitance [dict get $crit load]] [bench::fmt delay [bench::get $r ref1]] [bench::fmt delay [bench::get $r ref0]]]
            }
            set pct [format %g [expr {100 * [dict get $crit pushout]}]]
            foreach line [sgate $L $cell $model $found] { puts "ok: $cell $corner (bisection, a $pct % push-out of CLK->Q): $line" }

            # Copies in build/: just past and inside on each side (the first
            # entry searched), setup halved, hold sign flipped, exchanged.
            set dir [file join $::root build $cell run bench_search $corner copies]
            file mkdir $dir
            set n 0
            set key [lindex [dict keys $found] 0]
            lassign $key pin type e pt
            set sim [dict get $found $key]
            set u [dict get [lib::units $L] time]
            set tb [lib::ctable $L [bench::constraint_group $L $cell $pin $type] ${e}_constraint]
            foreach v [bench::just_past delay $sim] must {fail fail pass pass} side {hi lo hi lo} {
                set text [lib::patch_centry $L $tb {*}$pt [list apply {{x old} {format %.10g $x}} [expr {$v / $u}]]]
                lib::write_text [file join $dir copy[incr n].lib] $text
                set what "$cell $corner Liberty copy, $pin $type ${e}_constraint at [join $pt {}] just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt delay $v], bench [bench::fmt delay $sim])"
                judge::expect $must $what constraints "[judge::lit [sname $tb $pin $type $e $pt]]: *, past the delay tolerance*" \
                    [judge::run {sgate [lib::from_text $text] $cell $model $found}]
            }
            set pins [lsort -unique [lmap k [dict keys $found] {lindex $k 0}]]
            foreach pin $pins {
                # name -> text; the gate must name that group's entries
                set planted [dict create \
                    "$pin setup_rising halved" [scale_group $L $cell $pin setup_rising {apply {{x} {format %.10g [expr {$x * 0.5}]}}}] \
                    "$pin hold_rising with its sign flipped" [scale_group $L $cell $pin hold_rising {apply {{x} {format %.10g [expr {-$x}]}}}]]
                # setup and hold exchanged: each group given the other's tables
                set text [dict get $L text]
                foreach {to from} {setup_rising hold_rising hold_rising setup_rising} {
                    foreach e {fall rise} {
                        set L2 [lib::from_text $text]
                        set src [lib::ctable $L [bench::constraint_group $L $cell $pin $from] ${e}_constraint]
                        set dst [lib::ctable $L2 [bench::constraint_group $L2 $cell $pin $to] ${e}_constraint]
                        set vals [dict get $src values]
                        set text [lib::patch_ctable $L2 [dict replace $dst values $vals] {apply {{x} {set x}}}]
                    }
                }
                dict set planted "$pin setup_rising and hold_rising exchanged" $text
                dict for {name text} $planted {
                    lib::write_text [file join $dir copy[incr n].lib] $text
                    judge::expect fail "$cell $corner Liberty copy, $name" constraints "[judge::lit "$pin [lindex $name 1]"] *: *, past the delay tolerance*" \
                        [judge::run {sgate [lib::from_text $text] $cell $model $found}]
                }
            }
        }
    }
}

bench::finish
