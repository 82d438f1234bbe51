# Benchmark, not a test (tests/run.tcl runs only tests/<level>/): K
# candidates of a cell evaluated one at a time, as the loop did before
# batches (each painted, its pin access, R+C per corner, then one ngspice
# session per corner, the corners at once), against the same K as one
# batch (tcl/batch.tcl: a worker per candidate, FETSIZE_JOBS at once, then
# the batch's sessions per corner). Prints, from one run, the seconds of
# each part, the simulation seconds per candidate per corner, the ratios,
# the machine's load, and the worst difference of any figure between the
# two (the batch must change none by more than 0.1 %).
#
#   tclsh tests/bench/batch.tcl ?-k 8? ?-cells {fe_dcoen_1 fe_dcotrim4_1}?
#                               ?-seed 7? ?-per_session {ring 1}?
#
# -per_session overrides tech/tune.tcl `per_session` for this run. Candidates:
# the cell's tuned widths and K - 1 seeded one-key moves from them. The
# ring's cache is off, so that both sides simulate. Run folders:
# build/<cell>/run/bench_batch/.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require fetsize
source [file join $root tests lib.tcl]   ;# spec

set o [dict create k 8 cells {fe_dcoen_1 fe_dcotrim4_1} seed 7 per_session {}]
foreach {key v} $argv {
    if {![dict exists $o [string range $key 1 end]]} {
        puts stderr "tests/bench/batch.tcl: unknown keyword $key (-k -cells -seed -per_session)"
        exit 2
    }
    dict set o [string range $key 1 end] $v
}
set K [dict get $o k]
set ::fetsize::codes::cache 0
fetsize::tech
dict for {kind n} [dict get $o per_session] { dict set ::fetsize::tech tune per_session $kind $n }

proc load {} { lrange [fetsize::read_file /proc/loadavg] 0 2 }
proc secs {t0} { expr {([clock milliseconds] - $t0) / 1000.0} }
# The worst relative difference over every number of two figure dicts,
# but for the figures already relative to the LSB (in_lsb).
set ::in_lsb {dnl worst_dnl margin}
proc worst {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {$b == 0 ? abs($a) : abs($a - $b) / abs($b)}]
    }
    set w 0.0
    if {[llength $a] % 2 == 0 && [llength $a] > 1 && ![string is double -strict [lindex $a 0]]} {
        dict for {k v} $a {
            if {[dict exists $b $k] && $k ni $::in_lsb} { set w [expr {max($w, [worst $v [dict get $b $k]])}] }
        }
    } else {
        foreach x $a y $b { if {$x ne "" && $y ne ""} { set w [expr {max($w, [worst $x $y])}] } }
    }
    return $w
}
# The worst absolute difference (LSB) of those, over the corners.
proc worst_lsb {a b} {
    set w 0.0
    dict for {c f} $a {
        foreach k $::in_lsb {
            if {![dict exists $f $k]} continue
            foreach x [dict get $f $k] y [dict get $b $c $k] {
                if {[string is double -strict $x] && [string is double -strict $y]} { set w [expr {max($w, abs($x - $y))}] }
            }
        }
    }
    return $w
}

# One candidate alone: its sessions on netlists prepared in dir, as
# score::figures runs them (the ring: its bench, cache off).
proc alone {cell prep} {
    set dir [dict get $prep dir]
    set ns [fetsize::score::ns $cell]
    if {$ns eq "::fetsize::codes"} {
        set s [fetsize::codes::settings $cell]
        set nets {}
        foreach corner [fetsize::corners 1] {
            lappend nets $corner [dict create $cell [dict get $prep nets $corner] \
                                      start [fetsize::codes::start_netlist [dict get $s start] $corner]]
        }
        return [dict map {c f} [fetsize::codes::sessions $cell $nets $s [file join $dir ring]] { dict remove $f seconds }]
    }
    set jobs {}
    foreach corner [fetsize::corners 1] {
        lassign [fetsize::batch::deck $cell $corner [list [dict create sub $cell netlist [dict get $prep nets $corner] p ""]]] ckt ctl
        lappend jobs [list $dir $corner $ckt $ctl score_$corner]
    }
    set figs [dict create]
    foreach corner [fetsize::corners 1] r [fetsize::spice::parallel $jobs] {
        dict set figs $corner [fetsize::score::call $cell figures $cell $r ""]
    }
    return $figs
}

puts "nproc [exec nproc], FETSIZE_JOBS [expr {[info exists env(FETSIZE_JOBS)] ? $env(FETSIZE_JOBS) : {unset}}] (workers [fetsize::batch::jobs]), K $K, per_session [dict get [fetsize::tech tune] per_session]"
foreach cell [dict get $o cells] {
    fetsize::extract::load_cell $cell
    set kind [fetsize::score::kind [dict get [set ::${cell}::cell] bench]]
    set best [fetsize::extract::params $cell {}]
    expr {srand([dict get $o seed])}
    set ws [list $best]
    foreach c [fetsize::loop::proposals $cell $best {widths {} figs {}} {} [list $best] 1 [expr {3 * $K}] [expr {$K - 1}]] {
        lappend ws [lindex $c 1]
    }
    set nc [llength [fetsize::corners 1]]
    set base [fetsize::run_dir $cell bench_batch]
    set per [fetsize::batch::per_session $cell [llength $ws]]
    puts "\n== $cell ($kind bench), [llength $ws] candidates, [expr {([llength $ws] + $per - 1) / $per}] session(s) per corner in the batch"

    # one at a time
    set l0 [load]
    set tp 0.0
    set ts 0.0
    set one {}
    set i 0
    foreach w $ws {
        set t0 [clock milliseconds]
        set p [fetsize::batch::prep_one $cell $w [file join $base one[incr i]]]
        set tp [expr {$tp + [secs $t0]}]
        set t0 [clock milliseconds]
        lappend one [alone $cell $p]
        set ts [expr {$ts + [secs $t0]}]
    }
    set l1 [load]
    # one batch
    set t0 [clock milliseconds]
    set i 0
    set preps [fetsize::batch::prepare $cell [lmap w $ws { list $w [file join $base batch[incr i]] }]]
    set bp [secs $t0]
    set t0 [clock milliseconds]
    set figs [fetsize::batch::figures $cell $preps [file join $base sessions]]
    set bs [secs $t0]
    set l2 [load]

    set n [llength $ws]
    set w 0.0
    set wl 0.0
    foreach a $one b $figs {
        set w [expr {max($w, [worst $b $a])}]
        set wl [expr {max($wl, [worst_lsb $b $a])}]
    }
    puts [format "one at a time: paint+extract %6.1f s, simulation %7.1f s: %6.2f s per candidate, the corners at once (load %s -> %s)" \
              $tp $ts [expr {$ts / $n}] $l0 $l1]
    puts [format "one batch:     paint+extract %6.1f s, simulation %7.1f s: %6.2f s per candidate, the corners at once (load -> %s)" \
              $bp $bs [expr {$bs / $n}] $l2]
    puts [format "ratio: simulation %.2fx, whole evaluation %.2fx; worst figure difference batch/alone %.2e relative%s" \
              [expr {$ts / $bs}] [expr {($tp + $ts) / ($bp + $bs)}] $w \
              [expr {$kind eq "ring" ? [format " (DNL and margin: %.4f LSB)" $wl] : ""}]]
    set min [spec loop batch_speedup_min]
    puts [format "spec loop.batch_speedup_min %s: %s" $min [expr {$ts / $bs >= $min ? "met" : "not met (UNMET)"}]]
}
