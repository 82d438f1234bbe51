# Datasheet figures against the independent bench (tests/benches), for every
# cell: each figure of the cell's rows (delay, transition, energy, input
# capacitance, leakage at each sign-off corner, for each arc the Liberty has:
# a trim cell's row per code; a cell of several outputs a row per timing
# group, its `when` in brackets) against a simulation at the datasheet's own
# stated point; a trim cell's per-code delays in the bench's order; a cell of
# several outputs its headline unit delay (the path its .bench.tcl names)
# and its table beside the kit (delay, supply energy, area and their
# ratios); the area and size against the layout's boundary; the device table
# against the extracted netlist; the kit rows against the kit's Liberty, read
# and interpolated by the bench's own reader. Reader and gate:
# tests/benches/datasheet.tcl, datasheet_multi.tcl. Tolerances:
# tests/benches/tolerances.tcl. Copies in build/ with one figure just past its
# tolerance on each side fail, just inside pass; a factor of 2, a swapped
# edge, min for max and exchanged rows (arcs, codes) are caught.
# A sequential cell (an ff in its Liberty: a TDC bin) has its own sheet
# (tests/benches/datasheet_seq.tcl): its timing table's rows of the cell
# against the bench at the sheet's point (arcs simulated, setup, hold and
# pulse widths found by the bench's bisection at that transition, energy
# per sample from the clock's own edges), the kit flop's against the kit's
# Liberty; the devices by gate and the size. Copies: each kind just past
# its tolerance, setup halved, hold's sign flipped, CLK->Q rise and fall
# swapped, the energy doubled, the cell's and the kit's rows exchanged.
# The sheet's code density and tau are the TDC bench's (tests 2x), not
# re-derived here.
# Each copy counts as caught only when the datasheet gate names the figure
# it changed (its row, corner and key) past its tolerance; any other
# outcome fails the test (tests/judge.tcl). A copy of the first cell's
# datasheet with a figure the reader cannot read ("n/a") must be judged a
# failure of the bench, not caught.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set corners [bench::corners]

source [file join $::root tests benches datasheet.tcl]
source [file join $::root tests benches datasheet_multi.tcl]
source [file join $::root tests benches datasheet_seq.tcl]

# --- run -------------------------------------------------------------------------------

set jobs {}
foreach cell [bench::cells] {
    bench::try_cell $cell {
        set model [bench::model $cell]
        set text [bench::slurp [bench::view $cell datasheet.md datasheet]]
        dict set texts $cell $text
        lassign [point_of $text] slew load
        dict set pts $cell [list $slew $load]
        if {[bench::is_seq $model]} {
            foreach corner $corners {
                set L [bench::liberty $cell $corner]
                set net [bench::slurp [bench::netlist $cell $corner]]
                set cases [lmap a [row_arcs $model] {
                    bench::arc d[bench::arc_tag $a] $cell [dict get $a pin] $slew $load [lindex [dict get $a hold] 0] [dict get $a out]
                }]
                dict set all $cell/$corner $cases
                set jobs [dict merge $jobs [bench::jobs $cell bench_datasheet $corner $model [dict create $cell $net] $cases]]
                set crit [bench::criterion $L $cell $model]
                set searches {}
                foreach kind {setup hold mpw_high mpw_low} {
                    foreach e {rise fall} { lappend searches [bench::search ${kind}_$e $kind $e $slew $slew [dict get $crit load]] }
                }
                set d [bench::run_dir $cell bench_datasheet/$corner/search]
                dict set jobs $cell/$corner/search [list $d [bench::search_deck $corner $model $cell [dict create $cell $net] $searches [dict get $crit pushout]]]
            }
            continue
        }
        foreach corner $corners {
            set net [bench::slurp [bench::netlist $cell $corner]]
            set cases {}
            foreach a [row_arcs $model] {
                lappend cases [dict merge [bench::arc d[bench::arc_tag $a] $cell [dict get $a pin] $slew $load [lindex [dict get $a hold] 0] [dict get $a out]] \
                                   [dict create name [bench::arc_name $model $a] arc $a]]
            }
            foreach st [bench::states [dict get $model inputs]] { lappend cases [bench::static s[bench::sid $st] $cell $st] }
            set jobs [dict merge $jobs [bench::jobs $cell bench_datasheet $corner $model [dict create $cell $net] $cases]]
            dict set all $cell/$corner $cases
        }
    }
}
set raw [bench::run_cases $jobs]
set res [bench::by_corner [dict filter $raw script {k v} {expr {![string match */search $k]}}]]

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

# A copy judged by the whole gate: must fail (the gate naming why, a glob)
# or pass.
proc judge {name text must why} {
    lib::write_text [file join $::dir copy[incr ::n].md] $text
    judge::expect $must "$::cell datasheet copy, $name" datasheet $why \
        [judge::run {gate $text $::refs $::model $::codes 1 $::multi}]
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
        if {[bench::is_seq $model]} {
            set clk [dict get $model ff clock]
            set refs {}
            foreach corner $corners {
                set cr [seq_cell_refs $cell $model [dict get $res $cell/$corner] [dict get $all $cell/$corner] \
                            [dict get $raw $cell/$corner/search] [bench::vdd $corner]]
                dict set refs [list $cell $corner] [dict merge $cr [dict create source bench cell $cell]]
                foreach peer [spec kit_peers $cell] {
                    set p [string map {sky130_fd_sc_hd__ ""} $peer]
                    dict set refs [list $p $corner] [dict merge [seq_kit_refs $corner $p $slew $load] [dict create source "kit Liberty" cell $p]]
                }
            }
            puts [format "ok: %s datasheet point: input transition %.4g ps, load %.4g fF" $cell [expr {$slew * 1e12}] [expr {$load * 1e15}]]
            foreach line [seq_sheet_gate $text $refs $clk] { puts "ok: $line" }
            foreach line [device_gate_checks $text $cell] { puts "ok: $cell $line" }
            lassign [bench::boundary $cell] w h
            if {![regexp {([0-9.]+) x ([0-9.]+) um} $text -> dw dh] || abs($dw - $w) > 1e-6 || abs($dh - $h) > 1e-6} {
                error "$cell datasheet size does not match the layout boundary [format %.3f $w] x [format %.3f $h] um"
            }
            puts "ok: $cell size $dw x $dh um equals the layout boundary"
            # copies in build/: just past, planted
            set dir [file join $::root build $cell run bench_datasheet copies]
            file mkdir $dir
            set n 0
            set tt [lindex $corners 0]
            set row [dict get $refs [list $cell $tt]]
            set sjudge {{name text must why} {
                upvar 1 dir dir n n refs refs clk clk cell cell
                lib::write_text [file join $dir copy[incr n].md] $text
                judge::expect $must "$cell datasheet copy, $name" datasheet $why [judge::run {seq_sheet_gate $text $refs $clk}]
            }}
            foreach {key kind} {clkq_rise delay setup_rise delay hold_fall delay mpw_low delay e_sample energy cap_clk capacitance area area} {
                set ref [dict get $row $key]
                foreach v [bench::just_past $kind $ref] must {fail fail pass pass} side {hi lo hi lo} {
                    apply $sjudge "$key just [expr {$must eq "fail" ? "past" : "inside"}] $side ([bench::fmt $kind $v], bench [bench::fmt $kind $ref])" \
                        [seq_patch $text $cell $tt $key $v $clk] $must "[judge::lit "$cell $tt $key"]: *, past the $kind tolerance*"
                }
            }
            set figs [seq_sheet_rows $text $clk]
            set mine [dict get $figs [list $cell $tt]]
            set val {{k} { upvar 1 mine mine; lindex [dict get $mine $k] 0 }}
            set t1 [seq_patch [seq_patch $text $cell $tt setup_rise [expr {0.5 * [apply $val setup_rise]}] $clk] $cell $tt setup_fall [expr {0.5 * [apply $val setup_fall]}] $clk]
            apply $sjudge "setup halved" $t1 fail "[judge::lit "$cell $tt setup_"]*: *, past the delay tolerance*"
            set t1 [seq_patch [seq_patch $text $cell $tt hold_rise [expr {-[apply $val hold_rise]}] $clk] $cell $tt hold_fall [expr {-[apply $val hold_fall]}] $clk]
            apply $sjudge "hold with its sign flipped" $t1 fail "[judge::lit "$cell $tt hold_"]*: *, past the delay tolerance*"
            set t1 [seq_patch [seq_patch $text $cell $tt clkq_rise [apply $val clkq_fall] $clk] $cell $tt clkq_fall [apply $val clkq_rise] $clk]
            apply $sjudge "CLK->Q rise and fall swapped" $t1 fail "[judge::lit "$cell $tt clkq_"]*: *, past the delay tolerance*"
            apply $sjudge "energy per sample x2" [seq_patch $text $cell $tt e_sample [expr {2 * [apply $val e_sample]}] $clk] fail \
                "[judge::lit "$cell $tt e_sample"]: *, past the energy tolerance*"
            apply $sjudge "min pulse high and low swapped" \
                [seq_patch [seq_patch $text $cell $tt mpw_high [apply $val mpw_low] $clk] $cell $tt mpw_low [apply $val mpw_high] $clk] fail \
                "[judge::lit "$cell $tt mpw_"]*: *, past the delay tolerance*"
            foreach peer [spec kit_peers $cell] {
                set p [string map {sky130_fd_sc_hd__ ""} $peer]
                set kit [dict get $figs [list $p $tt]]
                apply $sjudge "$p CLK->Q rise x2" [seq_patch $text $p $tt clkq_rise [expr {2 * [lindex [dict get $kit clkq_rise] 0]}] $clk] fail \
                    "[judge::lit "$p $tt clkq_rise"]: *, past the delay tolerance*"
                set t1 $text
                foreach k {clkq_rise clkq_fall setup_rise setup_fall hold_rise hold_fall} {
                    set t1 [seq_patch [seq_patch $t1 $cell $tt $k [lindex [dict get $kit $k] 0] $clk] $p $tt $k [apply $val $k] $clk]
                }
                apply $sjudge "the rows of $cell and $p exchanged (CLK->Q, setup, hold)" $t1 fail \
                    "[judge::lit "$cell $tt "]*: *, past the delay tolerance*"
            }
            if {$cell eq [lindex [bench::cells] 0]} {
                apply $sjudge "the first figure of the timing table 'n/a' (a figure the reader cannot read)" [garble $text "cell | corner"] crash ""
            }
            continue
        }
        set refs {}
        set codes {}
        foreach corner $corners {
            set vdd [bench::vdd $corner]
            set cr [cell_refs $cell $model [dict get $res $cell/$corner] [dict get $all $cell/$corner] $vdd $load]
            dict set crefs $corner $cr
            if {[dict size [dict get $cr codes]]} { dict set codes $corner [dict get $cr codes] }
        }
        # The cell's rows by the arc each names; kit peer rows: every other row.
        set seen {}
        dict for {key row} [figures_of $text] {
            lassign $key label corner
            if {[lindex $label 0] eq $cell} {
                set k [row_ref $model $label]
                if {[list $corner $k] in $seen} { error "$cell datasheet: two rows of [join $k { }] at $corner" }
                lappend seen [list $corner $k]
                dict set refs $key [dict merge [dict get $crefs $corner {*}$k] {source bench}]
            } else {
                dict set refs $key [dict merge [kit_refs $corner {*}$label $slew $load] {source "kit Liberty"}]
            }
        }
        foreach corner $corners {
            foreach k [row_keys $model] {
                if {[list $corner $k] ni $seen} { error "$cell datasheet: no row at $corner for [join $k { }]" }
            }
        }

        # A cell of several outputs: its unit delay (the path its table names)
        # and the table beside the kit, whose kit rows the kit's Liberty gives.
        set multi {}
        if {[llength [dict get $model outputs]] > 1} {
            set unit [bench::table $cell unit]
            if {![dict exists $unit path]} { error "$cell: no unit {path .. when ..} in cells/$cell/$cell.bench.tcl" }
            set kit {}
            foreach r [lindex [md_table $text "cell / path"] 1] {
                set label [string map {** ""} [lindex $r 0]]
                if {[lindex $label 0] eq $cell} continue
                dict set kit [lindex $r 1] $label [kit_refs [lindex $r 1] {*}$label $slew $load]
            }
            set multi [dict create unit [list [dict get $unit path] [dict get $unit when]] crefs $crefs kit $kit load $load]
        }
        puts [format "ok: %s datasheet point: input transition %.4g ps, load %.4g fF" $cell [expr {$slew * 1e12}] [expr {$load * 1e15}]]
        foreach line [gate $text $refs $model $codes 1 $multi] { puts "ok: $line" }
        set devs [expr {[string match "*| type | gate*" $text] ? "device_checks" : "device_gate_checks"}]
        foreach line [$devs $text $cell] { puts "ok: $cell $line" }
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
            foreach v [past $kind $ref] must {fail fail pass pass} side_ {hi lo hi lo} {
                set t [patch $text {*}$row $col $side [format %.6g [expr {$v / $unit}]]]
                lib::write_text [file join $dir copy[incr n].md] $t
                judge::expect $must "$cell datasheet copy, $key just [expr {$must eq "fail" ? "past" : "inside"}] $side_ ([bench::fmt $kind $v], reference [shown $kind $ref])" \
                    datasheet "[judge::lit "[lindex $row 0] $tt $key"]: *, past the $kind tolerance*" [judge::run {gate $t $refs}]
            }
        }
        # Planted: a factor of 2, swapped edges, min for max, exchanged rows.
        set label [lindex $row 0]
        foreach {col side key} {delay 0 cell_rise transition 1 fall_transition energy 0 rise_energy {C in} 0 cin leakage 0 leakage area 0 area} {
            set v [cell_of $text {*}$row $col $side]
            set why "[judge::lit "$label $tt $key"]: *, past the * tolerance*"
            set name [expr {$col in {delay transition energy} ? ($side ? "$col fall" : "$col rise") : $col}]
            judge "$name x2" [patch $text {*}$row $col $side [expr {$v * 2}]] fail $why
            judge "$name x0.5" [patch $text {*}$row $col $side [expr {$v * 0.5}]] fail $why
        }
        foreach col {delay transition energy} key {cell_ *_transition *_energy} {
            set r [cell_of $text {*}$row $col 0]
            set f [cell_of $text {*}$row $col 1]
            judge "$col rise and fall swapped" [patch [patch $text {*}$row $col 0 $f] {*}$row $col 1 $r] fail \
                "[judge::lit "$label $tt "]$key*: *, past the * tolerance*"
        }
        # the cell's slowest and fastest rows by the bench at the first corner
        if {[llength $rows] > 1} {
            set by [lsort -real -index 0 [lmap k $rows {
                list [expr {[dict get $refs [list $k $tt] cell_rise] + [dict get $refs [list $k $tt] cell_fall]}] $k
            }]]
            set fast [lindex $by 0 1]
            set slow [lindex $by end 1]
            judge "min for max: $slow given $fast's delays and transitions" [given $text $slow $fast $tt] fail \
                "[judge::lit "$slow $tt "]*: *, past the * tolerance*"
            judge "rows of $slow and $fast exchanged" [exchange $text $slow $fast $tt] fail \
                "[judge::lit "$slow $tt "]*: *, past the * tolerance*"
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
            set why0 "[judge::lit "$cell code 0 $tt cell_rise"]: *, past the delay tolerance*"
            foreach v [bench::just_past delay $ref] must {fail fail pass pass} side_ {hi lo hi lo} {
                set t [bench::code_patch $text $tt 0 rise $v]
                judge::expect $must "$cell datasheet copy, code 0 rise delay just [expr {$must eq "fail" ? "past" : "inside"}] $side_ ([bench::fmt delay $v], bench [bench::fmt delay $ref])" \
                    datasheet $why0 [judge::run {gate $t $refs $model $codes 0}]
            }
            set d [dict get $t0 $tt 0 rise]
            judge "code 0 rise delay x2" [bench::code_patch $text $tt 0 rise [expr {2 * $d}]] fail $why0
            judge "code 0 rise delay x0.5" [bench::code_patch $text $tt 0 rise [expr {0.5 * $d}]] fail $why0
            judge "code 0 rise and fall delays swapped" \
                [bench::code_patch [bench::code_patch $text $tt 0 rise [dict get $t0 $tt 0 fall]] $tt 0 fall $d] fail \
                "[judge::lit "$cell code 0 $tt cell_"]*: *, past the delay tolerance*"
            set last [lindex $cs end]
            foreach {i j} [list 0 $last 7 8] {
                set t $text
                foreach k {rise fall} {
                    set t [bench::code_patch [bench::code_patch $t $tt $i $k [dict get $t0 $tt $j $k]] $tt $j $k [dict get $t0 $tt $i $k]]
                }
                # far apart, each code's delay is past the tolerance; adjacent
                # codes lie within it of each other: the order check says so
                set why [expr {$j - $i > 1 ? "[judge::lit "$cell code $i $tt cell_"]*: *, past the delay tolerance*"
                               : "[judge::lit "$cell $tt code order of cell_"]*: out of order: *"}]
                judge "delays of codes $i and $j exchanged" $t fail $why
            }
            set t $text
            foreach k $cs {
                foreach e {rise fall} { set t [bench::code_patch $t $tt $k $e [dict get $t0 $tt $last $e]] }
            }
            judge "min for max: every code's delays given code $last's" $t fail \
                "[judge::lit "$cell code 0 $tt cell_"]*: *, past the delay tolerance*"
        }
        set lmin [tcl::mathfunc::min {*}[lmap c [dict get $all $cell/$tt] {
            if {[dict get $c kind] ne "static"} continue
            dict get [bench::static_figures [dict get $res $cell/$tt] $c [bench::vdd $tt] $model] leakage
        }]]
        # (where the least leaky state lies past the tolerance of the mean)
        set lmean [dict get $refs $row leakage]
        if {![bench::within leakage $lmean $lmin]} {
            judge "min for max: leakage of the least leaky state for the mean" \
                [patch $text {*}$row leakage 0 [format %.4g [expr {$lmin / 1e-12}]]] fail \
                "[judge::lit "$label $tt leakage"]: *, past the leakage tolerance*"
        } else {
            puts "ok: $cell: the least leaky state ([bench::fmt leakage $lmin]) lies within the tolerance of the mean ([bench::fmt leakage $lmean]): no min for max to plant"
        }
        # A cell of several outputs: the headline unit delay just past its
        # tolerance, x2 and its edges swapped; the table beside the kit with
        # the unit's energy x2, a ratio off by 2 and a kit row's delay x2.
        if {[dict size $multi]} {
            set keys [path_keys $model {*}[dict get $multi unit]]
            set ref [lindex [dict get [unit_ref [dict get $crefs $tt] $keys] rise] 0]
            foreach v [bench::just_past delay $ref] must {fail fail pass pass} side_ {hi lo hi lo} {
                judge "unit delay rise at $tt just [expr {$must eq "fail" ? "past" : "inside"}] $side_ ([bench::fmt delay $v], bench [bench::fmt delay $ref])" \
                    [unit_patch $text $tt 0 $v] $must "[judge::lit "unit delay $tt rise"]: *, past the delay tolerance*"
            }
            lassign [dict get [lindex [unit_of $text] 2] $tt] ud uf
            judge "unit delay rise at $tt x2" [unit_patch $text $tt 0 [expr {2 * $ud}]] fail "[judge::lit "unit delay $tt rise"]: *, past the delay tolerance*"
            # rise and fall swapped, where they differ past the tolerance (a
            # unit tuned to match them has no swap to catch)
            if {![bench::within delay $ud $uf]} {
                judge "unit delay rise and fall at $tt swapped" [unit_patch [unit_patch $text $tt 0 $uf] $tt 1 $ud] fail \
                    "[judge::lit "unit delay $tt "]*: *, past the delay tolerance*"
            } else {
                puts "ok: $cell unit delay rise and fall at $tt agree within the tolerance: no swap to plant"
            }
            set brows [lmap r [lindex [md_table $text "cell / path"] 1] {
                expr {[lindex $r 1] eq $tt ? [string map {** ""} [lindex $r 0]] : [continue]}
            }]
            set unitrow [lsearch -inline $brows "$cell *"]
            # the unit's rise supply energy beside the kit just past its
            # tolerance (its energy per delay made to agree, so only the
            # energy is off)
            set eref [lindex [dict get [unit_ref [dict get $crefs $tt] $keys] rise] 1]
            set ds [lmap k {0 1} {table_field $text "cell / path" $unitrow $tt delay $k}]
            set ef [table_field $text "cell / path" $unitrow $tt energy 1]
            foreach v [bench::just_past energy $eref] must {fail fail pass pass} side_ {hi lo hi lo} {
                set er [format %.2f [expr {$v / 1e-15}]]
                set t [table_patch $text "cell / path" $unitrow $tt energy 0 $er]
                set t [table_patch $t "cell / path" $unitrow $tt {energy per} 0 [format %.3f [expr {($er + $ef) / ([lindex $ds 0] + [lindex $ds 1])}]]]
                judge "beside the kit, the unit's rise energy at $tt just [expr {$must eq "fail" ? "past" : "inside"}] $side_ ($er fJ, bench [bench::fmt energy $eref])" $t $must \
                    "[judge::lit "beside $unitrow $tt energy rise"]: *, past the energy tolerance*"
            }
            foreach {col name k miss} {energy "rise energy" 2 "energy rise" {delay per} "delay per area" 2 "delay per area" {energy per} "energy per delay" 0.5 "energy per delay"} {
                set v [table_field $text "cell / path" $unitrow $tt $col 0]
                judge "beside the kit, the unit's $name x$k" [table_patch $text "cell / path" $unitrow $tt $col 0 [format %.6g [expr {$v * $k}]]] fail \
                    "[judge::lit "beside $unitrow $tt $miss"]: *, past *"
            }
            set kitrow [lsearch -inline -not $brows "$cell *"]
            if {$kitrow ne ""} {
                set v [table_field $text "cell / path" $kitrow $tt delay 0]
                judge "beside the kit, $kitrow delay rise x2" [table_patch $text "cell / path" $kitrow $tt delay 0 [format %.6g [expr {$v * 2}]]] fail \
                    "[judge::lit "beside $kitrow $tt delay rise"]: *, past the delay tolerance*"
            }
        }
        # The crash copy (the first cell's): a figure the reader cannot read.
        if {$cell eq [lindex [bench::cells] 0]} {
            judge "the first figure of the timing table 'n/a' (a figure the reader cannot read)" [garble $text "cell / arc"] crash ""
        }
    }
}
bench::finish
