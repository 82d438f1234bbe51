# Kit references (tcl/views/kitref.tcl: cells/<cell>/<cell>.kitref.md,
# made by `make kitref`): for every cell whose datasheet sets kit-built
# circuits beside it, the committed report's figures are consistent with
# the points it states (tables, LSB, DNL, widths, fits) and its fixed list
# of points, re-simulated here, lies within spec.yaml's
# tolerances.liberty_regenerated (1 % or 0.5 ps) of it. The report is
# simulated whole only by `make kitref`, when the kit or a bench changes.
# Copies in build/: each kind of figure just past the tolerance on either
# side fails and just inside passes, one corner's figure off while the
# other's holds fails; a factor of 2, two codes exchanged, a code edge
# moved (a sweep's run, or a refined edge out of its bracket, at each
# START edge in turn), the rising and falling START figures exchanged, a
# tau doubled, a table edited by hand, and a report without its figures or
# without one kind are caught, each by the gate named.
source [file join [file dirname [info script]] .. lib.tcl]

set tol [spec tolerances liberty_regenerated]
set rel [dict get $tol rel]
set abs [expr {[dict get $tol abs_ns] * 1e-9}]

# The report's text with its figures replaced by figs (the tables kept).
proc with_figs {text figs} {
    regsub {```tcl\n(figures .*)\n```} $text "```tcl\n[list figures $figs]\n```" t
    return $t
}

# The text with the first decimal figure of its first table row after the
# header row (a line "| x | <figure> ...") raised by one in its last digit.
proc edit_table {text} {
    set L [split $text \n]
    for {set i 0} {$i < [llength $L]} {incr i} {
        set l [lindex $L $i]
        if {![string match "| *" $l] || [string match "| ---*" $l]} continue
        if {![regexp -indices {\| [^|]+ \| ([0-9]+\.[0-9]+)} $l -> at]} continue
        set v [string range $l {*}$at]
        set d [string length [lindex [split $v .] 1]]
        lset L $i [string replace $l {*}$at [format %.${d}f [expr {$v + 10.0 ** -$d}]]]
        return [join $L \n]
    }
    error "no table figure to edit"
}

# A copy caught by the comparison with the simulated points (the figures
# block edited and its tables re-rendered, so consistency alone passes).
proc cmp_case {must cell text figs sims what} {
    regexp {Made by `[^`]*`[^:]*: ([^\n]*)\.\n} $text -> run
    set t [fetsize::kitref::text $cell $figs $run]
    set m [dict get [fetsize::kitref::compare $figs $sims $::rel $::abs] misses]
    verdict $must [llength $m] [lindex $m 0] "$cell: $what ([lindex $m 0])" "$cell: $what"
}

set subjects [lmap c [cells] { if {![llength [fetsize::kitref::kinds $c]]} continue; set c }]
if {![llength $subjects]} { puts "ok: no cell of this group sets kit-built circuits beside it ([join [cells] {, }])" }

each_cell cell {
    if {$cell ni $subjects} continue
    puts "== $cell ([join [fetsize::kitref::kinds $cell] {, }])"
    set f [fetsize::kitref::path $cell]
    check {[file exists $f]} "$cell: [file tail $f] is committed (make kitref CELL=$cell)"
    set text [fetsize::read_file $f]
    set figs [fetsize::kitref::read $cell]
    check {[regexp {Made by `make kitref CELL=[^`]*`[^:]*: \d{4}-\d\d-\d\d, commit \S+.*sky130A, open_pdks [0-9.]+} $text]} \
        "$cell: the report names its run (command, date, commit, kit version)"
    set bad [fetsize::kitref::consistent $cell $text]
    check {![llength $bad]} "$cell: every figure of the report follows from the points it states[expr {[llength $bad] ? ": [lindex $bad 0]" : ""}]"
    set t0 [clock milliseconds]
    set sims [fetsize::kitref::resim $cell $figs]
    set r [fetsize::kitref::compare $figs $sims $rel $abs]
    foreach line [dict get $r seen] { puts "  $line" }
    check {![llength [dict get $r misses]]} "$cell: its fixed points re-simulated ([llength [dict get $r seen]] in [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s) within $rel or [dict get $tol abs_ns] ns[expr {[llength [dict get $r misses]] ? ": [lindex [dict get $r misses] 0]" : ""}]"

    # ---- garbled and missing input: a numbered error naming the report ----
    must_fail {FE-0861:*no figures block*} {fetsize::kitref::parse [regsub {```tcl\n.*\n```} $text ""] copy} "$cell: a report without its figures block"
    must_fail {FE-0861:*} {fetsize::kitref::parse [string map {"figures " "figures \{"} $text] copy} "$cell: a figures block that does not read"
    set c1 [lindex [fetsize::corners 1] 0]
    set c2 [lindex [fetsize::corners 1] end]
    foreach k [fetsize::kitref::kinds $cell] {
        set saved $text
        set copy [with_figs $text [dict remove $figs $k]]
        set keep [file join [fetsize::build_dir $cell] kitref_keep.md]
        file copy -force $f $keep
        fetsize::write_file $f $copy
        set bad [catch {fetsize::kitref::read $cell} msg]
        fetsize::write_file $f [fetsize::read_file $keep]
        verdict fail $bad $msg "$cell: a report without its $k figures is refused ([lindex [split $msg :] 0])" ""
        check {[fetsize::read_file $f] eq $saved} "$cell: the committed report is back as it was"
    }

    # ---- consistency: a table edited by hand, a figure that is not its points' ----
    caught [fetsize::kitref::consistent $cell [edit_table $text]] "$cell: a table figure edited by hand (not the figures' own)"

    if {[dict exists $figs ring]} {
        set codes [fetsize::kitref::points $cell ring]
        set k0 [lindex $codes 0]
        set klast [lindex $codes end]
        set p [dict get $figs ring $c1 period]
        # the relative term governs a ring period (ns against 0.5 ps)
        check {[lindex $p $k0] * 1e-9 * $rel > $abs} "ring: the relative term governs its periods"
        foreach {k must} {1.011 fail 0.989 fail 1.009 pass 0.991 pass} {
            set g $figs
            dict set g ring $c1 period [lreplace $p $k0 $k0 [expr {[lindex $p $k0] * $k}]]
            cmp_case $must $cell $text $g $sims "a copy with code $k0's period at $c1 x$k (the other corner as simulated)"
        }
        set g $figs
        dict set g ring $c2 period [lmap x [dict get $figs ring $c2 period] { expr {2 * $x} }]
        cmp_case fail $cell $text $g $sims "every period at $c2 doubled"
        set g $figs
        dict set g ring $c1 period [lreplace $p $k0 $k0 [lindex $p $klast]]
        dict set g ring $c1 period [lreplace [dict get $g ring $c1 period] $klast $klast [lindex $p $k0]]
        cmp_case fail $cell $text $g $sims "codes $k0 and $klast exchanged at $c1"
        # a figure that does not follow from the periods
        set g $figs
        dict set g ring $c1 lsb [expr {2 * [dict get $figs ring $c1 lsb]}]
        regexp {Made by `[^`]*`[^:]*: ([^\n]*)\.\n} $text -> run
        caught [fetsize::kitref::consistent $cell [fetsize::kitref::text $cell $g $run]] "$cell: the ring's LSB at $c1 doubled (not its periods')"
    }
    if {[dict exists $figs density]} {
        set c $c1
        regexp {Made by `[^`]*`[^:]*: ([^\n]*)\.\n} $text -> run
        # each START edge in turn, the other as simulated
        foreach e [fetsize::density::edges] {
            set en [fetsize::density::edge_name $e]
            set d [dict get $figs density $c $e]
            # a code edge moved one run later: the first run of code 3 reads 2
            set codes [dict get $d codes]
            set i [lsearch -exact -index 0 [lmap {x k} $codes { list $k $x }] 3]
            set g $figs
            dict set g density $c $e codes [lreplace $codes [expr {2 * $i + 1}] [expr {2 * $i + 1}] 2]
            cmp_case fail $cell $text $g $sims "code 3's first interval at $c, $en START, read as code 2 (an edge moved)"
            set g $figs
            dict set g density $c $e widths [lmap w [dict get $d widths] { expr {2 * $w} }]
            dict set g density $c $e lsb [expr {2 * [dict get $d lsb]}]
            caught [fetsize::kitref::consistent $cell [fetsize::kitref::text $cell $g $run]] "$cell: the kit bin's widths and LSB at $c, $en START, doubled (not its edges')"
            set g $figs
            dict set g density $c $e worst_dnl [expr {[dict get $d worst_dnl] / 2}]
            caught [fetsize::kitref::consistent $cell [fetsize::kitref::text $cell $g $run]] "$cell: the kit bin's worst DNL at $c, $en START, halved (the best taken for the worst)"
            # a refined code edge moved a whole sweep step: outside its bracket
            set ed [dict get $d edges]
            set g $figs
            dict set g density $c $e edges [lreplace $ed 3 3 [expr {[lindex $ed 3] + [dict get $d step]}]]
            caught [fetsize::kitref::consistent $cell [fetsize::kitref::text $cell $g $run]] "$cell: the kit bin's code edge 4 at $c, $en START, a sweep step late"
        }
        # the two edges' figures exchanged: each self-consistent, the codes not the simulation's
        set g $figs
        dict set g density $c rise [dict get $figs density $c fall]
        dict set g density $c fall [dict get $figs density $c rise]
        cmp_case fail $cell $text $g $sims "the rising and falling START figures at $c exchanged"
    }
    if {[dict exists $figs tau]} {
        set e [lindex [fetsize::tau::data edges] 0]
        set pts [dict get $figs tau $c1 $e points]
        set dt [lindex [dict get [fetsize::kitref::points $cell tau] offsets] 0]
        set i [lsearch -exact [lmap {x y} $pts { expr {abs($x / $dt - 1) < 1e-6} }] 1]
        set t [lindex $pts [expr {2 * $i + 1}]]
        check {$t * $rel > $abs} "tau: the relative term governs CLK->Q at $dt s"
        foreach {k must} {1.011 fail 0.989 fail 1.009 pass 0.991 pass} {
            set g $figs
            dict set g tau $c1 $e points [lreplace $pts [expr {2 * $i + 1}] [expr {2 * $i + 1}] [expr {$t * $k}]]
            cmp_case $must $cell $text $g $sims "a copy with CLK->Q at $dt s past the $e balance point at $c1 x$k"
        }
        set g $figs
        dict set g tau $c2 $e tau [expr {2 * [dict get $figs tau $c2 $e tau]}]
        regexp {Made by `[^`]*`[^:]*: ([^\n]*)\.\n} $text -> run
        caught [fetsize::kitref::consistent $cell [fetsize::kitref::text $cell $g $run]] "$cell: the kit flop's tau ($e) at $c2 doubled (not its points' fit)"
        set g $figs
        set es [fetsize::tau::data edges]
        set small [tcl::mathfunc::min {*}[lmap x $es { dict get $figs tau $c2 $x tau }]]
        dict set g tau $c2 tau $small
        caught [fetsize::kitref::consistent $cell [fetsize::kitref::text $cell $g $run]] "$cell: the kit flop's tau at $c2 taken from the smaller edge"
    }
}
