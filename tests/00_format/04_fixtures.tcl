# A clone stands alone: every file the tests take from elsewhere is a
# committed copy in tests/fixtures/, listed in tests/fixtures/SOURCES with
# its source, its line range (or -) and its SHA-256. Every run checks each
# copy against its SHA-256; where ../shared is beside the clone, each copy
# must also equal its source byte for byte, and a source missing there
# fails (a renamed reference is re-listed, not skipped). Copies with a byte
# changed, a SOURCES line without its digest or with a garbled one, and a
# listed source that is missing are each refused.
source [file join [file dirname [info script]] .. lib.tcl]
package require sha256
set fx [file join $root tests fixtures]

proc bytes {path} {
    set f [open $path rb]
    set b [read $f]
    close $f
    return $b
}

# The problems of the fixtures in folder fx (SOURCES and the copies):
# sentences; shared says whether ../shared is beside the clone.
proc judge {fx shared} {
    set out {}
    set listed {}
    if {[catch {fetsize::read_file [file join $fx SOURCES]} text]} { return [list "no SOURCES"] }
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {[llength $line] != 4 || ![regexp {^[0-9a-f]{64}$} [lindex $line 3]]} {
            lappend out "SOURCES line not 'copy source range sha256': $line"
            continue
        }
        lassign $line copy src lines sum
        lappend listed $copy
        set c [file join $fx $copy]
        if {![file exists $c]} { lappend out "tests/fixtures/$copy is not committed"; continue }
        if {[sha2::sha256 -hex [bytes $c]] ne $sum} { lappend out "tests/fixtures/$copy does not match its SHA-256" }
        if {!$shared} continue
        set s [file join $::root $src]
        if {![file exists $s]} { lappend out "$src, the source of tests/fixtures/$copy, is missing from ../shared"; continue }
        if {$lines eq "-"} {
            set want [bytes $s]
        } else {
            lassign [split $lines -] a b
            set want [join [lrange [split [bytes $s] \n] [expr {$a - 1}] [expr {$b - 1}]] \n]\n
        }
        if {[bytes $c] ne $want} { lappend out "tests/fixtures/$copy differs from $src[expr {$lines eq "-" ? "" : " lines $lines"}] (re-copy it)" }
    }
    set here [lmap f [lsort [glob -nocomplain -tails -directory $fx *]] { if {$f eq "SOURCES"} continue; set f }]
    if {[lsort $listed] ne $here} { lappend out "the fixtures present ($here) are not those SOURCES lists ([lsort $listed])" }
    return $out
}

set shared [file isdir [file join $root .. shared]]
set bad [judge $fx $shared]
check {![llength $bad]} "every fixture matches its SHA-256[expr {$shared ? " and its source in ../shared" : " (../shared is not beside this clone)"}][expr {[llength $bad] ? ": [lindex $bad 0]" : ""}]"

# ---- copies in build/ ----
set work [fetsize::build_dir tests fixtures_cases]
proc copy_case {edit} {
    file delete -force $::work
    file copy $::fx $::work
    uplevel 1 $edit
    return $::work
}
set first [lindex [lsearch -inline -all -not -regexp [split [fetsize::read_file [file join $fx SOURCES]] \n] {^\s*(#|$)}] 0]
lassign $first copy src lines sum
caught [judge [copy_case {
    set f [open [file join $::work $copy] ab]; puts -nonewline $f " "; close $f
}] 0] "a copy with one byte added, checked without ../shared (its SHA-256)"
caught [judge [copy_case {
    set s [fetsize::read_file [file join $::work SOURCES]]
    fetsize::write_file [file join $::work SOURCES] [string map [list " $sum" ""] $s]
}] 0] "a SOURCES line without its SHA-256"
caught [judge [copy_case {
    set s [fetsize::read_file [file join $::work SOURCES]]
    fetsize::write_file [file join $::work SOURCES] [string map [list $sum [string range $sum 1 end]0] $s]
}] 0] "a SOURCES line whose SHA-256 is garbled"
if {$shared} {
    caught [judge [copy_case {
        set s [fetsize::read_file [file join $::work SOURCES]]
        fetsize::write_file [file join $::work SOURCES] [string map [list $src [file rootname $src].renamed[file extension $src]] $s]
    }] 1] "a listed source missing from ../shared"
}
caught [judge [copy_case { file delete [file join $::work SOURCES] }] $shared] "no SOURCES at all"
file delete -force $work

# The tests read the copy, not ../shared (FETSIZE_SPEC still overrides).
set rc [catch {exec env -u FETSIZE_SPEC tclsh << "source [file join $root tests lib.tcl]; puts \[spec kit name\]"} out]
check {!$rc && $out eq "sky130A"} "spec reads tests/fixtures/spec.yaml"
set alt [file join [fetsize::build_dir tests] spec_override.yaml]
file mkdir [file dirname $alt]
fetsize::write_file $alt [string map {"name: sky130A" "name: override"} [bytes [file join $fx spec.yaml]]]
set rc [catch {exec env FETSIZE_SPEC=$alt tclsh << "source [file join $root tests lib.tcl]; puts \[spec kit name\]"} out]
check {!$rc && $out eq "override"} "FETSIZE_SPEC overrides the copy"
