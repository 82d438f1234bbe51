# The views of a cell with conditional arcs (`when`), on a synthetic cell
# with the DCO trim stage's logic (tests/cases/trim_info.tcl) and made-up
# tables, before such a cell is drawn: the Liberty writer gives one timing
# and one internal_power group per code with `when` "!T3&!T2&T1&T0" and
# sdf_cond "T3==1'b0 && ..." plus a default equal to the slowest code, a
# capacitance on every input pin, leakage per state of all inputs; the
# reader reads it back; a copy with one code's delay halved is caught by
# the regeneration compare; the Verilog model has one conditional path per
# code and ifnone the default's, check_verilog catches two codes exchanged,
# Icarus gives each code's delay; OpenSTA reads it and times each code
# under case analysis; the datasheet's codes section and period plot render
# from ring figures given, and refuse to render without the ring bench,
# without the kit stage's ring or without the cell's periods (no estimate
# or pending row in their place).
# Then a synthetic cell with two outputs and per-arc timing records
# (tests/cases/multi_info.tcl): a pin group per output, its groups with
# when and sdf_cond and a default per pin pair (non_unate where the
# groups differ in sense, each entry the largest); the Verilog model with
# both outputs and a path per group (Icarus, damaged copies); OpenSTA per
# group under case analysis; the unit delay and kit figures of its
# datasheet; and the numbered errors of a bad info, each beside the good one.
# Then the sequential info (tests/cases/seq_info.tcl): its records and
# constraints as the views read them, and the numbered errors (FE-0474..0477)
# of a bad ff group, rising_edge record or constraint.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests views.tcl]

set name fe_synthtrim
set work [fetsize::build_dir $name]
file delete -force $work
file mkdir $work
set libs [synthetic_trim $name $work]
set info [fetsize::char::cell $name]
set W [fetsize::char::conds $info]
check {$W eq {T0 T1 T2 T3}} "condition pins $W (T0 the LSB)"

# ---- the Liberty's structure ----
set tt [dict get $libs tt_025C_1v80]
set c [fetsize::views::lib::read $tt $name]
set ts [fetsize::views::lib::timings $c A]
check {[llength $ts] == 17} "17 timing groups from A: a default and one per code"
check {[fetsize::views::lib::attr [lindex $ts 0] when ""] eq "" && [fetsize::views::lib::attr [lindex $ts 0] sdf_cond ""] eq ""} "the first is the default (no when, no sdf_cond)"
set t6 [lindex $ts 7]
check {[fetsize::views::lib::attr $t6 when] eq "!T3&T2&T1&!T0" && [fetsize::views::lib::attr $t6 sdf_cond] eq "T3==1'b0 && T2==1'b1 && T1==1'b1 && T0==1'b0"} \
    "code 6: when \"[fetsize::views::lib::attr $t6 when]\", sdf_cond \"[fetsize::views::lib::attr $t6 sdf_cond]\""
foreach q {cell_rise cell_fall rise_transition fall_transition} {
    check {[fetsize::views::lib::table [fetsize::views::lib::group [lindex $ts 0] $q]] eq [fetsize::views::lib::table [fetsize::views::lib::group [lindex $ts 1] $q]]} \
        "the default's $q is code 0's (the slowest)"
}
set out [lindex [fetsize::views::lib::arc $c A] 0]
set pw [fetsize::views::lib::groups $out internal_power]
check {[llength $pw] == 17 && [fetsize::views::lib::attr [lindex $pw 3] when] eq "!T3&!T2&T1&!T0"} "17 internal_power groups, code 2's when \"!T3&!T2&T1&!T0\""
foreach p [dict get $info inputs] {
    check {[fetsize::views::lib::attr [fetsize::views::lib::group $c pin $p] capacitance ""] ne ""} "pin $p has a capacitance"
}
set lk [fetsize::views::lib::groups $c leakage_power]
check {[llength $lk] == 32 && [fetsize::views::lib::attr [lindex $lk 5] when] eq "!A&!T0&T1&!T2&T3"} "32 leakage states over A T0..T3 (state 5: \"!A&!T0&T1&!T2&T3\")"

# ---- the regeneration compare catches one code's delay halved ----
set text [fetsize::read_file $tt]
set cond [fetsize::char::cond_sdf $W 9]
set at [string first "sdf_cond : \"$cond\"" $text]
set i [string last "cell_rise (" $text $at]
set v [expr {[string first "values(\"" $text $i] + 8}]
set e [string first "," $text $v]
set x [string range $text $v [expr {$e - 1}]]
set f [file join $work halved.lib]
fetsize::write_file $f [string replace $text $v [expr {$e - 1}] [format %.10f [expr {$x / 2.0}]]]
must_fail {FE-0457:*1 figure(s) off*cell_rise*} [list fetsize::views::lib::check $f $tt 0.01 0.0005] \
    "a copy with code 9's first cell_rise halved ($x ns)"
fetsize::views::lib::check $tt $tt 0.01 0.0005
puts "ok: the unedited Liberty passes the compare"

# ---- Verilog ----
set v [file join $work $name.v]
fetsize::write_file $v [fetsize::views::verilog $name $libs]
fetsize::views::check_verilog $name $v $libs
set want [fetsize::views::delays $name $libs]
check {[dict size $want] == 17 && [dict exists $want {A Y ifnone}]} "17 specify paths: one per code and ifnone"
check {[dict get $want {A Y ifnone}] eq [dict get $want [list A Y [fetsize::char::cond_sdf $W 0]]]} "ifnone is the default's (code 0's) delay"
set vt [fetsize::read_file $v]
foreach p [dict get $info inputs] { check {[regexp "input\\s+$p;" $vt]} "$p is a port" }
damage_cases $name $v $libs $work
iverilog_cases $name $info $v $want $work

# ---- OpenSTA ----
sta_cases $name $libs $work

# ---- datasheet codes section and plot ----
set rg [dict get $info ring]
check {[dict get $rg start] eq [dict get [spec codes trim_bench] start] && [dict get $rg stages] == [dict get [spec codes trim_bench] stages]} \
    "the synthetic cell's ring ($rg) is spec's trim bench"
# no ring bench (the synthetic cell has no layout): a numbered error, never
# an estimate from the Liberty in the datasheet's place
must_fail {FE-0858:*ring bench*} {fetsize::views::ring_figures $name $libs} "the codes section of a cell without its ring bench"
# ring figures as the ring bench gives them
set ring [dict create cell {} kit {}]
foreach corner [fetsize::corners 1] {
    set ps [lmap k [fetsize::char::states 4] { expr {2.0 - 0.1 * $k} }]
    dict set ring cell $corner [dict merge [fetsize::views::ring_stats $ps] {margin 0.3 energy 0.2}]
    dict set ring kit $corner [dict merge [fetsize::views::ring_stats [lmap p $ps {expr {$p * 1.2}}]] {margin 0.2 energy 0.3}]
}
set lines [fetsize::views::codes_lines $name $libs $ring]
set row [lsearch -inline -regexp $lines {^\| 3 = 0011 \|}]
check {[string first "1.700 / 2.040" $row] >= 0} "ring figures given: code 3's period 1.700 / 2.040 ns (cell / kit stage)"
check {[llength [lsearch -all -regexp $lines {^\| \d+ = [01]{4} \| .*\| \d+ = [01]{4} \|}]] == 8} "16 codes, two a row, as T3..T0"
set png [fetsize::views::period_plot $name $ring [file join $work $name.period.png]]
check {[png_size $png] eq "900x400"} "period plot [file tail $png]: PNG [png_size $png] (the cell, and beside the kit stage)"
# a ring without the kit stage's figures, and one without the cell's periods
must_fail {FE-0859:*kit-built*} {fetsize::views::codes_lines $name $libs [dict replace $ring kit {}]} "the codes section without the kit stage's ring"
set noring [dict create cell {} kit {}]
must_fail {FE-0858:*no ring periods*} {fetsize::views::period_plot $name $noring [file join $work $name.noring.png]} "a period plot without the cell's periods"
set summary [lsearch -inline -glob $lines "Cell / kit stage:*"]
check {[string first "LSB ps tt_025C_1v80 100.0 / 120.0" $summary] >= 0 && [string first "margin tt_025C_1v80 0.3 / 0.2" $summary] >= 0 && [string first "area um2 12.50 / 55.05" $summary] >= 0} \
    "summary: LSB 100.0 / 120.0 ps, margin, area 12.50 / 55.05 um2 (cell / kit stage)"
check {[png_size [fetsize::views::period_plot $name $ring [file join $work ring.png]]] ne ""} "period plot with the kit stage"

# ---- several outputs: the synthetic NAND delay-line unit (tests/cases/multi_info.tcl) ----
source [file join $::root tests cases multi_info.tcl]
set name fe_synthmulti
set work [fetsize::build_dir $name]
file delete -force $work
file mkdir $work
fetsize::char::define $name $multi_info
set info [fetsize::char::cell $name]
set libs {}
foreach corner [fetsize::corners 1] {
    set f [file join $work $name.$corner.lib]
    fetsize::write_file $f [fetsize::views::liberty $name [synthetic_r $info $corner]]
    dict set libs $corner $f
}
set gs [fetsize::char::timing $info]
check {[llength $gs] == 11 && [llength [lmap g $gs {if {![dict get $g default]} continue; set g}]] == 5} \
    "11 timing groups: the 6 records and a default for each of the 5 pin pairs (every record has a when)"

# the Liberty: a pin group per output with its function, its groups in order
set c [fetsize::views::lib::read [dict get $libs tt_025C_1v80] $name]
foreach {o f} [dict get $info function] {
    set p [fetsize::views::lib::group $c pin $o]
    check {[fetsize::views::lib::attr $p function] eq $f && [fetsize::views::lib::attr $p direction] eq "output"} "pin $o: output, function \"$f\""
}
set ts [fetsize::views::lib::timings $c S RO]
check {[llength $ts] == 3 && [lmap t $ts {fetsize::views::lib::attr $t when ""}] eq {{} !IN&RI IN&!RI}} \
    "S->RO: the default, then when \"!IN&RI\" and \"IN&!RI\""
check {[lmap t $ts {fetsize::views::lib::attr $t timing_sense}] eq {non_unate positive_unate negative_unate}} \
    "S->RO senses: non_unate (the default over both), positive_unate, negative_unate"
check {[fetsize::views::lib::attr [lindex $ts 2] sdf_cond] eq "IN==1'b1 && RI==1'b0"} "sdf_cond of \"IN&!RI\": IN==1'b1 && RI==1'b0"
foreach q {cell_rise cell_fall rise_transition fall_transition} {
    set V [lmap t $ts { dict get [fetsize::views::lib::table [fetsize::views::lib::group $t $q]] values }]
    set mx [lmap a [lindex $V 1] b [lindex $V 2] { lmap x $a y $b { expr {max($x, $y)} } }]
    set same [expr {[lmap r [lindex $V 0] {lmap x $r {format %.8f $x}}] eq [lmap r $mx {lmap x $r {format %.8f $x}}]}]
    check {$same} "the non_unate default's $q: each entry the larger of the two groups'"
}
set t0 [fetsize::views::lib::timings $c IN FO]
check {[llength $t0] == 2 && [fetsize::views::lib::table [fetsize::views::lib::group [lindex $t0 0] cell_rise]] eq [fetsize::views::lib::table [fetsize::views::lib::group [lindex $t0 1] cell_rise]]} \
    "IN->FO: a default equal to its one group (when \"S\")"
check {[llength [fetsize::views::lib::groups [fetsize::views::lib::group $c pin RO] internal_power]] == 7} "RO: 7 internal_power groups (one per timing group)"
check {[llength [fetsize::views::lib::groups $c leakage_power]] == 8} "8 leakage states over IN, S, RI"
set hdr [fetsize::read_file [dict get $libs tt_025C_1v80]]
check {[string first "Unconditional arcs:" $hdr] >= 0 && [string first "the other output(s) unloaded" $hdr] >= 0} "the header states the default groups and the unloaded outputs"
fetsize::views::lib::check [dict get $libs tt_025C_1v80] [dict get $libs tt_025C_1v80] 0.01 0.0005
puts "ok: the unedited Liberty passes the compare"

# Verilog: both outputs, a path per group, gates and Icarus
set v [file join $work $name.v]
fetsize::write_file $v [fetsize::views::verilog $name $libs]
fetsize::views::check_verilog $name $v $libs
set want [fetsize::views::delays $name $libs]
set vt [fetsize::read_file $v]
check {[dict size $want] == 11 && [regexp {output FO;\s+output RO;} $vt]} "11 specify paths, outputs FO and RO"
check {[string first "if (IN==1'b1 && RI==1'b0) (S -=> RO)" $vt] >= 0 && [string first "ifnone (S => RO)" $vt] >= 0} \
    "a conditional negative path and a non_unate ifnone for S->RO"
damage_cases $name $v $libs $work
iverilog_cases $name $info $v $want $work

# OpenSTA
sta_cases $name $libs $work

# the datasheet's unit delay and kit figures (the rest needs a layout)
set ug [fetsize::views::unit_groups $info]
check {[lmap g $ug {string cat [dict get $g from] -> [dict get $g to] " " [dict get $g when]}] eq {{IN->FO S} {RI->RO S}}} "unit delay: IN->FO + RI->RO at S"
set c [fetsize::views::lib::read [dict get $libs tt_025C_1v80] $name]
set uf [fetsize::views::unit_figures $c $ug 0.05 0.005 1.8]
set want [expr {[at_point $c [lindex $ug 0] cell_rise] + [at_point $c [lindex $ug 1] cell_rise]}]
check {abs([lindex [dict get $uf rise] 0] - $want) < 1e-12} "unit rise delay [format %.4f $want] ns: the two groups' cell_rise summed"
set kb [fetsize::views::kit_beside $name $info $libs]
check {[llength $kb] == 12 && [string match *and2* [lindex $kb 6]] && [string match *mux2_* [lindex $kb 9]]} \
    "beside the kit: the peers, an and2 for FO and a mux2 for RO (nearest input capacitance): [lmap {k p l} $kb {set k}]"

# numbered errors on a bad info: each just past its rule, beside the good one
proc with_record {i rec} { dict set ::multi_info timing [lreplace [dict get $::multi_info timing] $i $i $rec] }
fetsize::char::check $multi_info
puts "ok: the info as the brief gives it passes the checks"
foreach {rec pattern what} {
    {from IN to XO side {S 1 RI 0} when "S" sense positive_unate} {FE-0464:*XO is not an output*} "a record naming an unknown output"
    {from IM to FO side {S 1 RI 0} when "S" sense positive_unate} {FE-0464:*IM is not an input*} "a record naming an unknown input"
    {from IN to FO side {S 1} when "S" sense positive_unate} {FE-0464:*does not hold RI*} "a side missing an input"
    {from IN to FO side {S 1 RI 2} when "S" sense positive_unate} {FE-0464:*not 0 or 1*} "a side level 2"
    {from IN to FO side {S 1 RI 0} when "!S" sense positive_unate} {FE-0465:*false at the side levels*} "a when its side levels contradict"
    {from IN to FO side {S 1 RI 0} when "S|RI" sense positive_unate} {FE-0465:*not a product*} "a when that is not a product of literals"
    {from IN to FO side {S 1 RI 0} when "S" sense negative_unate} {FE-0466:*not negative_unate*} "a sense the function contradicts"
    {from IN to FO side {S 0 RI 0} sense positive_unate} {FE-0466:*stays 0*} "a side at which the output does not switch"
    {from IN to FO side {S 1 RI 0} when "S" sense positive_unate colour red} {FE-0464:*unknown key*} "a record with an unknown key"
    {from S to RO side {IN 0 RI 1} when "!IN&RI" sense positive_unate} {FE-0467:*given twice*} "a record given twice"
} {
    set keep $multi_info
    with_record [expr {$what eq "a record given twice" ? 5 : 0}] $rec
    must_fail $pattern [list fetsize::char::check $multi_info] $what
    set multi_info $keep
}
foreach {edit pattern what} {
    {dict set multi_info function {FO "(IN&S)"}} {FE-0447:*each output*} "a function missing for RO"
    {dict set multi_info function {FO "(IN&Q)" RO "((RI&S)|(IN&!S))"}} {FE-0447:*names Q*} "a function naming a pin that is not an input"
    {dict set multi_info arcs {IN {}}} {FE-0447:*both 'timing' and 'arcs'*} "timing beside the single-output arcs"
    {dict unset multi_info timing} {FE-0447:*several outputs*} "two outputs and no timing list"
} {
    set keep $multi_info
    eval $edit
    must_fail $pattern [list fetsize::char::check $multi_info] $what
    set multi_info $keep
}

# ---- a sequential cell's info (tests/cases/seq_info.tcl): its records and
# constraints as the views read them, and the numbered errors of a bad one,
# each just past its rule beside the good one
source [file join $::root tests cases seq_info.tcl]
fetsize::char::check $seq_info
set gs [fetsize::char::timing $seq_info]
check {[lmap g $gs {string cat [dict get $g from] -> [dict get $g to] " " [dict get $g type] " " [dict get $g sense]}] eq {{D->Z combinational negative_unate} {CLK->Q rising_edge non_unate}}} \
    "the sequential info passes the checks: D->Z combinational negative_unate, CLK->Q rising_edge non_unate"
check {[lmap c [fetsize::char::constraints $seq_info] {dict get $c type}] eq {setup_rising hold_rising min_pulse_width} && [fetsize::char::next_state $seq_info {D 1}] == 0} \
    "constraints setup_rising, hold_rising, min_pulse_width; next_state !D"
foreach {edit pattern what} {
    {dict set seq_info ff {state {IQ} clocked_on CLK next_state "!D"}} {FE-0475:*two names*} "an ff state of one name"
    {dict set seq_info ff {state {IQ IQN} clocked_on CK next_state "!D"}} {FE-0475:*not an input*} "an ff clocked on a pin that is not an input"
    {dict set seq_info ff {state {IQ IQN} clocked_on CLK next_state "!CLK"}} {FE-0475:*not a data input*} "a next_state of the clock"
    {dict set seq_info ff {state {IQ IQN} clocked_on CLK next_state "!D" clear R}} {FE-0475:*unknown key*} "an ff key the views do not know"
    {dict set seq_info ff {state {D IQN} clocked_on CLK next_state "!D"}} {FE-0475:*name of its own*} "an ff state named as a pin"
    {dict set seq_info timing {{from D to Z side {CLK 0} sense negative_unate} {from D to Q type rising_edge}}} {FE-0474:*starts at the ff's clock*} "a rising_edge record from the data"
    {dict set seq_info timing {{from D to Z side {CLK 0} sense negative_unate} {from CLK to Q type falling_edge}}} {FE-0474:*neither combinational nor rising_edge*} "a timing type the characteriser does not measure"
    {dict set seq_info timing {{from D to Z side {CLK 0} sense negative_unate} {from CLK to Q type rising_edge sense non_unate}}} {FE-0474:*has no 'sense'*} "a rising_edge record with a sense"
    {dict set seq_info timing {{from D to Z side {CLK 0} sense negative_unate} {from CLK to Z type rising_edge}}} {FE-0474:*not a function of the ff state*} "a rising_edge record to the element's output"
    {dict set seq_info timing {{from D to Z side {CLK 0} sense negative_unate} {from CLK to Q type rising_edge} {from D to Q side {CLK 0} sense negative_unate}}} {FE-0474:*is the ff state*} "a combinational record to the flop's output"
    {dict set seq_info timing {{from D to Z side {CLK 0} sense negative_unate}}} {FE-0477:*no rising_edge record*} "no CLK->Q record"
    {dict set seq_info function {Z "!D" Q "IQX"}} {FE-0447:*names IQX*} "an output function naming no state"
    {dict unset seq_info constraints} {FE-0477:*has 'constraints'*} "no constraints"
    {dict set seq_info constraints {{pin D related CLK type setup_rising} {pin CLK type min_pulse_width}}} {FE-0477:*no hold_rising*} "no hold constraint"
    {dict set seq_info constraints {{pin D related CLK type setup_rising} {pin D related CLK type hold_rising}}} {FE-0477:*no min_pulse_width*} "no pulse width constraint"
    {dict set seq_info constraints {{pin D related CLK type setup_falling} {pin D related CLK type hold_rising} {pin CLK type min_pulse_width}}} {FE-0476:*none of*} "a setup on the falling edge"
    {dict set seq_info constraints {{pin D related D type setup_rising} {pin D related CLK type hold_rising} {pin CLK type min_pulse_width}}} {FE-0476:*related must be the clock*} "a setup related to the data itself"
    {dict set seq_info constraints {{pin D related CLK type setup_rising} {pin D related CLK type hold_rising} {pin D type min_pulse_width}}} {FE-0476:*not the clock*} "a pulse width on the data"
    {dict set seq_info constraints {{pin D related CLK type setup_rising} {pin D related CLK type setup_rising} {pin D related CLK type hold_rising} {pin CLK type min_pulse_width}}} {FE-0476:*given twice*} "a setup given twice"
    {dict unset seq_info ff} {FE-0447:*names IQ, not an input*} "no ff group (Q = IQ names no pin)"
} {
    set keep $seq_info
    eval $edit
    must_fail $pattern [list fetsize::char::check $seq_info] $what
    set seq_info $keep
}
