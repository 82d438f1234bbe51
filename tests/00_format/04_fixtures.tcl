# A clone stands alone: every file the tests take from elsewhere is a
# committed copy in tests/fixtures/, listed with its source in
# tests/fixtures/SOURCES. Where the source exists (../shared beside the
# clone) the copy must equal it byte for byte; where it does not, the test
# says so and passes on the copy.
source [file join [file dirname [info script]] .. lib.tcl]
set fx [file join $root tests fixtures]

proc bytes {path} {
    set f [open $path rb]
    set b [read $f]
    close $f
    return $b
}

set listed {}
foreach line [split [fetsize::read_file [file join $fx SOURCES]] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} continue
    lassign $line copy src lines
    lappend listed $copy
    set c [file join $fx $copy]
    check {[file exists $c]} "tests/fixtures/$copy is committed"
    set s [file join $root $src]
    if {![file exists $s]} {
        puts "note: $src is not beside this clone; tests/fixtures/$copy stands in for it"
        continue
    }
    if {$lines eq ""} {
        check {[bytes $c] eq [bytes $s]} "tests/fixtures/$copy equals $src byte for byte"
    } else {
        lassign [split $lines -] a b
        set want [join [lrange [split [bytes $s] \n] [expr {$a - 1}] [expr {$b - 1}]] \n]\n
        check {[bytes $c] eq $want} "tests/fixtures/$copy equals lines $lines of $src byte for byte"
    }
}
set here [lmap f [lsort [glob -nocomplain -tails -directory $fx *]] {
    if {$f eq "SOURCES"} continue; set f
}]
check {[lsort $listed] eq $here} "every fixture has its source in tests/fixtures/SOURCES ($here)"

# The tests read the copy, not ../shared (FETSIZE_SPEC still overrides).
set rc [catch {exec env -u FETSIZE_SPEC tclsh << "source [file join $root tests lib.tcl]; puts \[spec kit name\]"} out]
check {!$rc && $out eq "sky130A"} "spec reads tests/fixtures/spec.yaml"
set alt [file join [fetsize::build_dir tests] spec_override.yaml]
file mkdir [file dirname $alt]
fetsize::write_file $alt [string map {"name: sky130A" "name: override"} [bytes [file join $fx spec.yaml]]]
set rc [catch {exec env FETSIZE_SPEC=$alt tclsh << "source [file join $root tests lib.tcl]; puts \[spec kit name\]"} out]
check {!$rc && $out eq "override"} "FETSIZE_SPEC overrides the copy"
