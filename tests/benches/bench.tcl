# The independent verification bench: plain SPICE decks with .meas, run by
# ngspice, parsed here. It shares no code with the characteriser
# (tcl/char.tcl, tcl/spice.tcl, tcl/views*.tcl) or the loop's ring bench
# (tcl/codes.tcl): only the cell's extracted netlist, its committed views
# (read by the benches' own readers), the models and spec.yaml come in.
# Needs tests/lib.tcl loaded first (spec, and the package for extraction).
# Here: corners, netlists, runs and comparison. Beside it: liberty.tcl (the
# Liberty reader), verilog.tcl (the Verilog model's ports and outputs),
# cell.tcl (a cell's pins, outputs, functions and arcs from those two),
# cells.tcl (the per-cell table), deck.tcl (cases, decks, figures),
# damage.tcl (damaged netlists), report.tcl, ring.tcl, seq.tcl (a
# sequential cell: its clocked arcs, states and function walk),
# constraint.tcl (setup, hold, pulse width searched); each test's own gate
# in function.tcl (50), resim.tcl (51), entries*.tcl (52) and
# datasheet*.tcl (53).
namespace eval bench {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $dir .. ..]]
}
# the judge of planted faults and damaged copies (caught for the reason named)
source [file join $bench::root tests judge.tcl]
source [file join $bench::dir liberty.tcl]
source [file join $bench::dir tolerances.tcl]
source [file join $bench::dir cells.tcl]
source [file join $bench::dir cell.tcl]
source [file join $bench::dir report.tcl]
source [file join $bench::dir damage.tcl]
source [file join $bench::dir deck.tcl]
source [file join $bench::dir verilog.tcl]
source [file join $bench::dir seq.tcl]
source [file join $bench::dir constraint.tcl]

# --- corner, netlists --------------------------------------------------------

# The sign-off corners of phase 1, in spec.yaml's order.
proc bench::corners {} {
    set out {}
    dict for {name c} [spec corners] {
        if {[dict get $c phase] <= 1} { lappend out $name }
    }
    return $out
}

# A corner from spec.yaml: models section, temperature, supply.
proc bench::corner {name} {
    set c [spec corners $name]
    return [dict create name $name models [dict get $c models] \
                temp [dict get $c temp] vdd [dict get $c vdd]]
}

proc bench::vdd {corner} { dict get [corner $corner] vdd }

# The cell's R+C netlist of a corner, as the suite rebuilt it from source
# (tests/lib.tcl built); re-extracted if older than any of its sources (the
# cell's generating Tcl, the painter, the template, the tech data).
proc bench::netlist {cell corner} {
    variable root
    set dir [built $cell]
    set f [file join $dir $cell.$corner.rc.spice]
    set srcs [list [file join [dir $cell] $cell.tcl] {*}[glob -directory [file join $root tech] *.tcl] \
                  [file join $root tcl paint.tcl] [file join $root tcl template.tcl]]
    set newest [tcl::mathfunc::max {*}[lmap s $srcs {file mtime $s}]]
    if {![file exists $f] || [file mtime $f] < $newest} {
        fetsize::extract::all $cell {} $dir
    }
    return $f
}

# The rebuilt layout (.mag) of a cell.
proc bench::mag {cell} { file join [built $cell] $cell.mag }

# Layout boundary (um): Magic's FIXED_BBOX in the rebuilt .mag, scaled by the
# .mag's magscale and the kit tech's GDS scalefactor (nm per lambda).
proc bench::boundary {cell} {
    set mag [slurp [mag $cell]]
    if {![regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $mag -> x0 y0 x1 y1]} {
        error "layout: no FIXED_BBOX"
    }
    regexp -line {^magscale (\d+) (\d+)} $mag -> m1 m2
    set tech [slurp [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    if {![regexp {cifoutput.*?scalefactor\s+(\d+)\s} $tech -> nm]} { error "tech: no cifoutput scalefactor" }
    set u [expr {$nm * 1e-3 * $m1 / double($m2)}]
    list [expr {($x1 - $x0) * $u}] [expr {($y1 - $y0) * $u}]
}

# A view the bench compares with must exist: a clear failure, never a skip.
proc bench::need {f what} {
    if {![file exists $f]} { error "bench: $what [file tail $f] is missing ($f)" }
    return $f
}

proc bench::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc bench::spit {f t} {
    file mkdir [file dirname $f]
    set h [open $f w]; puts -nonewline $h $t; close $h
    return $f
}

# Pins of a subckt, in order.
proc bench::pins {text name} {
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)\$" $text -> p]} {
        error "bench: no .subckt $name"
    }
    return [string toupper [string trim $p]]
}

# The netlist with its subckt renamed, so damaged variants sit in one deck.
proc bench::rename {text from to} {
    regsub -nocase -line "^(\\.subckt\\s+)$from\\M" $text "\\1$to" text
    return $text
}

# --- decks and runs -------------------------------------------------------------

# Results of bench::run from bench::jobs merged per cell and corner (the
# deck number dropped): <cell>/<corner> -> name -> value.
proc bench::by_corner {res} {
    set out {}
    dict for {tag r} $res {
        set c [file dirname $tag]
        dict set out $c [dict merge [expr {[dict exists $out $c] ? [dict get $out $c] : {}}] $r]
    }
    return $out
}

# A run folder of the benches' own: build/<cell>/run/<tag>/ with .spiceinit.
proc bench::run_dir {cell tag} {
    variable root
    run_dir_at [file join $root build $cell run $tag]
}

# A fresh run folder at a path, with .spiceinit.
proc bench::run_dir_at {d} {
    file delete -force $d
    file mkdir $d
    spit [file join $d .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    return $d
}

# Run decks (a dict tag -> {dir deck}) at most two at a time, one ngspice
# session each, the next starting as soon as one ends; returns tag -> results
# (name -> value, lower case).
proc bench::run {jobs {width 2}} {
    variable live 0
    variable outs
    # biggest decks (most instances) first, so the two sessions end together
    set queue [lmap x [lsort -integer -decreasing -index 0 [lmap {tag j} $jobs {
        list [regexp -all -line {^\* case } [lindex $j 1]] $tag
    }]] {lindex $x 1}]
    while {[llength $queue] || $live} {
        while {$live < $width && [llength $queue]} {
            set queue [lassign $queue tag]
            lassign [dict get $jobs $tag] d text
            spit [file join $d bench.sp] $text
            set cwd [pwd]; cd $d
            set ch [open "|ngspice -b bench.sp 2>@1" r]
            cd $cwd
            fconfigure $ch -blocking 0
            set outs($tag) ""
            fileevent $ch readable [list bench::collect $tag $ch $d [clock milliseconds]]
            incr live
        }
        vwait bench::live
    }
    # a session that failed answers every question about it with its error
    set res [dict create]
    foreach tag [dict keys $jobs] {
        if {[catch {parse [lindex [dict get $jobs $tag] 0]} r]} { set r [dict create __error $r] }
        dict set res $tag $r
    }
    return $res
}

# A session's output, gathered as it comes; at its end, bench.out.
proc bench::collect {tag ch d t0} {
    variable outs
    variable live
    append outs($tag) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        catch {close $ch}
        # the session's seconds, as its cell's (tests/run.tcl adds them up;
        # a session of no one cell, such as the step check's, is the test's)
        set c [lindex [split $tag /] 0]
        if {[file isdir [file join $::root cells $c]]} {
            puts [format "time: %s %.1f" $c [expr {([clock milliseconds] - $t0) / 1000.0}]]
        }
        spit [file join $d bench.out] $outs($tag)
        unset outs($tag)
        incr live -1
    }
}

# A .meas result line: "name = value ..." (a long name leaves no blank before "=").
proc bench::parse {d} {
    set out [slurp [file join $d bench.out]]
    set r [dict create]
    foreach line [split $out \n] {
        if {[regexp {^BENCH (\S+) (\S+)} $line -> k v]} {
            dict set r [string tolower $k] $v
        } elseif {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> k v]} {
            dict set r $k $v
        }
    }
    if {![dict exists $r done]} {
        # its first error, where it names one; else its last lines
        set e [lsearch -inline -regexp [split $out \n] {^\s*Error}]
        error "bench: ngspice did not finish in $d: [expr {$e ne "" ? [string trim $e] : [lrange [split [string trim $out] \n] end-8 end]}]"
    }
    return $r
}

proc bench::get {r key} {
    if {[dict exists $r __error]} { error [dict get $r __error] }
    set key [string tolower $key]
    if {![dict exists $r $key]} { error "bench: measurement $key failed (see bench.out)" }
    return [dict get $r $key]
}

# --- comparison --------------------------------------------------------------------------

# Does the Liberty value lib match the bench value sim for an entry of kind?
# A kind without a relative term (dnl, in LSB) is judged by its absolute
# term alone; a kind tolerances.tcl does not name is an error.
proc bench::within {kind lib sim} {
    variable tol
    if {![dict exists $tol $kind]} { error "bench: no tolerance for the kind '$kind' (tolerances.tcl)" }
    set t [dict get $tol $kind]
    set rel [expr {[dict exists $t rel] ? [dict get $t rel] : 0.0}]
    expr {abs($lib - $sim) <= max($rel * abs($lib), [dict get $t abs])}
}

# A value of an entry kind in the unit people read it in.
proc bench::fmt {kind v} {
    lassign [dict get {delay {1e-12 ps} transition {1e-12 ps} energy {1e-15 fJ}
        leakage {1e-12 pW} capacitance {1e-15 fF} area {1 um2}} $kind] u name
    format "%.4g %s" [expr {$v / $u}] $name
}

# The limit a figure of an entry kind is past when it misses, for a gate's
# miss: "past the delay tolerance (5 % or 2 ps)" (tolerances.tcl).
proc bench::limit {kind} {
    variable tol
    set t [dict get $tol $kind]
    set u [expr {$kind in {period lsb} ? "delay" : $kind}]
    set a [expr {$kind eq "dnl" ? [format "%g LSB" [dict get $t abs]] : [fmt $u [dict get $t abs]]}]
    set r [expr {[dict exists $t rel] ? [dict get $t rel] : 0}]
    expr {$r > 0 ? "past the $kind tolerance ([format %g [expr {100 * $r}]] % or $a)" : "past the $kind tolerance ($a)"}
}

# Compare; error "mismatch: ..." on a miss, else an ok line.
proc bench::compare {kind what lib sim} {
    set msg "$what: liberty [fmt $kind $lib], bench [fmt $kind $sim]"
    if {![within $kind $lib $sim]} { error "mismatch: $msg" }
    return $msg
}

# The Liberty values just past the tolerance (must fail) and just inside
# (must pass), on each side of the bench value sim: {fail_hi fail_lo pass_hi pass_lo}.
proc bench::just_past {kind sim} {
    variable tol
    set rel [dict get $tol $kind rel]
    set abs [dict get $tol $kind abs]
    set hi [expr {max($sim + $abs, $sim > 0 ? $sim / (1 - $rel) : $sim / (1 + $rel))}]
    set lo [expr {min($sim - $abs, $sim > 0 ? $sim / (1 + $rel) : $sim / (1 - $rel))}]
    set e [expr {0.1 * min($hi - $sim, $sim - $lo)}]
    list [expr {$hi + $e}] [expr {$lo - $e}] [expr {$hi - $e}] [expr {$lo + $e}]
}

# --- one cell's failure does not stop the others ------------------------------------

# Run body (in the caller's frame) for a cell unless it has failed already; an
# error marks the cell failed, says so, and the test goes on with the other
# cells; bench::finish ends the test failing if any did.
proc bench::try_cell {cell body} {
    variable failed
    if {![info exists failed]} { set failed {} }
    if {[dict exists $failed $cell]} { return }
    set code [catch {uplevel 1 $body} msg opts]
    if {$code == 1} {
        dict set failed $cell $msg
        puts "FAIL: $cell: $msg"
        puts [join [lrange [split [dict get $opts -errorinfo] \n] 1 6] \n]
        return
    }
    # a body's continue or break acts on the caller's loop
    if {$code in {3 4}} { return -code $code }
    return -options $opts $msg
}

proc bench::ok_cell {cell} {
    variable failed
    expr {![info exists failed] || ![dict exists $failed $cell]}
}

proc bench::finish {} {
    variable failed
    if {[info exists failed] && [dict size $failed]} {
        dict for {cell msg} $failed { puts "failed: $cell: $msg" }
        exit 1
    }
}
