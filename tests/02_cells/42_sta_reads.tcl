# OpenSTA reads each committed Liberty of fe_dcoen_1 without an error or a
# warning, links a netlist that uses the cell, and computes the delays and
# slews of both arcs at the datasheet point that the project's own Liberty
# reader interpolates (so the tables' orientation and units read the same
# in both). Damaged copies are caught by the same gate: a closing brace
# lost (syntax error), a function naming an unknown pin, a table row short
# of an entry.
source [file join [file dirname [info script]] .. lib.tcl]

set cell fe_dcoen_1
set info [fetsize::char::cell $cell]
set pt [fetsize::char::data datasheet]
set work [fetsize::build_dir $cell sta_reads]
file delete -force $work
file mkdir $work

# A top netlist: the cell between ports.
set ins [dict get $info inputs]
set out [dict get $info output]
set conns [lmap p [concat $ins $out] { string cat ".$p\([string tolower $p]\)" }]
fetsize::write_file [file join $work top.v] "module top ([join [lmap p [concat $ins $out] {string tolower $p}] {, }]);
  input [join [lmap p $ins {string tolower $p}] {, }];
  output [string tolower $out];
  $cell u0 ([join $conns {, }]);
endmodule
"

# The gate: sta's messages, failing on any error or warning. Returns the
# output of the script after the read.
proc sta_read {lib {after ""}} {
    set s [file join $::work [file rootname [file tail $lib]].sta.tcl]
    fetsize::write_file $s "read_liberty $lib\n$after\n"
    catch {exec sta -no_init -exit $s 2>@1} out
    set bad [regexp -all -inline -line {^.*(?:Error|Warning).*$} $out]
    if {[llength $bad]} { error "sta: [lindex $bad 0]" }
    return $out
}

foreach corner [fetsize::corners 1] {
    set lib [file join $::root cells $cell $cell.$corner.lib]
    set dcalc "read_verilog [file join $work top.v]\nlink_design top
set_input_transition [dict get $pt slew] \[all_inputs\]\nset_load [dict get $pt load] \[all_outputs\]"
    foreach pin $ins { append dcalc "\nreport_dcalc -from u0/$pin -to u0/$out -digits 6" }
    set res [sta_read $lib $dcalc]
    puts "ok: $corner: sta reads [file tail $lib], links top, no error or warning"
    # report_dcalc: per input edge, "Delay = x" then "Slew = x".
    set c [fetsize::views::lib::read $lib $cell]
    set blocks {}
    foreach line [split $res \n] {
        if {[regexp {^(\S+) ([v^]) -> \S+ ([v^])$} $line -> pin ie oe]} { set d ""; continue }
        if {[regexp {^Delay = (\S+)} $line -> d]} continue
        if {[regexp {^Slew = (\S+)} $line -> s]} { lappend blocks $pin $oe $d $s }
    }
    check {[llength $blocks] == 4 * 2 * [llength $ins]} "$corner: sta reports both edges of [llength $ins] arcs"
    foreach {pin oe d s} $blocks {
        set f [fetsize::views::lib::figures $c $pin [dict get $pt slew] [dict get $pt load]]
        set e [expr {$oe eq "^" ? "rise" : "fall"}]
        check {abs($d - [dict get $f cell_$e]) < 2e-6 && abs($s - [dict get $f ${e}_transition]) < 2e-6} \
            "$corner $pin->$out $e: sta $d / $s ns = own reader [format %.6f [dict get $f cell_$e]] / [format %.6f [dict get $f ${e}_transition]] ns"
    }
}

# ---- damaged copies ----
set text [fetsize::read_file [file join $::root cells $cell $cell.tt_025C_1v80.lib]]
set i [string first "cell_fall (" $text]
set j [expr {[string first "values(\"" $text $i] + 8}]
set k [string first ", " $text $j]
foreach {name damaged what} [list \
    brace [string range $text 0 [string last "\}" $text]-1] "a closing brace lost" \
    function [string map [list "function : \"[dict get $info function]\"" {function : "!(A&B)"}] $text] "a function naming unknown pin B" \
    row [string replace $text $j [expr {$k + 1}]] "a table row short of an entry"] {
    set f [file join $work damaged_$name.lib]
    fetsize::write_file $f $damaged
    must_fail {sta: *} [list sta_read $f] $what
}
