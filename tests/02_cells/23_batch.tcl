# Batching changes no figure (tcl/batch.tcl): candidates simulated together,
# one deck per corner, give the figures each gives alone (one session per
# candidate) within 0.1 %.
#   every cell whose bench is not a ring: three candidates (the tuned
#     widths and two seeded one-key moves; one move where the loop gives
#     each candidate a session of its own, tech/tune.tcl per_session 1:
#     the TDC bins), painted and extracted by the
#     batch's workers, simulated as a batch and each alone, every figure
#     at every phase-1 corner compared;
#   every cell with a ring bench: two candidates (the tuned widths and one
#     more finger of the main drive, so the rings run at other periods in
#     the shared transients) on the ring's first and last code at tt, the
#     first transient made short enough to be run again, alone and in one
#     deck (the loop gives each ring a session of its own, tech/tune.tcl
#     per_session; this is the deck a per_session over 1 makes).
# The comparison itself, both sides: 0.1 % passes, 0.11 % fails; and a
# batch whose candidates' figures are read under each other's prefix fails.
source [file join [file dirname [info script]] .. lib.tcl]

set tol 0.001
# every kind's batch in one deck per corner, whatever the workers
fetsize::tech
set per_session [dict get [fetsize::tech tune] per_session]
dict set ::fetsize::tech tune per_session {}
# The figures of a and b that differ by more than tol (relative), as text;
# every number of a figure dict (lists element by element) is compared.
# |a - b| and tol |b| are each rounded to 12 significant digits before they
# are compared, so that a figure exactly tol off is judged alike above and
# below (in binary 1.001 - 1 falls under 0.001 and 1 - 0.999 over it).
proc differ {a b tol {path ""}} {
    set out {}
    if {[string is double -strict $a] && [string is double -strict $b]} {
        if {[format %.12e [expr {abs($a - $b)}]] > [format %.12e [expr {$tol * abs($b)}]]} { lappend out "$path: $a against $b" }
        return $out
    }
    if {[llength $a] != [llength $b]} { return [list "$path: [llength $a] values against [llength $b]"] }
    if {[llength $a] % 2 == 0 && [llength $a] > 1 && ![string is double -strict [lindex $a 0]]} {
        dict for {k v} $a {
            if {![dict exists $b $k]} { lappend out "$path $k: missing"; continue }
            lappend out {*}[differ $v [dict get $b $k] $tol [string trim "$path $k"]]
        }
        return $out
    }
    set i 0
    foreach x $a y $b { lappend out {*}[differ $x $y $tol "$path\[$i\]"]; incr i }
    return $out
}
# the worst relative difference over every number of a and b
proc worst {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {$b == 0 ? abs($a) : abs($a - $b) / abs($b)}]
    }
    set w 0.0
    if {[llength $a] % 2 == 0 && [llength $a] > 1 && ![string is double -strict [lindex $a 0]]} {
        dict for {k v} $a { if {[dict exists $b $k]} { set w [expr {max($w, [worst $v [dict get $b $k]])}] } }
    } else {
        foreach x $a y $b { if {$x ne "" && $y ne ""} { set w [expr {max($w, [worst $x $y])}] } }
    }
    return $w
}

check {![llength [differ {tr 1.001 tf {2.0 3.0}} {tr 1.0 tf {2.0 3.0}} $tol]]} "a figure 0.1 % off passes the comparison"
caught [differ {tr 1.0011 tf {2.0 3.0}} {tr 1.0 tf {2.0 3.0}} $tol] "a figure 0.11 % off"
check {![llength [differ {tr 0.999 tf {2.0 3.0}} {tr 1.0 tf {2.0 3.0}} $tol]]} "a figure 0.1 % low passes the comparison"
caught [differ {tr 0.9989 tf {2.0 3.0}} {tr 1.0 tf {2.0 3.0}} $tol] "a figure 0.11 % low"
caught [differ {tr 1.0 tf {2.0 3.0033}} {tr 1.0 tf {2.0 3.0}} $tol] "a list element 0.11 % off"

foreach cell [cells] {
    fetsize::extract::load_cell $cell
    if {[fetsize::codes::has_ring $cell]} continue
    set t0 [clock seconds]
    set best [fetsize::extract::params $cell {}]
    expr {srand(5)}
    set ws [list $best]
    # a kind the loop never shares a session between (per_session 1, the
    # bins: each candidate's line alone) is checked on two candidates
    set kind [fetsize::score::kind [dict get [set ::${cell}::cell] bench]]
    set moves [expr {[dict exists $per_session $kind] && [dict get $per_session $kind] eq "1" ? {1} : {1 2}}]
    foreach i $moves {
        lappend ws [fetsize::loop::propose $best [dict get [set ::${cell}::cell] ranges] \
                        [lindex [dict get [fetsize::tech tune] steps] 0] $ws]
    }
    set i 0
    set preps [fetsize::batch::prepare $cell [lmap w $ws { list $w [fetsize::run_dir $cell batch_test/c[incr i]] }]]
    set batch [fetsize::batch::figures $cell $preps [fetsize::run_dir $cell batch_test/batch]]
    set tb [expr {[clock seconds] - $t0}]
    set alone [lmap p $preps { fetsize::score::figures $cell [dict get $p dir] }]
    puts "$cell: [llength $ws] candidates prepared and simulated as a batch in $tb s, alone in [expr {[clock seconds] - $t0 - $tb}] s"
    foreach p $preps a $alone b $batch {
        foreach corner [fetsize::corners 1] {
            puts "  [dict get $p widths] $corner: alone [dict get $a $corner]; batch [dict get $b $corner]"
        }
        set bad [differ $b $a $tol]
        check {![llength $bad]} "$cell [dict get $p widths]: batched within 0.1 % of alone (worst [format %.1e [worst $b $a]])[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"
    }
    # planted fault: the batch read under each other's prefix
    set swapped [lreplace $batch 0 1 [lindex $batch 1] [lindex $batch 0]]
    caught [differ [lindex $swapped 0] [lindex $alone 0] $tol] "$cell: the first two candidates' batch figures swapped"
}

# ---- rings: the shared transients, on the first and the last code ----
foreach cell [cells] {
    if {![fetsize::codes::has_ring $cell]} continue
    set t0 [clock seconds]
    set s [fetsize::codes::settings $cell]
    set nb [llength [dict get $s bits]]
    set codes [list 0 [expr {(1 << $nb) - 1}]]
    set corner [lindex [fetsize::corners 1] 0]
    set vdd [fetsize::spice::corner $corner vdd]
    set start_nl [fetsize::codes::start_netlist [dict get $s start] $corner]
    # the first transient 2 ns: too short for code 0's periods (a trim
    # ring's P0 is over 1 ns at tt), run again
    dict set s tstop0 2e-9
    set best [fetsize::extract::params $cell {}]
    set k [dict get [set ::${cell}::cell] bench lsb_width]
    set ws [list $best [dict replace $best $k [expr {[dict get $best $k] + 1}]]]
    set i 0
    set preps [fetsize::batch::prepare $cell [lmap w $ws { list $w [fetsize::run_dir $cell batch_test/r[incr i]] }]]
    set dir [fetsize::run_dir $cell batch_test/ring]
    set jobs {}
    set ps {}
    set ckt {}
    set cards {}
    set i 0
    foreach p $preps {
        set nl [dict get $p nets $corner]
        lappend jobs [list [file join $dir alone$i] $corner \
            [join [list ".include $nl" [fetsize::codes::ring_shared $s $vdd $start_nl] \
                       [fetsize::codes::ring_cards $s $cell $nl $start_nl $vdd ""]] \n] \
            [fetsize::codes::ring_control $s $vdd $nb {""} $codes] ring]
        set sub ${cell}_k$i
        set cp [fetsize::batch::rename $cell $nl $sub [file join $dir k$i.spice]]
        lappend ckt ".include $cp"
        lappend cards [fetsize::codes::ring_cards $s $sub $cp $start_nl $vdd k${i}_]
        lappend ps k${i}_
        incr i
    }
    lappend jobs [list [file join $dir batch] $corner \
        [join [concat $ckt [list [fetsize::codes::ring_shared $s $vdd $start_nl]] $cards] \n] \
        [fetsize::codes::ring_control $s $vdd $nb $ps $codes] ring]
    set res [fetsize::spice::parallel $jobs]
    set b [lindex $res end]
    puts "$cell ring, codes $codes at $corner: [llength $preps] candidates alone and batched, the sessions at once, in [expr {[clock seconds] - $t0}] s"
    set log [fetsize::read_file [file join $dir batch ring.log]]
    set runs [llength [regexp -all -inline {No. of Data Rows} $log]]
    check {$runs >= 3} "$cell: the batch's first transient, too short for the slowest ring, was run again ($runs transients for 2 codes)"
    set i 0
    foreach p $preps a [lrange $res 0 end-1] {
        set bi [fetsize::score::strip $b k${i}_]
        puts "  [dict get $p widths]: alone $a; batch $bi"
        check {[dict size $a] == 3 * [llength $codes]} "$cell [dict get $p widths]: alone, the ring measured at codes $codes"
        set bad [differ $bi $a $tol]
        check {![llength $bad]} "$cell [dict get $p widths]: periods and energies batched within 0.1 % of alone (worst [format %.1e [worst $bi $a]])[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"
        incr i
    }
    caught [differ [fetsize::score::strip $b k1_] [lindex $res 0] $tol] "$cell: the first ring's figures read under the second's prefix"
}
