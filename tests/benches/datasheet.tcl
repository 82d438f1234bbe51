# Test 53's reader and gate (tests/02_cells/53_datasheet.tcl): a datasheet's
# figure tables, the references for its rows (the bench's figures of the
# cell's arcs, the kit's Liberty for kit cells), the gate that compares them
# and the device table against the extracted netlist. A cell of several
# outputs also has its headline unit delay and its table beside the kit
# (datasheet_multi.tcl). Needs bench.tcl; the test sets ::corners.

# --- reading the datasheet -------------------------------------------------------

# Figures of a table row: column -> kind, value key, and the datasheet's unit.
set columns {
    delay       {delay {cell_rise cell_fall}}
    transition  {transition {rise_transition fall_transition}}
    energy      {energy {rise_energy fall_energy}}
    {C in}      {capacitance cin}
    leakage     {leakage leakage}
    area        {area area}
}
set units {ps 1e-12 fJ 1e-15 fF 1e-15 pW 1e-12 um2 1}

proc cells_of {line} { lmap x [split [string trim [string trim $line] |] |] {string trim $x} }

# The markdown table whose header starts with first: {header rows}.
proc md_table {text first} {
    set lines [split $text \n]
    set k [lsearch -glob $lines "| $first *"]
    if {$k < 0} { error "datasheet: no table starting '$first'" }
    set rows {}
    foreach line [lrange $lines $k+2 end] {
        if {![string match |* $line]} break
        lappend rows [cells_of $line]
    }
    list [cells_of [lindex $lines $k]] $rows
}

# Rows of the timing table: {label corner} -> {key {value(SI) kind}}.
proc figures_of {text} {
    lassign [md_table $text "cell / arc"] head rows
    set out {}
    foreach r $rows {
        set label [string map {** ""} [lindex $r 0]]
        set corner [lindex $r 1]
        foreach h [lrange $head 2 end] v [lrange $r 2 end] {
            set unit [lindex $h end]
            set col [lsearch -inline [dict keys $::columns] [lindex [split $h] 0]*]
            if {$col eq "" || ![dict exists $::units $unit]} { error "datasheet: column '$h'" }
            lassign [dict get $::columns $col] kind keys
            foreach key $keys x [split $v /] {
                if {![string is double -strict [string trim $x]]} { error "datasheet: '$v' in $label $corner" }
                dict set out [list $label $corner] $key [list [expr {[string trim $x] * [dict get $::units $unit]}] $kind]
            }
        }
    }
    return $out
}

# A copy the reader cannot read (the crash copy of test 53): the first
# figure of the first row of the table whose header starts first made
# "n/a". A deliberate test bug: the datasheet gate must not call it caught.
proc garble {text first} {
    set lines [split $text \n]
    set k [lsearch -glob $lines "| $first *"]
    if {$k < 0} { error "datasheet: no table starting '$first'" }
    set f [cells_of [lindex $lines $k+2]]
    lset f 2 n/a
    lset lines $k+2 "| [join $f { | }] |"
    join $lines \n
}

# The datasheet's point: input transition (s) and load (F).
proc point_of {text} {
    if {![regexp {input transition ([0-9.]+) ps[^.]*load ([0-9.]+) fF} $text -> s l]} {
        error "datasheet: no stated point"
    }
    list [expr {$s * 1e-12}] [expr {$l * 1e-15}]
}

# --- references ---------------------------------------------------------------------

# The arcs a cell's rows are of: every timing group but a default one (a
# datasheet row "<cell> A->Y default group" is judged against the slowest).
proc row_arcs {model} {
    lmap a [dict get $model arcs] {expr {[dict get $a kind] ne "default" ? $a : [continue]}}
}

# Reference figures of the cell's arcs from the bench results of a corner:
# arcs -> tag -> figures for each measured arc, worst -> "pin->out" -> the
# slowest code's figures for a pin whose arcs are per code (the row of its
# default group), codes -> code -> figures. An input's C in is the range
# {lo hi} over the states the bench runs it in (its arcs'): the Liberty has
# one capacitance per pin.
proc cell_refs {cell model r cases vdd load} {
    set out [dict create arcs {} worst {} codes {}]
    set leak {}
    set cins {}
    foreach c $cases {
        switch [dict get $c kind] {
            static { lappend leak [dict get [bench::static_figures $r $c $vdd $model] leakage] }
            arc {
                set f [bench::arc_figures $r $c $vdd $model]
                dict lappend cins [dict get $c pin] [expr {([dict get $f cin_rise] + [dict get $f cin_fall]) / 2}]
            }
        }
    }
    set half [expr {$load * $vdd * $vdd / 2}]
    set area [expr {[tcl::mathop::* {*}[bench::boundary $cell]]}]
    set worst {}
    foreach c $cases {
        if {[dict get $c kind] ne "arc"} continue
        set f [bench::arc_figures $r $c $vdd $model]
        set ref [dict create]
        foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set ref $k [dict get $f $k] }
        dict set ref rise_energy [expr {[dict get $f rise_energy] - $half}]
        dict set ref fall_energy [expr {[dict get $f fall_energy] - $half}]
        set cs [dict get $cins [dict get $c pin]]
        dict set ref cin [list [tcl::mathfunc::min {*}$cs] [tcl::mathfunc::max {*}$cs]]
        dict set ref leakage [expr {[tcl::mathop::+ {*}$leak] / [llength $leak]}]
        dict set ref area $area
        # beside the figures a row shows: the sense and the supply energy of
        # each output edge (internal + C_load VDD^2 / 2), for the unit delay
        dict set ref sense [dict get $f sense]
        foreach e {rise fall} { dict set ref ${e}_supply [dict get $f ${e}_energy] }
        set a [dict get $c arc]
        dict set out arcs [bench::arc_tag $a] $ref
        if {[dict get $a kind] eq "when" && [llength [dict get $model code]]} {
            dict set out codes [bench::code_of [dict get $model code] [lindex [dict get $a hold] 0]] $ref
            set row "[dict get $a pin]->[dict get $a out]"
            set d [expr {[dict get $f cell_rise] + [dict get $f cell_fall]}]
            if {![dict exists $worst $row] || $d > [lindex [dict get $worst $row] 0]} { dict set worst $row [list $d $ref] }
        }
    }
    dict for {row dr} $worst { dict set out worst $row [lindex $dr 1] }
    return $out
}

# The arc a row of the cell is of, from its label "<cell> <pin>-><out>" and
# what follows: nothing (the pin's one arc to out, or its default group
# when its arcs are per code), "when <cond>" or "(<cond>)" (the group whose
# state the condition selects) or "code <k>". Returns the key into cell_refs:
# {arcs <tag>} or {worst <pin->out>}.
proc row_ref {model label} {
    if {![regexp {^\S+\s+(\S+)->(\S+)\s*(.*)$} $label -> pin out rest]} { error "datasheet: row '$label'" }
    set arcs [lmap a [bench::arcs_of $model $pin * $out] {expr {[dict get $a kind] ne "default" ? $a : [continue]}}]
    set code [dict get $model code]
    if {$rest eq "" && [llength $code] && [llength [bench::arcs_of $model $pin when $out]]} {
        return [list worst $pin->$out]
    }
    set hits [lmap a $arcs {
        set h [lindex [dict get $a hold] 0]
        if {$rest eq ""} {
            set a
        } elseif {[regexp {^when\s+(.+)$} $rest -> cond] || [regexp {^\((.+)\)$} $rest -> cond]} {
            expr {[dict get $a kind] eq "when" && [lib::eval_bool $cond $h] ? $a : [continue]}
        } elseif {[regexp {^code\s+(\d+)$} $rest -> k] && [llength $code]} {
            expr {[bench::code_of $code $h] == $k ? $a : [continue]}
        } else {
            error "datasheet: row '$label': '$rest'"
        }
    }]
    if {[llength $hits] != 1} { error "datasheet: row '$label' is [llength $hits] of the Liberty's arcs, not one" }
    list arcs [bench::arc_tag [lindex $hits 0]]
}

# The rows the cell must have: each measured arc's (a per-code pin's: its
# default group's only), as row_ref keys.
proc row_keys {model} {
    set out {}
    foreach a [dict get $model arcs] {
        if {[dict get $a kind] eq "default"} continue
        if {[llength [dict get $model code]] && [dict get $a kind] eq "when"} {
            set k [list worst [dict get $a pin]->[dict get $a out]]
        } else {
            set k [list arcs [bench::arc_tag $a]]
        }
        if {$k ni $out} { lappend out $k }
    }
    return $out
}

# A kit peer's figures from the kit's Liberty at the point (what it states).
proc kit_refs {corner peer arc slew load} {
    set file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [spec corners $corner kit_lib]]
    set name sky130_fd_sc_hd__$peer
    set L [lib::load_cell $file $name]
    set u [lib::units $L]
    lassign [split $arc >] in out
    set in [string trimright $in -]
    set t [lib::timing $L $name $out $in]
    set p [lib::power $L $name $out $in]
    set ref [dict create]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        dict set ref $k [expr {[lib::interp [lib::table $L $t $k] $slew $load] * [dict get $u time]}]
    }
    foreach k {rise fall} {
        dict set ref ${k}_energy [expr {[lib::interp [lib::table $L $p ${k}_power] $slew $load] * [dict get $u energy]}]
    }
    dict set ref cin [expr {[lib::attr [lib::pin $L $name $in] capacitance] * [dict get $u cap]}]
    set lk [lmap g [lib::groups [lib::cell $L $name] leakage_power] {lib::attr $g value}]
    dict set ref leakage [expr {[tcl::mathop::+ {*}$lk] / [llength $lk] * [dict get $u leak]}]
    dict set ref area [lib::attr [lib::cell $L $name] area]
    return $ref
}

# --- the gate ------------------------------------------------------------------------

# A reference is a value or a range {lo hi} (a pin's C in over its states):
# a figure passes within tolerance of either end or between them.
proc inside {kind v ref} {
    if {[llength $ref] == 1} { return [bench::within $kind $v $ref] }
    lassign $ref lo hi
    expr {[bench::within $kind $v $lo] || [bench::within $kind $v $hi] || ($v >= $lo && $v <= $hi)}
}
proc shown {kind ref} { join [lmap x $ref {bench::fmt $kind $x}] " .. " }

# The values just past a reference (must fail) and just inside (must pass),
# above and below: {fail_hi fail_lo pass_hi pass_lo}.
proc past {kind ref} {
    lassign [bench::just_past $kind [lindex $ref end]] fhi - phi -
    lassign [bench::just_past $kind [lindex $ref 0]] - flo - plo
    list $fhi $flo $phi $plo
}

# Every figure of the datasheet text against the references; a trim cell's
# per-code delays in the bench's order. The gate's mismatch listing the
# misses (a figure past its tolerance says which), else the ok lines.
proc gate {text refs {model {}} {codes {}} {order 1} {multi {}}} {
    set figs [figures_of $text]
    set ok {}
    set bad {}
    if {[dict size $multi]} {
        lassign [multi_checks $text $model {*}[dict values $multi]] ok bad
    }
    dict for {key ref} $refs {
        if {![dict exists $figs $key]} { lappend bad "row [join $key { }] missing" }
    }
    dict for {key row} $figs {
        lassign $key label corner
        if {![dict exists $refs $key]} { lappend bad "row [join $key { }] has no reference"; continue }
        dict for {k vk} $row {
            lassign $vk v kind
            set ref [dict get $refs $key $k]
            set msg "$label $corner $k: datasheet [bench::fmt $kind $v], [dict get $refs $key source] [shown $kind $ref]"
            if {[inside $kind $v $ref]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit $kind]" }
        }
    }
    # the codes table: every code's delay at every corner, its energy where
    # stated, against the bench at that code; the delays in the bench's order
    if {[dict size $codes]} {
        set t [bench::code_tables $text]
        set cell [dict get $model cell]
        foreach corner $::corners {
            dict for {code ref} [dict get $codes $corner] {
                foreach {k key kind} {rise cell_rise delay fall cell_fall delay rise_energy rise_energy energy fall_energy fall_energy energy} {
                    if {![dict exists $t $corner $code $k]} {
                        if {$kind eq "delay"} { lappend bad "$cell code $code $corner: no $k delay in the codes table" }
                        continue
                    }
                    set v [dict get $t $corner $code $k]
                    set msg "$cell code $code $corner $key: datasheet [bench::fmt $kind $v], bench [bench::fmt $kind [dict get $ref $key]]"
                    if {[bench::within $kind $v [dict get $ref $key]]} { lappend ok $msg } else { lappend bad "$msg, [bench::limit $kind]" }
                }
            }
            foreach {k key} [expr {$order ? {rise cell_rise fall cell_fall} : {}}] {
                set flips {}
                set n 0
                dict for {i ri} [dict get $codes $corner] {
                    dict for {j rj} [dict get $codes $corner] {
                        set bi [dict get $ri $key]
                        set bj [dict get $rj $key]
                        if {$bi - $bj <= [bench::order_margin $bi]} continue
                        incr n
                        if {![dict exists $t $corner $i $k] || ![dict exists $t $corner $j $k]} continue
                        if {[dict get $t $corner $i $k] <= [dict get $t $corner $j $k]} { lappend flips "code $i vs code $j" }
                    }
                }
                set msg "$cell $corner code order of $key ($n pairs apart by more than the margin)"
                if {[llength $flips]} { lappend bad "$msg: out of order: [lindex $flips 0]" } else { lappend ok "$msg: kept" }
            }
        }
    }
    if {[llength $bad]} { judge::mismatch datasheet $bad }
    return $ok
}

# The device table against the extracted netlist: per type and gate, the
# fingers' count, W, L and the terminals (a node that is no pin is "(inner)").
proc device_checks {text cell} {
    set net [bench::slurp [bench::netlist $cell [lindex [bench::corners] 0]]]
    set pins [bench::pins $net $cell]
    set devs {}
    foreach line [split $net \n] {
        set w [regexp -inline -all {\S+} $line]
        if {![string match -nocase x* [lindex $w 0]] || [llength $w] < 6} continue
        regexp {__(\w+)_01v8$} [lindex $w 5] -> type
        set terms [lsort [lmap t [list [lindex $w 1] [lindex $w 3]] {
            set b [bench::base $t]
            expr {$b in $pins ? $b : "(inner)"}
        }]]
        array set kv {}
        foreach p [lrange $w 6 end] { lassign [split $p =] k v; set kv($k) $v }
        set g [bench::base [lindex $w 2]]
        dict lappend devs [list $type [expr {$g in $pins ? $g : "(inner)"}] $terms] [list $kv(w) $kv(l)]
    }
    lassign [md_table $text "type | gate"] head rows
    set out {}
    foreach r $rows {
        lassign $r type gate terms wf l bottom top
        set key [list $type $gate [lsort [lmap t [split $terms ,] {string trim $t}]]]
        if {![dict exists $devs $key]} { error "devices: no $key in the extracted netlist" }
        set got [dict get $devs $key]
        set n [expr {$bottom + $top}]
        if {[llength $got] != $n} { error "devices: $key has [llength $got] fingers, datasheet $n" }
        # W: one width for every finger, or "w xN, ..." (N fingers at w)
        set want {}
        foreach part [split $wf ,] {
            set part [string trim $part]
            if {[regexp {^([0-9.]+) x(\d+)$} $part -> w k]} {
                lappend want {*}[lrepeat $k $w]
            } else {
                lappend want {*}[lrepeat $n [lindex $part 0]]
            }
        }
        set want [lsort -real $want]
        set have [lsort -real [lmap d $got { lindex $d 0 }]]
        set ok [expr {[llength $want] == [llength $have]}]
        foreach a $want b $have { if {$ok && abs($a - $b) > 1e-6} { set ok 0 } }
        foreach d $got { if {abs([lindex $d 1] - $l) > 1e-6} { set ok 0 } }
        if {!$ok} { error "devices: $key fingers W [lsort -unique $have] L [lsort -unique [lmap d $got {lindex $d 1}]], datasheet W $wf L $l" }
        lappend out "devices $type $gate ($terms): $n fingers of W $wf L $l as extracted"
        dict unset devs $key
    }
    if {[dict size $devs]} { error "devices: extracted but not in the datasheet: [dict keys $devs]" }
    return $out
}
