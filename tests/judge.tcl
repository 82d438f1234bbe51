# The judge of planted faults, damaged copies and copies just past a limit
# (tests 02_cells/10 and 50-54; the benches source it from bench.tcl). A
# case counts as caught only when the gate that must catch it says what it
# must say: a gate raises its verdict with judge::mismatch, an error whose
# -errorcode is {GATE <gate> <misses>}, each miss naming the figure, its
# value and the limit it is past. Any other error -- a deck that did not
# run, a measure that failed, a file missing or not parsed, a crash -- is a
# failure of the bench and never a catch; so is a miss of another gate, or
# of the same gate for another figure than the one the case names.
namespace eval judge {}

# A gate's verdict: an error listing its misses (the message keeps the
# "mismatch: a; b" form the tests print).
proc judge::mismatch {gate misses} {
    return -code error -errorcode [list GATE $gate $misses] "mismatch: [join $misses {; }]"
}

# Run a gate on a case (script, in the caller's frame): {pass {}}, {caught
# {gate misses}} for a gate's mismatch, {bench message} for anything else.
proc judge::run {script} {
    set rc [catch {uplevel 1 $script} msg opts]
    if {$rc == 0} { return [list pass {}] }
    set code [expr {[dict exists $opts -errorcode] ? [dict get $opts -errorcode] : ""}]
    if {$rc == 1 && [lindex $code 0] eq "GATE" && [llength $code] == 3} {
        return [list caught [lrange $code 1 2]]
    }
    return [list bench [lindex [split $msg \n] 0]]
}

# A name as a glob pattern that matches only itself.
proc judge::lit {s} { string map {* \\* ? \\? [ \\[ ] \\] \\ \\\\} $s }

# The verdict a case must have, checked; prints its line, errors otherwise:
#   fail   caught by gate, one of its misses matching why (a glob): "caught: ..."
#   pass   the gate passes it: "ok: ..."
#   crash  a copy that crashes the bench: judged a failure of the bench, not
#          caught: "crash copy: ..." (the runner shows these lines)
proc judge::expect {must what gate why outcome} {
    lassign $outcome kind detail
    switch -- $must {
        fail {
            if {$kind eq "pass"} { error "not caught: $what (the $gate gate must say: $why)" }
            if {$kind eq "bench"} { error "$what: a failure of the bench, not caught: $detail" }
            lassign $detail by misses
            if {$by ne $gate} { error "$what: caught by the $by gate, not the $gate gate: [lindex $misses 0]" }
            set hit [lsearch -inline -glob $misses $why]
            if {$hit eq ""} { error "$what: the $gate gate caught it for another reason ([join $misses {; }]), not '$why'" }
            puts "caught: $what: $gate gate: $hit"
        }
        pass {
            if {$kind eq "caught"} { error "$what should pass: [lindex $detail 0] gate: [lindex $detail 1 0]" }
            if {$kind eq "bench"} { error "$what: a failure of the bench: $detail" }
            puts "ok: $what passes"
        }
        crash {
            if {$kind ne "bench"} {
                error "crash copy $what: judged [expr {$kind eq "pass" ? "a pass" : "caught ([lindex $detail 1 0])"}], not a failure of the bench"
            }
            puts "crash copy: $what: a failure of the bench, not caught ($detail)"
        }
        default { error "judge: must is fail, pass or crash, not '$must'" }
    }
}
