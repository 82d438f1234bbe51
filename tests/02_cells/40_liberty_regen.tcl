# Each cell's committed Liberty against the one the build stage
# (02_cells/00_rebuild) regenerated from the rebuilt layout (tcl/char.tcl,
# in build/<cell>/char/: read here, not characterised again):
# every figure within spec.yaml's tolerances.liberty_regenerated (1% or,
# for times, 0.5 ps, whichever is larger), all else identical. Then copies
# of the regenerated Liberty in build/: one delay +-1.1% fails and +0.9%
# passes; a small delay (or, where no delay is under 50 ps, a transition)
# +-0.55 ps fails and +0.45 ps passes; energies the
# same around 1%; a delay halved (for a cell with `when`, one code's), a
# swapped timing sense and swapped rise/fall tables are caught; for a
# sequential cell a setup halved, a hold's sign flipped, the pulse widths
# high and low exchanged and another push-out criterion too. The
# characteriser's data is compared with the spec, and a netlist without
# parasitics (the schematic or LVS one) is refused. Everything cell-specific
# comes from the cell's info; cells run in order, fe_dcoen_1 first.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests views.tcl]

set tol [spec tolerances liberty_regenerated]
set rel [dict get $tol rel]
set abs [dict get $tol abs_ns]

# ---- the characteriser's data against spec.yaml ----
set th [fetsize::char::data thresholds]
dict for {k v} [spec liberty threshold_pct] {
    check {[dict get $th $k] == $v} "liberty threshold $k = $v % as spec"
}
check {[fetsize::char::data slew_derate] == [spec liberty slew_derate_from_library]} \
    "slew_derate_from_library as spec"
lassign [split [spec liberty table_min] x] n1 n2
check {[llength [fetsize::char::data slews]] >= $n1 && [llength [fetsize::char::data loads]] >= $n2} \
    "tables at least [spec liberty table_min]"

# The n-th (1-based) `group (` table of text: {start of its values(...),
# {first last} index of each number in it, the numbers}. An input pin's
# power table (power_inputs_1, a sequential cell's) is not counted: the
# arcs' tables are.
proc values_of {text group n} {
    set at -1
    for {set i 0} {$i < $n} {incr i} {
        set at [string first "$group (" $text [expr {$at + 1}]]
        while {$at >= 0 && [string match "$group (\"power_inputs_1\")*" [string range $text $at $at+60]]} {
            set at [string first "$group (" $text [expr {$at + 1}]]
        }
    }
    set v [string first "values(" $text $at]
    set e [string first ");" $text $v]
    set idx [regexp -all -inline -indices {[-0-9.]+} [string range $text $v $e]]
    return [list $v $idx [lmap r $idx { string range $text [expr {$v + [lindex $r 0]}] [expr {$v + [lindex $r 1]}] }]]
}
# The text with number k of that table changed: "half", a factor, or +-ns.
proc edited {text group n k f} {
    lassign [values_of $text $group $n] v idx nums
    lassign [lindex $idx $k] a b
    set x [lindex $nums $k]
    set y [format %.10f [expr {$f eq "half" ? $x / 2.0 : (([string index $f 0] in {+ -}) ? $x + $f : $x * $f)}]]
    return [list [string replace $text [expr {$v + $a}] [expr {$v + $b}] $y] $x $y]
}
# Which `group (` table (1-based) belongs to the timing group whose sdf_cond is cond.
proc table_of_cond {text group cond} {
    set at [string first "sdf_cond : \"$cond\"" $text]
    if {$at < 0} { error "no timing group with sdf_cond $cond" }
    set n 0
    set i -1
    while {[set i [string first "$group (" $text [expr {$i + 1}]]] >= 0 && $i < $at} { incr n }
    return $n
}
proc case {name text} {
    set f [file join $::work $name.lib]
    fetsize::write_file $f $text
    return $f
}
proc gate {f} { fetsize::views::lib::check $f $::src $::rel $::abs }
proc verdict {want f what {group *}} {
    if {$want eq "fail"} {
        must_fail "FE-0457:*: 1 figure(s) off*$group*" [list gate $f] "$what fails the compare"
    } else {
        gate $f
        puts "ok: $what passes the compare"
    }
}

# Each kind of limit, just past it on each side and just inside: on the
# table entry (of the first arc's first group) where that limit governs.
proc limit_cases {pin group pick kind cases} {
    set nums [lindex [values_of $::text $group 1] 2]
    set k [lindex [lsort -real {*}$pick -indices $nums] 0]
    set x [lindex $nums $k]
    set floor [expr {$kind eq "time" ? $::abs : [fetsize::char::data compare_floor $kind]}]
    set governs [expr {[string index [lindex $cases 0] 0] eq "x" ? "relative" : "absolute"}]
    set holds [expr {$governs eq "relative" ? abs($x) * $::rel > $floor : abs($x) * $::rel < $floor}]
    check {$holds} "$pin $group $x: the $governs limit governs ($kind floor $floor)"
    foreach {f want} $cases {
        lassign [edited $::text $group 1 $k [string trimleft $f x]] t x y
        verdict $want [case ${group}_$f $t] "$pin $group $f ($x -> $y)" $group
    }
}

# ---- regenerate (or reuse this run's cache) and compare, per cell ----
each_cell cell {
    puts "== $cell"
    set info [fetsize::char::cell $cell]
    set peers [dict keys [dict get $info peers]]
    if {![catch {spec kit_peers $cell} want]} {
        foreach p $want { check {$p in $peers} "$cell: spec kit_peer $p is among its datasheet peers" }
    }

    # a pre-layout netlist is refused
    set dir [built $cell]
    foreach f [list [file join $dir $cell.lvs.spice] [file join $::root cells $cell $cell.cdl]] {
        must_fail {FE-0443:*not an R+C extracted netlist*} {
            fetsize::char::ports $f $cell
        } "[file tail $f] fed to the characteriser"
    }

    foreach corner [fetsize::corners 1] {
        set lib [fetsize::build_dir $cell char $cell.$corner.lib]
        check {[file exists $lib.key] && [fetsize::read_file $lib.key] eq [fetsize::char::key $cell $corner]} \
            "$cell $corner: the build stage's Liberty, read (not characterised again)"
    }
    set t0 [clock milliseconds]
    set regen [fetsize::char::libraries $cell]
    puts "regenerated in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    foreach {corner lib} $regen {
        set committed [file join $::root cells $cell $cell.$corner.lib]
        fetsize::views::lib::check $committed $lib $rel $abs
        puts "ok: $corner: committed Liberty within $rel or $abs ns of the regenerated one"
    }

    # just past the limit, on copies of the regenerated tt Liberty
    set corner tt_025C_1v80
    set src [dict get $regen $corner]
    set text [fetsize::read_file $src]
    set work [fetsize::build_dir $cell liberty_cases]
    file delete -force $work
    file mkdir $work
    set gs [fetsize::char::timing $info]
    set pin [lindex [fetsize::char::arc_pins $info] 0]
    limit_cases $pin cell_rise -decreasing time {x1.011 fail x0.989 fail x1.009 pass x0.991 pass}
    # the absolute limit on the first of the first group's time tables
    # with an entry it governs (a delay under 50 ps; else a transition)
    set small [lindex [lmap q {cell_fall cell_rise fall_transition rise_transition} {
        set nums [lindex [values_of $text $q 1] 2]
        if {[tcl::mathfunc::min {*}[lmap x $nums {expr {abs($x)}}]] * $rel >= $abs} continue
        set q
    }] 0]
    limit_cases $pin $small -increasing time {+0.00055 fail -0.00055 fail +0.00045 pass -0.00045 pass}
    limit_cases $pin rise_power -decreasing energy {x1.011 fail x0.989 fail x1.009 pass x0.991 pass}
    limit_cases $pin fall_power -increasing energy {x1.011 fail x0.989 fail x1.009 pass x0.991 pass}

    # damage: a delay halved (the last group's; for a `when` arc, one
    # code's), a sense swapped (non-numeric content), rise and fall tables
    # swapped
    set last [lindex $gs end]
    set W [fetsize::char::conds $info]
    if {[dict get $last state] ne ""} {
        set code [expr {(1 << [llength $W]) / 2 - 1}]
        set n [table_of_cond $text cell_rise [fetsize::char::cond_sdf $W $code]]
        set what "code $code's"
    } else {
        set n [llength $gs]
        set what "[dict get $last from]->[dict get $last to][expr {[dict get $last when] eq "" ? "" : " when [dict get $last when]"}]"
    }
    lassign [edited $text cell_rise $n 24 half] t x y
    must_fail {FE-0457:*cell_rise*} [list gate [case halved $t]] "a Liberty delay halved ($what cell_rise $x -> $y ns)"
    set sense [dict get [lindex $gs 0] sense]
    set t [string map [list $sense [expr {$sense eq "negative_unate" ? "positive_unate" : "negative_unate"}]] $text]
    must_fail {FE-0457:*timing_sense*} [list gate [case sense $t]] "timing_sense swapped"
    set t [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $text]
    must_fail {FE-0457:*cell_*} [list gate [case edges $t]] "cell_rise and cell_fall tables swapped"

    # a sequential cell: a setup entry halved, a hold entry's sign flipped,
    # the pulse widths high and low exchanged, a constraint's criterion
    if {[fetsize::char::seq $info]} {
        foreach {type how} {setup_rising half hold_rising flip} {
            set at [string first "timing_type : \"$type\"" $text]
            set i [string last "rise_constraint (" $text $at]
            set v [expr {[string first "values(\"" $text $i] + 8}]
            set idx [lindex [regexp -all -inline -indices -- {-?[0-9.]+} [string range $text $v [string first ");" $text $v]]] 4]
            set x [string range $text [expr {$v + [lindex $idx 0]}] [expr {$v + [lindex $idx 1]}]]
            set y [format %.10f [expr {$how eq "half" ? $x / 2.0 : -$x}]]
            set t [string replace $text [expr {$v + [lindex $idx 0]}] [expr {$v + [lindex $idx 1]}] $y]
            must_fail {FE-0457:*rise_constraint*} [list gate [case $type $t]] "$type rise_constraint's middle entry $x -> $y ns"
        }
        set at [string first "timing_type : \"min_pulse_width\"" $text]
        set i [string last "fall_constraint (" $text $at]
        set t [string replace $text $i [expr {$i + 14}] "rise_constraint"]
        set j [string first "rise_constraint (" $t [expr {$i + 16}]]
        set t [string replace $t $j [expr {$j + 14}] "fall_constraint"]
        must_fail {FE-0457:*_constraint*} [list gate [case mpw $t]] "min_pulse_width high and low exchanged"
        set deg [fetsize::char::data seq degrade]
        regsub {(violation_delay_degrade_pct : )[0-9.]+} $text "\\1[format %.10f [expr {2 * $deg}]]" t
        must_fail {FE-0457:*violation_delay_degrade_pct*} [list gate [case degrade $t]] "a push-out criterion of [expr {2 * $deg}] % in place of the characteriser's $deg %"
    }
}
