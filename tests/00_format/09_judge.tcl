# The judge of planted faults (tests/judge.tcl), both sides, on made-up
# gates: a case counts as caught only when the gate named says a miss
# matching the reason named. Caught by another gate, caught for another
# figure, not caught, a gate that crashes (a file missing, a parse error)
# or a bare error that merely says "mismatch" must each be refused; a crash
# copy is accepted only as a failure of the bench, and a case that must
# pass only when the gate passes it.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests judge.tcl]

# A made-up gate: the misses it is given, or nothing.
proc gate {name misses} { if {[llength $misses]} { judge::mismatch $name $misses } }
set past {A->Y cell_rise at 33: liberty 107.2 ps, bench 101.6 ps, past the delay tolerance (5 % or 2 ps)}
set other {A->Y cell_fall at 33: liberty 92.0 ps, bench 87.2 ps, past the delay tolerance (5 % or 2 ps)}
set why {A->Y cell_rise at 33: *, past the delay tolerance*}

# The verdicts that must stand, and the ones the judge must refuse.
judge::expect fail "a copy caught for the reason named" entries $why [judge::run {gate entries [list $other $past]}]
judge::expect pass "a copy just inside" entries "" [judge::run {gate entries {}}]
judge::expect crash "a copy whose file is missing" entries "" [judge::run {gate entries [open /nonexistent/copy.lib]}]
foreach {what must outcome} [list \
        "a copy not caught" fail [judge::run {gate entries {}}] \
        "a copy caught for another figure" fail [judge::run {gate entries [list $other]}] \
        "a copy caught by another gate" fail [judge::run {gate resim [list $past]}] \
        "a copy whose bench crashed (a measure missing)" fail [judge::run {error "bench: measurement a_d1 failed (see bench.out)"}] \
        "a bare error that says mismatch (no gate's verdict)" fail [judge::run {error "mismatch: $past"}] \
        "a copy just inside that the gate catches" pass [judge::run {gate entries [list $past]}] \
        "a copy just inside whose bench crashed" pass [judge::run {error "liberty: unexpected '=' after timing_sense"}] \
        "a crash copy the gate catches" crash [judge::run {gate entries [list $past]}] \
        "a crash copy the gate passes" crash [judge::run {gate entries {}}]] {
    if {![catch {judge::expect $must $what entries $why $outcome} msg]} { error "the judge let through $what" }
    puts "caught: $what, refused by the judge: $msg"
}
