# The one-page datasheet of fe_dcoen_1: it is what the writer makes from the
# committed Liberty, the kit's Liberty and the rebuilt layout; it fits a
# page; and every delay and transition in its table (the cell's arcs and the
# kit peers', at tt and ss) is what OpenSTA computes from the same Liberty
# files at the datasheet point, to the 0.1 ps printed. A copy with one
# figure changed by 0.2 ps is caught by the same compare.
source [file join [file dirname [info script]] .. lib.tcl]

set cell fe_dcoen_1
built $cell
set info [fetsize::char::cell $cell]
set pt [fetsize::char::data datasheet]
set cdir [file join $::root cells $cell]
set ds [file join $cdir $cell.datasheet.md]
set libs {}
foreach corner [fetsize::corners 1] { dict set libs $corner [file join $cdir $cell.$corner.lib] }
set work [fetsize::build_dir $cell datasheet_check]
file delete -force $work
file mkdir $work

set text [fetsize::read_file $ds]
check {$text eq [fetsize::views::datasheet $cell $libs]} "$cell.datasheet.md is the writer's output from the committed Liberty"
set n [llength [split [string trim $text] \n]]
check {$n <= 60} "one page: $n lines"
foreach s {"## Devices" "## Timing, energy, leakage" "Every device is two fingers, one in each row"} {
    check {[string first $s $text] >= 0} "datasheet has '$s'"
}
foreach peer [dict keys [dict get $info peers]] {
    check {[string first [string map {sky130_fd_sc_hd__ {}} $peer] $text] >= 0} "datasheet sets $peer beside the cell"
}

# Rows of the table: {label corner {delay r f} {transition r f}} in ps.
proc rows {text} {
    set out {}
    foreach line [split $text \n] {
        set f [lmap x [split [string trim $line |] |] { string trim $x }]
        if {[llength $f] != 8 || ![regexp {^(\S+)_\d+C_\d+v\d+$} [lindex $f 1]]} continue
        lappend out [list [string map {** {}} [lindex $f 0]] [lindex $f 1] \
                         [lmap x [split [lindex $f 2] /] {string trim $x}] \
                         [lmap x [split [lindex $f 3] /] {string trim $x}]]
    }
    return $out
}

# OpenSTA's delays and slews at the point for every arc of the table:
# {label {rise {d s} fall {d s}}} from report_dcalc, per corner.
proc sta_figures {corner} {
    set kit [file join [fetsize::kit] libs.ref sky130_fd_sc_hd lib [fetsize::spice::corner $corner kit_lib]]
    set insts [list $::cell u0 [dict get $::info inputs] [dict get $::info output]]
    set k 0
    foreach {peer pin} [dict get $::info peers] {
        set c [fetsize::views::lib::kit_cell $kit $peer]
        set ins [lmap p [fetsize::views::lib::groups $c pin] {
            if {[fetsize::views::lib::attr $p direction] ne "input"} continue
            lindex $p 2 0
        }]
        set out [lindex [fetsize::views::lib::arc $c $pin] 0 2 0]
        lappend insts $peer u[incr k] $ins $out
    }
    set ports {}
    set body ""
    foreach {c u ins out} $insts {
        set conns [lmap p [concat $ins $out] { string cat ".$p\(${u}_$p\)" }]
        lappend ports {*}[lmap p [concat $ins $out] { string cat ${u}_$p }]
        append body "  input [join [lmap p $ins {string cat ${u}_$p}] {, }];\n  output ${u}_$out;\n  $c $u ([join $conns {, }]);\n"
    }
    set v [file join $::work top_$corner.v]
    fetsize::write_file $v "module top ([join $ports {, }]);\n$body\nendmodule\n"
    set s "read_liberty $kit\nread_liberty [dict get $::libs $corner]\nread_verilog $v\nlink_design top\n"
    append s "set_input_transition [dict get $::pt slew] \[all_inputs\]\nset_load [dict get $::pt load] \[all_outputs\]\n"
    set arcs {}
    foreach pin [dict keys [dict get $::info arcs]] { lappend arcs u0 $pin [dict get $::info output] "$::cell $pin->[dict get $::info output]" }
    set k 0
    foreach {peer pin} [dict get $::info peers] {
        lassign [lrange $insts [expr {4 * [incr k]}] end] c u ins out
        lappend arcs $u $pin $out "[string map {sky130_fd_sc_hd__ {}} $peer] $pin->$out"
    }
    foreach {u pin out label} $arcs { append s "puts \"ARC $label\"\nreport_dcalc -from $u/$pin -to $u/$out -digits 6\n" }
    fetsize::write_file [file join $::work sta_$corner.tcl] $s
    catch {exec sta -no_init -exit [file join $::work sta_$corner.tcl] 2>@1} out
    set res {}
    foreach line [split $out \n] {
        if {[regexp {^ARC (.*)$} $line -> label]} continue
        if {[regexp {^\S+ [v^] -> \S+ ([v^])$} $line -> oe]} { set e [expr {$oe eq "^" ? "rise" : "fall"}] }
        if {[regexp {^Delay = (\S+)} $line -> d]} continue
        if {[regexp {^Slew = (\S+)} $line -> sl]} { dict set res $label $e [list $d $sl] }
    }
    return $res
}

# The gate: each row's delays and transitions against sta, to the 0.1 ps printed.
proc compare {text sta} {
    set n 0
    foreach r [rows $text] {
        lassign $r label corner delay tran
        foreach e {rise fall} i {0 1} {
            lassign [dict get $sta $corner $label $e] d s
            foreach what {delay transition} got [list [lindex $delay $i] [lindex $tran $i]] want [list $d $s] {
                if {abs($got - $want * 1000.0) > 0.05 + 1e-6} {
                    error "datasheet: $label $corner $e $what $got ps, sta [expr {$want * 1000.0}] ps"
                }
                incr n
            }
        }
    }
    return $n
}

set sta {}
foreach corner [fetsize::corners 1] { dict set sta $corner [sta_figures $corner] }
set n [compare $text $sta]
check {$n == 4 * [llength [rows $text]] && $n >= 4 * 8} "all $n delays and transitions of the datasheet equal sta's at [dict get $pt slew] ns, [dict get $pt load] pF"
set r [lindex [rows $text] 0]
set d [lindex $r 2 0]
set t [string map [list "| $d /" "| [format %.1f [expr {$d + 0.2}]] /"] $text]
must_fail {datasheet: *} [list compare $t $sta] "a datasheet copy with [lindex $r 0] [lindex $r 1] rise delay $d -> [format %.1f [expr {$d + 0.2}]] ps"
