# Each bench's simulation step and window are the ones the committed
# convergence check ran with (tests/bench/converge.md, `make converge`:
# every figure within a tenth of its gate's tolerance of a run at a fifth
# of the step and of one with a longer window): every bench of the check is
# in the report, each setting it names equals the tech data's now, and
# every verdict is "converged", or UNMET lists the bench's miss (a row
# "<bench> convergence: ..."). A setting changed since, a verdict not
# converged and not listed, a bench missing and a report without its
# settings block are each refused.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]
source [file join $::root tests benches ring.tcl]

set script [fetsize::read_file [file join $::root tests bench converge.tcl]]
if {![regexp {\nset benches (\{.*?\n\})\n} $script -> benches]} { error "tests/bench/converge.tcl: no benches list" }
set benches [lindex $benches 0]

# A setting's value now (tests/lib.tcl setting).
proc now {store path} { setting $store $path }

# The report's problems: {sentences}.
proc judge {text} {
    if {![regexp {```tcl\n(settings .*)\n```} $text -> block] || [catch {dict get $block settings} set]
        || [catch {dict get $block verdicts} ver]} {
        return [list "no settings block"]
    }
    set out {}
    foreach name [dict keys $::benches] {
        if {![dict exists $set $name]} { lappend out "bench $name not in the report"; continue }
        foreach s [dict get $set $name] {
            lassign $s store path v
            if {[catch {now $store $path} n]} { lappend out "$name: [join $path .]: $n"; continue }
            if {$n != $v} { lappend out "$name: [join $path .] is $n, the check ran with $v (make converge)" }
        }
    }
    foreach v $ver {
        lassign $v name what verdict
        if {$verdict ne "converged" && ![unmet $name]} { lappend out "$name $what: not converged (and UNMET has no row '$name convergence')" }
    }
    return $out
}

# Whether UNMET lists a bench's convergence miss.
proc unmet {name} {
    set f [file join $::root UNMET]
    if {![file exists $f]} { return 0 }
    regexp -line "^$name convergence\\M" [fetsize::read_file $f]
}

set f [file join $::root tests bench converge.md]
check {[file exists $f]} "tests/bench/converge.md is committed"
set text [fetsize::read_file $f]
check {[regexp {Made by `make converge`[^:]*: \d{4}-\d\d-\d\d, commit \S+} $text]} "the report names its run"
set bad [judge $text]
check {![llength $bad]} "every bench's step and window as the convergence check ran them, each converged[expr {[llength $bad] ? ": [lindex $bad 0]" : ""}]"
regexp {```tcl\n(settings .*)\n```} $text -> block
puts "ok: [dict size [dict get $block settings]] benches: [join [dict keys [dict get $block settings]] {, }]"

# ---- copies ----
set set [dict get $block settings]
set ver [dict get $block verdicts]
proc copy_with {set ver} { regsub {```tcl\n(settings .*)\n```} $::text "```tcl\n[list settings $set verdicts $ver]\n```" t; return $t }
set name [lindex [dict keys $set] 0]
set s0 [lindex [dict get $set $name] 0]
lassign $s0 store path v
set s2 $set
dict set s2 $name [lreplace [dict get $set $name] 0 0 [list $store $path [expr {$v * 2}]]]
caught [judge [copy_with $s2 $ver]] "a report whose $name [join $path .] is twice the tech data's"
set i [lsearch -index 2 -exact $ver converged]
set v2 [lreplace $ver $i $i [lreplace [lindex $ver $i] 2 2 not]]
if {![unmet [lindex $ver $i 0]]} {
    caught [judge [copy_with $set $v2]] "a report with [lindex $ver $i 0]'s verdict not converged (UNMET has no row for it)"
}
caught [judge [copy_with [dict remove $set [lindex [dict keys $set] end]] $ver]] "a report without the bench [lindex [dict keys $set] end]"
caught [judge [regsub {```tcl\n.*\n```} $text ""]] "a report without its settings block"
