# The test suite: tclsh tests/run.tcl ?glob ...?
# Tests are numbered by level, as OpenRAM's are:
#   00_format  spec, tech data, command line, errors
#   01_primitives  the painter's primitives
#   02_cells   each cell: rebuild, DRC, LVS, simulation, access, views, damage
#   04_blocks  placed and routed blocks
# A test is a Tcl script run in its own tclsh; it passes when it exits 0 and,
# where a golden <test>.ok stands beside it, its output equals the golden.
# Ends with the line "N passed, N failed".
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set pats [expr {[llength $argv] ? $argv : "*"}]
set tests {}
foreach f [lsort [glob -nocomplain tests/\[0-9\]*/*.tcl]] {
    set name [file rootname [string range $f 6 end]]
    foreach p $pats {
        if {[string match $p $name]} { lappend tests $f; break }
    }
}
set passed 0
set failed {}
set log [file join $root build tests]
file mkdir $log
foreach f $tests {
    set name [file rootname [string range $f 6 end]]
    set t0 [clock milliseconds]
    set rc [catch {exec tclsh $f 2>@1} out]
    set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set ok [file rootname $f].ok
    set why ""
    if {$rc} {
        set why "exit status"
    } elseif {[file exists $ok]} {
        set fh [open $ok]; set want [string trimright [read $fh]]; close $fh
        if {[string trimright $out] ne $want} { set why "output differs from [file tail $ok]" }
    }
    set fh [open [file join $log [string map {/ .} $name].out] w]
    puts $fh $out; close $fh
    if {$why eq ""} {
        incr passed
        puts "ok   $name (${secs}s)"
    } else {
        lappend failed $name
        puts "FAIL $name (${secs}s): $why"
        foreach line [lrange [split [string trimright $out] \n] end-15 end] { puts "     | $line" }
    }
    flush stdout
}
if {[llength $failed]} { puts "failed: [join $failed {, }]" }
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $failed] ? 1 : 0}]
