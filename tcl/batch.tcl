# A batch of candidates evaluated together: each painted and extracted in
# its own run folder by a worker process of its own (paint, pin access, the
# netlist of every corner; at most `jobs` workers at once), then simulated
# together: one deck per corner holding every candidate's circuit (their
# .subckt renamed <cell>_k<i>, every name of the bench prefixed k<i>_), one
# ngspice session per deck, the models loaded once, the corners at once.
# A kind whose session is mostly simulation rather than model loading (the
# ring) splits a corner's batch into sessions of fewer candidates
# (tech/tune.tcl `per_session`), at most `jobs` sessions at once. The bench
# kinds' side of this is in tcl/score.tcl.

namespace eval fetsize::batch {}

# Worker processes at once: FETSIZE_JOBS, else one per core.
proc fetsize::batch::jobs {} {
    global env
    if {[info exists env(FETSIZE_JOBS)]} {
        set n $env(FETSIZE_JOBS)
        if {![string is integer -strict $n] || $n < 1} {
            ::fetsize::fail 0311 "FETSIZE_JOBS must be a count >= 1, not '$n'"
        }
        return $n
    }
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 1 }
    return $n
}

# ---- preparation ------------------------------------------------------------

# One candidate, in its worker: paint widths into dir, its pin access, and
# its netlist at every phase-1 corner by its bench kind. Returns {widths
# area access nets {corner path ...} dir}.
proc fetsize::batch::prep_one {cell widths dir} {
    set r [::fetsize::extract::paint $cell $widths $dir]
    set f [dict get $r shapes frame]
    set acc [::fetsize::access::of_layout $cell $dir]
    set nets [dict create]
    foreach corner [::fetsize::corners 1] {
        dict set nets $corner [::fetsize::score::call $cell prepare $cell $dir $corner]
    }
    return [dict create widths [dict get $r widths] area [expr {[dict get $f width] * [dict get $f height]}] \
                access $acc nets $nets dir $dir]
}

# Every candidate of cands (a list of {widths dir}, dir emptied
# first) prepared by prep_one in a tclsh of its own, at most `jobs` at once
# (pool); each worker's output in <dir>/prep.log. Returns the results in
# the order of cands. A worker's error is raised as it was (its FE
# number), the first candidate's that failed.
proc fetsize::batch::prepare {cell cands} {
    set root $::fetsize::root
    set scripts {}
    foreach c $cands {
        lassign $c widths dir
        file delete -force $dir
        file mkdir $dir
        set call [list ::fetsize::batch::prep_one $cell $widths $dir]
        set res [file join $dir prep.result]
        lappend scripts [join [list \
            [list lappend auto_path [file join $root tcl]] "package require fetsize" \
            "if {\[catch {$call} r o\]} {" \
            "    ::fetsize::write_file [list [file join $dir prep.error]] \[list \[dict get \$o -errorcode\] \$r \[dict get \$o -errorinfo\]\]" \
            "    exit 1" \
            "}" \
            "::fetsize::write_file [list $res] \$r"] \n]
    }
    pool [lmap sc $scripts c $cands {
        dict create cmd [list [info nameofexecutable]] stdin $sc log [file join [lindex $c 1] prep.log]
    }]
    set out {}
    foreach c $cands {
        set dir [lindex $c 1]
        if {[file exists [file join $dir prep.error]]} {
            lassign [::fetsize::read_file [file join $dir prep.error]] code msg
            return -code error -errorcode $code $msg
        }
        if {![file exists [file join $dir prep.result]]} {
            ::fetsize::fail 0312 "$cell: the worker in $dir ended with no result (see prep.log)"
        }
        lappend out [::fetsize::read_file [file join $dir prep.result]]
    }
    return $out
}

# Run processes, at most max at once (default `jobs`): items is a list of
# {cmd {...} dir D stdin S log L}, each started in folder D (default the
# present one) with S on its standard input (default none), its output
# (and errors) into file L. Returns when all have ended; whether each did
# well is for its caller to judge from what it left.
proc fetsize::batch::pool {items {max ""}} {
    variable pool
    if {$max eq ""} { set max [jobs] }
    set id [incr pool(n)]
    set pool($id,todo) $items
    set pool($id,running) 0
    set pool($id,max) $max
    set pool($id,done) 0
    pool_start $id
    if {$pool($id,running)} { vwait ::fetsize::batch::pool($id,done) }
    array unset pool $id,*
}

proc fetsize::batch::pool_start {id} {
    variable pool
    while {$pool($id,running) < $pool($id,max) && [llength $pool($id,todo)]} {
        set it [lindex $pool($id,todo) 0]
        set pool($id,todo) [lrange $pool($id,todo) 1 end]
        set cmd [dict get $it cmd]
        if {[dict exists $it stdin]} { lappend cmd << [dict get $it stdin] } else { lappend cmd </dev/null }
        set lg [open [dict get $it log] w]
        set cwd [pwd]
        if {[dict exists $it dir]} { cd [dict get $it dir] }
        set ch [open |[concat $cmd [list 2>@1]] r]
        cd $cwd
        fconfigure $ch -blocking 0
        fileevent $ch readable [list ::fetsize::batch::pool_read $id $ch $lg]
        incr pool($id,running)
    }
}

proc fetsize::batch::pool_read {id ch lg} {
    variable pool
    puts -nonewline $lg [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    catch {close $ch}
    close $lg
    incr pool($id,running) -1
    pool_start $id
    if {!$pool($id,running)} { set pool($id,done) 1 }
}

# ---- simulation -------------------------------------------------------------

# The deck of one corner: members is a list of {sub netlist p}, each
# candidate's subcircuit, its netlist and its prefix. Returns {circuit
# control} for spice::launch.
proc fetsize::batch::deck {cell corner members} {
    # KLU: a deck of several candidates factors several times faster than
    # with the default solver (figures the same within 1e-5); one alone
    # keeps the default
    set ckt {}
    if {[llength $members] > 1} { lappend ckt ".options klu" }
    foreach m $members { lappend ckt ".include [dict get $m netlist]" }
    set sh [::fetsize::score::call $cell shared $cell $corner]
    if {$sh ne ""} { lappend ckt $sh }
    foreach m $members {
        lappend ckt [::fetsize::score::call $cell cards $cell [dict get $m sub] [dict get $m netlist] $corner [dict get $m p]]
    }
    set ctl [::fetsize::score::call $cell control $cell $corner [lmap m $members { dict get $m p }]]
    return [list [join $ckt \n] $ctl]
}

# A copy of netlist nl at path with the cell's .subckt (and a named .ends)
# renamed sub.
proc fetsize::batch::rename {cell nl sub path} {
    set n 0
    set out {}
    foreach line [split [::fetsize::read_file $nl] \n] {
        if {[regexp -nocase "^(\\.subckt\\s+)${cell}(\\s.*)?$" $line -> a b]} {
            set line "$a$sub$b"
            incr n
        } elseif {[regexp -nocase "^(\\.ends\\s+)$cell\\s*$" $line -> a]} {
            set line "$a$sub"
        }
        lappend out $line
    }
    if {$n != 1} { ::fetsize::fail 0313 "$nl: $n .subckt $cell cards, not one" }
    ::fetsize::write_file $path [join $out \n]
    return $path
}

# The most candidates one session holds, of a batch of k, for the cell's
# bench kind (tech/tune.tcl `per_session`): a count (0, or a kind it does
# not name: all k), or {jobs n}: the fewest, but at least n, that keep the
# sessions at once within the workers (one per corner and group), so all
# k when the workers are no more than the corners.
proc fetsize::batch::per_session {cell k} {
    ::fetsize::extract::load_cell $cell
    upvar #0 ::${cell}::cell geom
    set s [dict get [::fetsize::tech tune] per_session]
    set kind [::fetsize::score::kind [dict get $geom bench]]
    set per [expr {[dict exists $s $kind] ? [dict get $s $kind] : 0}]
    if {[lindex $per 0] eq "jobs"} {
        set g [expr {max(1, [jobs] / [llength [::fetsize::corners 1]])}]
        set per [expr {max([lindex $per 1], ($k + $g - 1) / $g)}]
    }
    return [expr {$per < 1 || $per > $k ? max($k, 1) : $per}]
}

# Figures of prepared candidates (prepare's results; each with nets
# {corner path}), simulated together in run folder dir: per corner, the
# candidates in sessions of at most per_session each (dir/<corner>/, or
# dir/<corner>_g<j>/ when split), at most `jobs` sessions at once, the
# corners' at once. Returns {corner figures} per candidate, in order.
proc fetsize::batch::figures {cell preps dir} {
    set k [llength $preps]
    if {!$k} { return {} }
    set per [per_session $cell $k]
    set g [expr {($k + $per - 1) / $per}]
    set jobs {}
    set who {}
    # the slowest corner's sessions first (the lowest supply): the longest
    # first pack the workers best (a ring batch of 8 on 8 workers: 8 ss
    # then 8 tt sessions, against tt and ss side by side ending on ss)
    set byvdd [lsort -real -index 0 [lmap c [::fetsize::corners 1] { list [::fetsize::spice::corner $c vdd] $c }]]
    foreach corner [lmap x $byvdd { lindex $x 1 }] {
        for {set j 0} {$j < $k} {incr j $per} {
            set sd [file join $dir [expr {$g > 1 ? "${corner}_g[expr {$j / $per}]" : $corner}]]
            file mkdir $sd
            set members {}
            for {set i $j} {$i < min($k, $j + $per)} {incr i} {
                set sub ${cell}_k$i
                set nl [rename $cell [dict get [lindex $preps $i] nets $corner] $sub [file join $sd k$i.spice]]
                lappend members [dict create sub $sub netlist $nl p k${i}_ i $i]
            }
            lassign [deck $cell $corner $members] ckt ctl
            lappend jobs [list $sd $corner $ckt $ctl batch_$corner]
            lappend who [list $corner $members]
        }
    }
    set out [lrepeat $k {}]
    foreach w $who r [::fetsize::spice::pool $jobs [jobs]] {
        lassign $w corner members
        foreach m $members {
            set i [dict get $m i]
            lset out $i [dict merge [lindex $out $i] [dict create $corner [::fetsize::score::call $cell figures $cell $r [dict get $m p]]]]
        }
    }
    # each candidate's corners in the phase's order
    return [lmap f $out { dict create {*}[concat {*}[lmap c [::fetsize::corners 1] { list $c [dict get $f $c] }]] }]
}
