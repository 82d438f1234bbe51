# Datasheet figures against the independent bench (tests/benches), for every
# cell: each figure of the cell's rows (delay, transition, energy, input
# capacitance, leakage at each sign-off corner, for each arc the Liberty has:
# a trim cell's row per code) against a simulation at the datasheet's own
# stated point; a trim cell's per-code delays in the bench's order; the area
# and size against the layout's boundary; the device table against the
# extracted netlist; the kit peers' rows against the kit's Liberty, read and
# interpolated by the bench's own reader. Tolerances:
# tests/benches/tolerances.tcl. Copies in build/ with one figure just past its
# tolerance on each side fail, just inside pass; a factor of 2, a swapped
# edge, min for max and exchanged rows (arcs, codes) are caught.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set corners [bench::corners]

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

# Reference figures of the cell's rows from the bench results of a corner:
# "<cell> <arc name>" -> figures for each arc without a condition, and for a
# pin whose arcs are per code "<cell> <pin>-><out>" -> the slowest code's
# (the row of its default group); the per-code figures under "codes" ->
# code -> figures.
proc cell_refs {cell model r cases vdd load} {
    set out {}
    set leak {}
    foreach c $cases {
        if {[dict get $c kind] eq "static"} {
            lappend leak [dict get [bench::static_figures $r $c $vdd] leakage]
        }
    }
    set half [expr {$load * $vdd * $vdd / 2}]
    set area [expr {[tcl::mathop::* {*}[bench::boundary $cell]]}]
    set worst {}
    foreach c $cases {
        if {[dict get $c kind] ne "arc"} continue
        set f [bench::arc_figures $r $c $vdd]
        set ref [dict create]
        foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set ref $k [dict get $f $k] }
        dict set ref rise_energy [expr {[dict get $f rise_energy] - $half}]
        dict set ref fall_energy [expr {[dict get $f fall_energy] - $half}]
        dict set ref cin [expr {([dict get $f cin_rise] + [dict get $f cin_fall]) / 2}]
        dict set ref leakage [expr {[tcl::mathop::+ {*}$leak] / [llength $leak]}]
        dict set ref area $area
        set a [dict get $c arc]
        if {[dict get $a kind] eq "when"} {
            dict set out codes [bench::code_of [dict get $model code] [lindex [dict get $a hold] 0]] $ref
            set row "$cell [dict get $a pin]->[dict get $model output]"
            set d [expr {[dict get $f cell_rise] + [dict get $f cell_fall]}]
            if {![dict exists $worst $row] || $d > [lindex [dict get $worst $row] 0]} { dict set worst $row [list $d $ref] }
        } else {
            dict set out "$cell [dict get $c name]" $ref
        }
    }
    dict for {row dr} $worst { dict set out $row [lindex $dr 1] }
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

# Every figure of the datasheet text against the references; a trim cell's
# per-code delays in the bench's order. Error listing the misses, else the
# ok lines.
proc gate {text refs {model {}} {codes {}} {order 1}} {
    set figs [figures_of $text]
    set ok {}
    set bad {}
    dict for {key ref} $refs {
        if {![dict exists $figs $key]} { lappend bad "row [join $key { }] missing" }
    }
    dict for {key row} $figs {
        lassign $key label corner
        if {![dict exists $refs $key]} { lappend bad "row [join $key { }] has no reference"; continue }
        dict for {k vk} $row {
            lassign $vk v kind
            set ref [dict get $refs $key $k]
            set msg "$label $corner $k: datasheet [bench::fmt $kind $v], [dict get $refs $key source] [bench::fmt $kind $ref]"
            if {[bench::within $kind $v $ref]} { lappend ok $msg } else { lappend bad $msg }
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
                    if {[bench::within $kind $v [dict get $ref $key]]} { lappend ok $msg } else { lappend bad $msg }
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
    if {[llength $bad]} { error "mismatch: [join $bad {; }]" }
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

# --- run -------------------------------------------------------------------------------

set jobs {}
foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set text [bench::slurp [bench::view $cell datasheet.md datasheet]]
        dict set texts $cell $text
        lassign [point_of $text] slew load
        dict set pts $cell [list $slew $load]
        foreach corner $corners {
            set net [bench::slurp [bench::netlist $cell $corner]]
            set cases {}
            foreach a [row_arcs $model] {
                lappend cases [dict merge [bench::arc d[bench::arc_tag $a] $cell [dict get $a pin] $slew $load [lindex [dict get $a hold] 0]] \
                                   [dict create name [bench::arc_name $model $a] arc $a]]
            }
            foreach st [bench::states [dict get $model inputs]] { lappend cases [bench::static s[bench::sid $st] $cell $st] }
            set jobs [dict merge $jobs [bench::jobs $cell bench_datasheet $corner $model [dict create $cell $net] $cases]]
            dict set all $cell/$corner $cases
        }
    }
}
set res [bench::by_corner [bench::run $jobs]]

# The text with one figure of a row replaced (side 0/1 of "r / f" fields).
proc patch {text label corner col side value} {
    set out {}
    set hit 0
    lassign [md_table $text "cell / arc"] head
    set c [lsearch -glob $head "$col*"]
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
    if {!$hit} { error "patch: no row $label $corner" }
    join $out \n
}

proc cell_of {text label corner col side} {
    lassign [md_table $text "cell / arc"] head rows
    set c [lsearch -glob $head "$col*"]
    foreach r $rows {
        if {[string map {** ""} [lindex $r 0]] eq $label && [lindex $r 1] eq $corner} {
            set parts [split [lindex $r $c] /]
            return [string trim [lindex $parts [expr {[llength $parts] > 1 ? $side : 0}]]]
        }
    }
}

proc judge {name text must} {
    lib::write_text [file join $::dir copy[incr ::n].md] $text
    set bad [catch {gate $text $::refs $::model $::codes} msg]
    set why [lindex [split [string range $msg 10 end] \;] 0]
    verdict $must $bad $msg "$::cell datasheet copy, $name: $why" "$::cell datasheet copy, $name passes"
}

# A row's delays and transitions (or the given columns) given another row's.
proc given {text to from corner {cols {delay transition}}} {
    foreach col $cols {
        foreach side {0 1} {
            set text [patch $text $to $corner $col $side [cell_of $text $from $corner $col $side]]
        }
    }
    return $text
}

# Two rows' columns exchanged.
proc exchange {text a b corner {cols {delay transition}}} {
    set out $text
    foreach col $cols {
        foreach side {0 1} {
            set out [patch $out $a $corner $col $side [cell_of $text $b $corner $col $side]]
            set out [patch $out $b $corner $col $side [cell_of $text $a $corner $col $side]]
        }
    }
    return $out
}

foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set text [dict get $texts $cell]
        lassign [dict get $pts $cell] slew load
        set refs {}
        set codes {}
        foreach corner $corners {
            set vdd [bench::vdd $corner]
            dict for {label ref} [cell_refs $cell $model [dict get $res $cell/$corner] [dict get $all $cell/$corner] $vdd $load] {
                if {$label eq "codes"} { dict set codes $corner $ref; continue }
                dict set refs [list $label $corner] [dict merge $ref {source bench}]
            }
        }
        # Kit peer rows: every row of the table that is not the cell's.
        dict for {key row} [figures_of $text] {
            lassign $key label corner
            if {[lindex $label 0] eq $cell} continue
            dict set refs $key [dict merge [kit_refs $corner {*}$label $slew $load] {source "kit Liberty"}]
        }

        puts [format "ok: %s datasheet point: input transition %.4g ps, load %.4g fF" $cell [expr {$slew * 1e12}] [expr {$load * 1e15}]]
        foreach line [gate $text $refs $model $codes] { puts "ok: $line" }
        foreach line [device_checks $text $cell] { puts "ok: $cell $line" }
        lassign [bench::boundary $cell] w h
        if {![regexp {([0-9.]+) x ([0-9.]+) um} $text -> dw dh] || abs($dw - $w) > 1e-6 || abs($dh - $h) > 1e-6} {
            error "$cell datasheet size does not match the layout boundary [format %.3f $w] x [format %.3f $h] um"
        }
        puts "ok: $cell size $dw x $dh um equals the layout boundary"

        # --- copies in build/: just past, planted ---
        set dir [file join $::root build $cell run bench_datasheet copies]
        file mkdir $dir
        set n 0
        set tt [lindex $corners 0]
        set rows [lmap k [dict keys $refs] {expr {[lindex $k 1] eq $tt && [lindex $k 0 0] eq $cell ? [lindex $k 0] : [continue]}}]
        # Just past each kind's tolerance, both sides, on the cell's first row.
        set row [list [lindex $rows 0] $tt]
        foreach {col side key kind} {delay 0 cell_rise delay delay 1 cell_fall delay
                transition 0 rise_transition transition transition 1 fall_transition transition
                energy 0 rise_energy energy energy 1 fall_energy energy
                {C in} 0 cin capacitance leakage 0 leakage leakage area 0 area area} {
            set ref [dict get $refs $row $key]
            set unit [dict get $units [lindex [lsearch -inline [lindex [md_table $text "cell / arc"] 0] "$col*"] end]]
            foreach v [bench::just_past $kind $ref] must {fail fail pass pass} side_ {hi lo hi lo} {
                set t [patch $text {*}$row $col $side [format %.6g [expr {$v / $unit}]]]
                set bad [catch {gate $t $refs} msg]
                lib::write_text [file join $dir copy[incr n].md] $t
                verdict $must $bad $msg "$cell datasheet copy, $key just past $side_ ([bench::fmt $kind $v], reference [bench::fmt $kind $ref]): [lindex [split [string range $msg 10 end] \;] 0]" \
                    "$cell datasheet copy, $key just inside $side_ ([bench::fmt $kind $v], reference [bench::fmt $kind $ref]) passes"
            }
        }
        # Planted: a factor of 2, swapped edges, min for max, exchanged rows.
        foreach {col side} {delay 0 transition 1 energy 0 {C in} 0 leakage 0 area 0} {
            set v [cell_of $text {*}$row $col $side]
            judge "$col [expr {$side ? "fall" : "rise"}] x2" [patch $text {*}$row $col $side [expr {$v * 2}]] fail
            judge "$col [expr {$side ? "fall" : "rise"}] x0.5" [patch $text {*}$row $col $side [expr {$v * 0.5}]] fail
        }
        foreach col {delay transition energy} {
            set r [cell_of $text {*}$row $col 0]
            set f [cell_of $text {*}$row $col 1]
            judge "$col rise and fall swapped" [patch [patch $text {*}$row $col 0 $f] {*}$row $col 1 $r] fail
        }
        # the cell's slowest and fastest rows by the bench at the first corner
        if {[llength $rows] > 1} {
            set by [lsort -real -index 0 [lmap k $rows {
                list [expr {[dict get $refs [list $k $tt] cell_rise] + [dict get $refs [list $k $tt] cell_fall]}] $k
            }]]
            set fast [lindex $by 0 1]
            set slow [lindex $by end 1]
            judge "min for max: $slow given $fast's delays and transitions" [given $text $slow $fast $tt] fail
            judge "rows of $slow and $fast exchanged" [exchange $text $slow $fast $tt] fail
        }
        # The codes table: code 0's delay just past its tolerance (the order
        # left out: a delay within tolerance may be out of order), x2, rise
        # and fall swapped, codes exchanged (0 and 15: far apart; 7 and 8:
        # each within tolerance of the other, the order catches them), every
        # code given the fastest's.
        if {[dict size $codes]} {
            set cs [lsort -integer [dict keys [dict get $codes $tt]]]
            set t0 [bench::code_tables $text]
            set ref [dict get $codes $tt 0 cell_rise]
            foreach v [bench::just_past delay $ref] must {fail fail pass pass} side_ {hi lo hi lo} {
                set t [bench::code_patch $text $tt 0 rise $v]
                set bad [catch {gate $t $refs $model $codes 0} msg]
                verdict $must $bad $msg "$cell datasheet copy, code 0 rise delay just past $side_ ([bench::fmt delay $v], bench [bench::fmt delay $ref]): [lindex [split [string range $msg 10 end] \;] 0]" \
                    "$cell datasheet copy, code 0 rise delay just inside $side_ ([bench::fmt delay $v], bench [bench::fmt delay $ref]) passes"
            }
            set d [dict get $t0 $tt 0 rise]
            judge "code 0 rise delay x2" [bench::code_patch $text $tt 0 rise [expr {2 * $d}]] fail
            judge "code 0 rise delay x0.5" [bench::code_patch $text $tt 0 rise [expr {0.5 * $d}]] fail
            judge "code 0 rise and fall delays swapped" \
                [bench::code_patch [bench::code_patch $text $tt 0 rise [dict get $t0 $tt 0 fall]] $tt 0 fall $d] fail
            set last [lindex $cs end]
            foreach {i j} [list 0 $last 7 8] {
                set t $text
                foreach k {rise fall} {
                    set t [bench::code_patch [bench::code_patch $t $tt $i $k [dict get $t0 $tt $j $k]] $tt $j $k [dict get $t0 $tt $i $k]]
                }
                judge "delays of codes $i and $j exchanged" $t fail
            }
            set t $text
            foreach k $cs {
                foreach e {rise fall} { set t [bench::code_patch $t $tt $k $e [dict get $t0 $tt $last $e]] }
            }
            judge "min for max: every code's delays given code $last's" $t fail
        }
        set lmin [tcl::mathfunc::min {*}[lmap c [dict get $all $cell/$tt] {
            if {[dict get $c kind] ne "static"} continue
            dict get [bench::static_figures [dict get $res $cell/$tt] $c [bench::vdd $tt]] leakage
        }]]
        judge "min for max: leakage of the least leaky state for the mean" \
            [patch $text {*}$row leakage 0 [format %.4g [expr {$lmin / 1e-12}]]] fail
    }
}
bench::finish
