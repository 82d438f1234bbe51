# Test 53's reader and gate for what a datasheet of a cell with several
# outputs adds (tests/02_cells/53_datasheet.tcl): the headline unit delay
# ("**Unit delay IN->FO + RI->RO at S, rise / fall: r / f ps at <corner>,
# ...**"), the table beside the kit ("cell / path": delay, supply energy,
# area, delay per area, energy per delay) and the device table by gate
# ("| gate | nfet W x fingers | pfet W x fingers | L |"). Needs datasheet.tcl.

# The headline: {path when {corner {rise fall}}} (s), or {} when there is none.
proc unit_of {text} {
    if {![regexp {\*\*Unit delay (.+?) at (.+?), rise / fall: (.+?)\*\*} $text -> path when figs]} { return {} }
    set out {}
    foreach part [split $figs ,] {
        if {![regexp {^\s*([-0-9.]+) / ([-0-9.]+) ps at (\S+)\s*$} $part -> r f corner]} { error "datasheet: unit delay '$part'" }
        dict set out $corner [list [expr {$r * 1e-12}] [expr {$f * 1e-12}]]
    }
    list $path $when $out
}

# The text with the headline's unit delay at a corner replaced (side 0 rise, 1 fall; s).
proc unit_patch {text corner side value} {
    if {![regexp -indices "(\[-0-9.\]+) / (\[-0-9.\]+) ps at $corner" $text -> r f]} { error "patch: no unit delay at $corner" }
    lassign [expr {$side ? $f : $r}] s e
    string replace $text $s $e [format %.1f [expr {$value / 1e-12}]]
}

# The arcs (row_ref keys) of a path "IN->FO + RI->RO" at a condition.
proc path_keys {model path when} {
    lmap p [split [string map {" + " +} $path] +] { row_ref $model "x [string trim $p] ($when)" }
}

# The unit's figures from the bench's arcs (cell_refs of a corner) along the
# path: the edge that leaves one arc enters the next (a negative arc turns
# it); per input edge {delay supply-energy}: {rise {d e} fall {d e}}.
proc unit_ref {cr keys} {
    set out {}
    foreach e0 {rise fall} {
        set e $e0
        set d 0
        set en 0
        foreach k $keys {
            set ref [dict get $cr {*}$k]
            if {[dict get $ref sense] eq "negative_unate"} { set e [expr {$e eq "rise" ? "fall" : "rise"}] }
            set d [expr {$d + [dict get $ref cell_$e]}]
            set en [expr {$en + [dict get $ref ${e}_supply]}]
        }
        dict set out $e0 [list $d $en]
    }
    return $out
}

# Checks of the headline and the table beside the kit: {ok bad}. unit:
# {path when} the cell's table says the unit is (cells/<cell>/<cell>.bench.tcl
# unit); crefs: corner -> cell_refs; kit: corner -> {label -> kit_refs}; load
# the datasheet's (F).
proc multi_checks {text model unit crefs kit load} {
    set ok {}
    set bad {}
    set cell [dict get $model cell]
    set u [unit_of $text]
    if {![llength $u]} { return [list {} [list "no unit delay headline (the unit: [join $unit { at }])"]] }
    lassign $u path when figs
    if {[path_keys $model $path $when] ne [path_keys $model {*}$unit]} {
        lappend bad "unit delay is $path at $when, not [join $unit { at }]"
    }
    set keys [path_keys $model {*}$unit]
    foreach corner $::corners {
        if {![dict exists $figs $corner]} { lappend bad "unit delay: no figure at $corner"; continue }
        set ref [unit_ref [dict get $crefs $corner] $keys]
        foreach v [dict get $figs $corner] e {rise fall} {
            set r [lindex [dict get $ref $e] 0]
            set msg "unit delay $corner $e: datasheet [bench::fmt delay $v], bench [bench::fmt delay $r]"
            if {[bench::within delay $v $r]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit delay]" }
        }
    }
    # the table beside the kit
    lassign [md_table $text "cell / path"] head rows
    set area [tcl::mathop::* {*}[bench::boundary $cell]]
    set seen {}
    foreach row $rows {
        lassign $row label corner d e a dpa epd
        set label [string map {** ""} $label]
        if {[lindex $label 0] eq $cell} {
            if {[join [lrange $label 1 end]] ne [lindex $unit 0]} { lappend bad "beside: row '$label' is not the unit [lindex $unit 0]" }
            set ref [unit_ref [dict get $crefs $corner] $keys]
            set rd [list [lindex [dict get $ref rise] 0] [lindex [dict get $ref fall] 0]]
            set re [list [lindex [dict get $ref rise] 1] [lindex [dict get $ref fall] 1]]
            set ra $area
            set src bench
            lappend seen $corner
        } else {
            if {![dict exists $kit $corner $label]} { lappend bad "beside: row $label $corner has no reference"; continue }
            set k [dict get $kit $corner $label]
            set vdd [bench::vdd $corner]
            set half [expr {$load * $vdd * $vdd / 2}]
            set rd [list [dict get $k cell_rise] [dict get $k cell_fall]]
            set re [list [expr {[dict get $k rise_energy] + $half}] [expr {[dict get $k fall_energy] + $half}]]
            set ra [dict get $k area]
            set src "kit Liberty"
        }
        foreach {kind field ref unit_} [list delay $d $rd 1e-12 energy $e $re 1e-15] {
            foreach x [split $field /] r $ref side {rise fall} {
                set v [expr {[string trim $x] * $unit_}]
                set msg "beside $label $corner $kind $side: datasheet [bench::fmt $kind $v], $src [bench::fmt $kind $r]"
                if {[bench::within $kind $v $r]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit $kind]" }
            }
        }
        set msg "beside $label $corner area: datasheet $a um2, $src [format %.4g $ra] um2"
        if {[bench::within area $a $ra]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit area]" }
        # the ratios of the row's own figures, to the digits printed
        lassign [lmap x [split $d /] {string trim $x}] dr df
        lassign [lmap x [split $e /] {string trim $x}] er ef
        set md [expr {($dr + $df) / 2.0}]
        foreach {what got want} [list "delay per area" $dpa [expr {$md / $a}] \
                                      "energy per delay" $epd [expr {($er + $ef) / 2.0 / $md}]] {
            set digits [string length [lindex [split $got .] 1]]
            set lim [expr {0.5 * 10.0 ** -$digits + 0.005 * abs($want)}]
            set msg [format "beside %s %s %s: datasheet %s, its figures give %.4g" $label $corner $what $got $want]
            if {abs($got - $want) <= $lim} { lappend ok $msg } else { lappend bad [format "%s, past half its last digit plus 0.5 %% (%.4g)" $msg $lim] }
        }
    }
    foreach corner $::corners {
        if {$corner ni $seen} { lappend bad "beside: no row of the unit at $corner" }
    }
    list $ok $bad
}

# The text with one field of a row of the table whose header starts first
# replaced: column col (header prefix), part side of an "a / b" field.
proc table_patch {text first label corner col side value} {
    lassign [md_table $text $first] head
    set c [lsearch -glob $head "$col*"]
    set out {}
    set hit 0
    foreach line [split $text \n] {
        set f [cells_of $line]
        if {[string match |* $line] && [string map {** ""} [lindex $f 0]] eq $label && [lindex $f 1] eq $corner} {
            set parts [split [lindex $f $c] /]
            lset parts [expr {[llength $parts] > 1 ? $side : 0}] " $value "
            lset f $c [string trim [join $parts /]]
            set line "| [join $f { | }] |"
            set hit 1
        }
        lappend out $line
    }
    if {!$hit} { error "patch: no row $label $corner in '$first'" }
    join $out \n
}

# One field of such a row (part side of an "a / b" field).
proc table_field {text first label corner col side} {
    lassign [md_table $text $first] head rows
    set c [lsearch -glob $head "$col*"]
    foreach r $rows {
        if {[string map {** ""} [lindex $r 0]] eq $label && [lindex $r 1] eq $corner} {
            set parts [split [lindex $r $c] /]
            return [string trim [lindex $parts [expr {[llength $parts] > 1 ? $side : 0}]]]
        }
    }
    error "datasheet: no row $label $corner in '$first'"
}

# The device table by gate against the extracted netlist: per gate net (a
# pin, a labelled net, or "(inner)" for Magic's unlabelled ones) and type,
# each finger width with its count.
proc device_gate_checks {text cell} {
    set net [bench::slurp [bench::netlist $cell [lindex [bench::corners] 0]]]
    set pins [bench::pins $net $cell]
    set devs {}
    foreach line [split $net \n] {
        set w [regexp -inline -all {\S+} $line]
        if {![string match -nocase x* [lindex $w 0]] || [llength $w] < 6} continue
        regexp {__(\w+)_01v8$} [lindex $w 5] -> type
        set g [bench::base [lindex $w 2]]
        if {[regexp {^a_\d+_\d+#?$} $g]} { set g "(inner)" }
        regexp {\mw=([0-9.eE+-]+)} $line -> wd
        regexp {\ml=([0-9.eE+-]+)} $line -> l
        set have [expr {[dict exists $devs $g $type] ? [dict get $devs $g $type] : {}}]
        dict set devs $g $type [linsert $have end [list $wd $l]]
    }
    lassign [md_table $text "gate |"] head rows
    set out {}
    foreach r $rows {
        lassign $r gate nf pf l
        foreach type {nfet pfet} col [list $nf $pf] {
            set want {}
            if {$col ne "-"} {
                foreach part [split $col ,] {
                    if {![regexp {^\s*([0-9.]+) x(\d+)\s*$} $part -> wd k]} { error "devices: '$col' of $gate" }
                    lappend want {*}[lrepeat $k $wd]
                }
            }
            set got [expr {[dict exists $devs $gate $type] ? [dict get $devs $gate $type] : {}}]
            set have [lsort -real [lmap d $got {lindex $d 0}]]
            set want [lsort -real $want]
            set same [expr {[llength $want] == [llength $have]}]
            foreach a $want b $have { if {$same && abs($a - $b) > 1e-6} { set same 0 } }
            foreach d $got { if {abs([lindex $d 1] - $l) > 1e-6} { set same 0 } }
            if {!$same} { error "devices: gate $gate $type: extracted W $have, datasheet $want (L $l)" }
            if {[dict exists $devs $gate $type]} { dict unset devs $gate $type }
        }
        lappend out "devices gated by $gate: nfet $nf, pfet $pf, L $l as extracted"
        if {[dict exists $devs $gate] && ![dict size [dict get $devs $gate]]} { dict unset devs $gate }
    }
    if {[dict size $devs]} { error "devices: extracted but not in the datasheet: gates [dict keys $devs]" }
    return $out
}
