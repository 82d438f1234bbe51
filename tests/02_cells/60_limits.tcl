# Limits on both sides and each term, on the judging procs themselves fed
# made-up figures (nothing simulated), where the heavier tests show one side
# or one term only.
#   The benches' tolerance (tests/benches bench::within, the verdict of the
#   arc re-simulation, the Liberty entries, the datasheet and the ring
#   against the independent benches): for every kind, with the relative
#   term governing and with the absolute one governing (the arcs' "5 % or
#   2 ps" of spec.yaml tolerances.arc_resimulated; dnl, in LSB, has the
#   absolute term alone), 1.1 times the limit above and below fails, 0.9
#   times passes; a kind it does not name is an error.
#   Liberty regeneration (fetsize::views::lib::check, spec.yaml
#   tolerances.liberty_regenerated and tech/liberty.tcl's floors), per entry
#   type, on copies of each cell's committed tt Liberty with the entry set
#   to a figure where the relative term governs and to one where the floor
#   does: pin capacitance (and rise/fall), max_capacitance, max_transition,
#   cell_leakage_power, leakage per state, the delay, transition and
#   power tables and, for a sequential cell, the setup, hold and pulse
#   width tables, the area (relative term only: its floor is 0): 1.1 times
#   the limit above and below fails naming that entry, 0.9 times passes;
#   the entry garbled into a word or removed fails.
#   Pin access (fetsize::access::short over fetsize::access::worst, spec.yaml
#   tolerances.pin_access_min): a pin's li1 removed fails naming it; a count
#   removed or garbled, a coordinate garbled, are numbered errors.
#   Verilog delays (fetsize::views::check_verilog: each specify delay equals
#   the Liberty's, exactly): a copy of the committed model with the first
#   path's max rise delay 0.1 fs below and above fails, the model as
#   committed passes, that delay garbled into a word and that path removed
#   fail.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

# ---- the benches' tolerance, every kind, both terms, both sides ----
# (dnl, in LSB, has an absolute term only: within judges it by that term)
dict for {kind t} $bench::tol {
    set rel [expr {[dict exists $t rel] ? [dict get $t rel] : 0.0}]
    set abs [dict get $t abs]
    set terms {}
    if {$rel > 0} { lappend terms relative [expr {10.0 * $abs / $rel}] }
    if {$abs > 0} { lappend terms absolute [expr {$rel > 0 ? 0.1 * $abs / $rel : 1.0}] }
    foreach {term ref} $terms {
        set lim [expr {max($rel * abs($ref), $abs)}]
        foreach {k must} {1.1 fail -1.1 fail 0.9 pass -0.9 pass} {
            set v [expr {$ref + $k * $lim}]
            set ok [bench::within $kind $ref $v]
            set what "$kind: bench [format %.6g $v] against [format %.6g $ref] ([format %+.1f $k] x the $term limit [format %.3g $lim])"
            verdict $must [expr {!$ok}] "" "$what fails" "$what passes"
        }
    }
}
must_fail "bench: no tolerance for the kind 'garbled'*" {bench::within garbled 1.0 1.0} "the benches' tolerance of a kind it does not name"

# ---- pin access: its input removed or garbled ----
# A pin whose li1 is gone has no point (0 fails the gate naming it); the
# gate fed a count without the pin, or a count not a whole number, and the
# counting fed a coordinate that is not a number, are numbered errors.
set amin [spec tolerances pin_access_min]
set r [fetsize::access::worst {A {}} {} 2.76 5.44]
set m [fetsize::access::short $r A $amin]
if {!([dict get $r A min] == 0 && [llength $m] == 1 && [string match "A has 0 access points*" [lindex $m 0]])} {
    error "not caught: pin access with pin A's li1 removed ([join $m {; }])"
}
puts "caught: pin access with pin A's li1 removed: [lindex $m 0]"
must_fail "FE-1004:*no count for pin B*" {fetsize::access::short [dict create A [dict create min 3]] {A B} $amin} \
    "pin access: the count of pin B removed"
foreach bad {x "" 1.5 -1} {
    must_fail "FE-1004:*pin A's count*" {fetsize::access::short [dict create A [dict create min $bad]] A $amin} \
        "pin access: pin A's count garbled into '$bad'"
}
must_fail "FE-1005:*'x' is not a coordinate*" {fetsize::access::worst {A {{0.3 x 0.81 1.0}}} {} 2.76 5.44} \
    "pin access: a coordinate of pin A's li1 garbled into a word"

# ---- Liberty regeneration, per entry type ----
set tol [spec tolerances liberty_regenerated]
set rel [dict get $tol rel]
set floors [dict merge [fetsize::char::data compare_floor] [list time [dict get $tol abs_ns]]]

# The index range of the first number of the entry in text: an attribute
# "name : x;" (the first after the text `after`, when given), or the first
# value of a table "group (" (the n-th, after `after`). {} when absent.
proc locate {text how name {after ""}} {
    set from [expr {$after eq "" ? 0 : [string first $after $text]}]
    if {$from < 0} { return {} }
    if {$how eq "attr"} {
        if {![regexp -indices -start $from "\\m$name : (-?\[0-9.eE+-\]+);" $text -> r]} { return {} }
        return $r
    }
    set at [expr {$how eq "last" ? [string last "$name (" $text $from] : [string first "$name (" $text $from]}]
    if {$at < 0} { return {} }
    set v [string first "values(" $text $at]
    if {![regexp -indices -start $v -- {-?[0-9]+\.[0-9]+} $text r]} { return {} }
    return $r
}
proc put {text r x} { string replace $text [lindex $r 0] [lindex $r 1] $x }
proc gate_on {ref copy} {
    set a [file join $::work copy.lib]
    set b [file join $::work ref.lib]
    fetsize::write_file $a $copy
    fetsize::write_file $b $ref
    fetsize::views::lib::check $a $b $::rel [dict get $::floors time]
}
# One entry type: the cases on both terms and sides, then garbled and removed.
proc entry_cases {cell text label how name kind {after ""}} {
    set r [locate $text $how $name $after]
    if {![llength $r]} { error "$cell: no $label in its Liberty" }
    set floor [dict get $::floors $kind]
    set terms [list relative [expr {10.0 * max($floor, 1e-6) / $::rel}]]
    if {$floor > 0} { lappend terms absolute [expr {0.1 * $floor / $::rel}] }
    foreach {term ref} $terms {
        set lim [expr {max($::rel * abs($ref), $floor)}]
        set rt [put $text $r [format %.10f $ref]]
        set r2 [locate $rt $how $name $after]
        foreach {k must} {1.1 fail -1.1 fail 0.9 pass -0.9 pass} {
            set v [format %.10f [expr {$ref + $k * $lim}]]
            set what "$cell $label [format %+.1f $k] x the $term limit ([format %.10g $ref] -> $v, $kind)"
            if {$must eq "fail"} {
                must_fail "FE-0457:*1 figure(s) off*$name*" [list gate_on $rt [put $rt $r2 $v]] "$what fails"
            } else {
                gate_on $rt [put $rt $r2 $v]
                puts "ok: $what passes"
            }
        }
    }
    must_fail "FE-0457:*$name*" [list gate_on $text [put $text $r garbled]] "$cell $label garbled into a word fails"
    if {$how eq "attr"} {
        # the statement removed (from the start of its line to its end)
        set a [string last \n $text [lindex $r 0]]
        set b [string first \n $text [lindex $r 1]]
        must_fail "FE-0457:*statements*" [list gate_on $text [string replace $text $a [expr {$b - 1}] ""]] "$cell $label removed fails"
    }
}

each_cell cell {
    set src [file join $::root cells $cell $cell.tt_025C_1v80.lib]
    set text [fetsize::read_file $src]
    set ::work [fetsize::build_dir $cell limit_cases]
    file delete -force $::work
    file mkdir $::work
    set info [fetsize::char::cell $cell]
    set in [lindex [fetsize::char::arc_pins $info] 0]
    set cases [list \
        "pin $in capacitance" attr capacitance cap "pin (\"$in\")" \
        "pin $in rise_capacitance" attr rise_capacitance cap "pin (\"$in\")" \
        "pin $in fall_capacitance" attr fall_capacitance cap "pin (\"$in\")" \
        "max_capacitance" attr max_capacitance cap "" \
        "max_transition" attr max_transition time "direction : \"output\"" \
        "cell_leakage_power" attr cell_leakage_power leakage "" \
        "leakage_power value" attr value leakage "leakage_power ()" \
        "cell_rise" table cell_rise time "" \
        "cell_fall" table cell_fall time "" \
        "rise_transition" table rise_transition time "" \
        "fall_transition" table fall_transition time "" \
        "rise_power" table rise_power energy "" \
        "fall_power" table fall_power energy "" \
        "area" attr area other ""]
    if {[fetsize::char::seq $info]} {
        foreach type {setup_rising hold_rising min_pulse_width} {
            lappend cases "$type rise_constraint" last rise_constraint time "timing_type : \"$type\""
        }
    }
    foreach {label how name kind after} $cases {
        entry_cases $cell $text $label $how $name $kind $after
    }
    gate_on $text $text
    puts "ok: $cell: its Liberty against itself passes"
}

# ---- Verilog delays: exact, both sides, garbled and removed ----
each_cell cell {
    set libs {}
    foreach k [fetsize::corners 1] { dict set libs $k [file join $::root cells $cell $cell.$k.lib] }
    set v [file join $::root cells $cell $cell.v]
    set text [fetsize::read_file $v]
    set work [fetsize::build_dir $cell limit_cases]
    file mkdir $work
    fetsize::views::check_verilog $cell $v $libs
    puts "ok: $cell: the committed Verilog model's delays equal the Liberty's"
    if {![regexp -indices {\) = \(-?[0-9.]+:-?[0-9.]+:(-?[0-9.]+)} $text -> r]} { error "$cell: no specify path with min:typ:max in its model" }
    set x [string range $text {*}$r]
    set copy [file join $work $cell.v]
    foreach {k what} {-1e-7 "0.1 fs below the Liberty's" 1e-7 "0.1 fs above the Liberty's" garbled "garbled into a word"} {
        set y [expr {$k eq "garbled" ? "x" : [format %.10f [expr {$x + $k}]]}]
        fetsize::write_file $copy [string replace $text {*}$r $y]
        must_fail "FE-0462:*delay*" [list fetsize::views::check_verilog $cell $copy $libs] "$cell Verilog: the first path's max rise delay $what ($x -> $y)"
    }
    set a [string last \n $text [lindex $r 0]]
    set b [string first \n $text [lindex $r 1]]
    fetsize::write_file $copy [string replace $text $a [expr {$b - 1}] ""]
    must_fail "FE-0462:*specify paths*" [list fetsize::views::check_verilog $cell $copy $libs] "$cell Verilog: the first path removed"
}

# ---- width ranges of every cell: the ends of the loop's ranges pass the
# generator's _check (fetsize::extract::params, run by every command
# before painting), a value garbled into a word fails naming its key. (The
# _check's own limits are the devices' minimum and the floorplan's maximum,
# wider than the loop's ranges: tests/00_format/00_errors.tcl and
# 04_errors_trim.tcl hold their cases just past.)
each_cell cell {
    fetsize::extract::load_cell $cell
    set ranges [dict get [set ::${cell}::cell] ranges]
    dict for {k r} $ranges {
        lassign $r lo hi
        foreach v [list $lo $hi] {
            fetsize::extract::params $cell [list $k $v]
            puts "ok: $cell $k $v (an end of its range $lo..$hi) passes"
        }
        must_fail "FE-*$k*" [list fetsize::extract::params $cell [list $k garbled]] "$cell $k garbled into a word"
    }
}
