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
# (from the Liberty estimate, marked as such, and from ring figures given).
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
check {[dict size $want] == 17 && [dict exists $want {A ifnone}]} "17 specify paths: one per code and ifnone"
check {[dict get $want {A ifnone}] eq [dict get $want [list A [fetsize::char::cond_sdf $W 0]]]} "ifnone is the default's (code 0's) delay"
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
set est [fetsize::views::ring_figures $name $libs]
check {[dict get $est estimate] && [dict size [dict get $est kit]] == 0} "no ring bench here: the period is the Liberty estimate"
set p0 [lindex [dict get $est cell tt_025C_1v80 period] 0]
set p15 [lindex [dict get $est cell tt_025C_1v80 period] end]
check {$p0 > $p15 && [llength [dict get $est cell tt_025C_1v80 dnl]] == 15} "estimate: period falls from $p0 to $p15 ns, 15 DNL steps"
set lines [fetsize::views::codes_lines $name $libs $est]
check {[string first "ESTIMATE" [join $lines \n]] >= 0} "the codes section marks the estimate"
check {[llength [lsearch -all -regexp $lines {^\| \d+ = [01]{4} \| .*\| \d+ = [01]{4} \|}]] == 8} "16 codes, two a row, as T3..T0"
set png [fetsize::views::period_plot $name $est [file join $work $name.period.png]]
check {[png_size $png] eq "640x400"} "period plot [file tail $png]: PNG [png_size $png]"
# ring figures as the ring bench will give them
set ring [dict create estimate 0 cell {} kit {}]
foreach corner [fetsize::corners 1] {
    set ps [lmap k [fetsize::char::states 4] { expr {2.0 - 0.1 * $k} }]
    dict set ring cell $corner [dict merge [fetsize::views::ring_stats $ps] {margin 0.3 energy 0.2}]
    dict set ring kit $corner [dict merge [fetsize::views::ring_stats [lmap p $ps {expr {$p * 1.2}}]] {margin 0.2 energy 0.3}]
}
set lines [fetsize::views::codes_lines $name $libs $ring]
set row [lsearch -inline -regexp $lines {^\| 3 = 0011 \|}]
check {[string first "1.700 / 2.040" $row] >= 0 && [string first "ESTIMATE" [join $lines \n]] < 0} "ring figures given: code 3's period 1.700 / 2.040 ns (cell / kit stage), no estimate mark"
set summary [lsearch -inline -glob $lines "Cell / kit stage:*"]
check {[string first "LSB ps tt_025C_1v80 100.0 / 120.0" $summary] >= 0 && [string first "margin tt_025C_1v80 0.3 / 0.2" $summary] >= 0 && [string first "area um2 12.50 / 55.05" $summary] >= 0} \
    "summary: LSB 100.0 / 120.0 ps, margin, area 12.50 / 55.05 um2 (cell / kit stage)"
check {[png_size [fetsize::views::period_plot $name $ring [file join $work ring.png]]] ne ""} "period plot with the kit stage"
