# UNMET is the one list of what the request asks and the project has not
# met or built: every release-2 cell of spec.yaml has its folder
# (cells/<cell>/<cell>.tcl) or a row in UNMET, every block of spec.yaml its
# blocks/<block>/config.mk or a row, and every phase-2 corner its Liberty
# or a row. A spec with a cell, a block or a corner more, that neither is
# built nor has a row, and an UNMET without one of its rows, fail.
source [file join [file dirname [info script]] .. lib.tcl]

# The rows of UNMET's text that name x (a row starts with it, or lists it
# before its colon).
proc listed {text x} {
    foreach line [split $text \n] {
        if {[string match #* $line]} continue
        set head [lindex [split $line :] 0]
        if {[lsearch -exact [split [string map {, " "} $head]] $x] >= 0} { return 1 }
    }
    return 0
}

# What spec asks that is neither built nor listed: sentences.
proc judge {spec text} {
    set out {}
    foreach c [dict get $spec cells release_2] {
        if {![file exists [file join $::root cells $c $c.tcl]] && ![listed $text $c]} {
            lappend out "release-2 cell $c: no cells/$c/ and no UNMET row"
        }
    }
    foreach b [dict keys [dict get $spec blocks]] {
        if {![file exists [file join $::root blocks $b config.mk]] && ![listed $text $b]} {
            lappend out "block $b: no blocks/$b/config.mk and no UNMET row"
        }
    }
    dict for {corner c} [dict get $spec corners] {
        if {[dict get $c phase] < 2} continue
        set built [llength [glob -nocomplain [file join $::root cells * *.$corner.lib]]]
        if {!$built && ![listed $text $corner]} { lappend out "corner $corner: no Liberty and no UNMET row" }
    }
    return $out
}

set f [file join $root UNMET]
check {[file exists $f]} "UNMET is committed"
set text [fetsize::read_file $f]
set spec [yaml::yaml2dict -file [expr {[info exists env(FETSIZE_SPEC)] ? $env(FETSIZE_SPEC) : [file join $root tests fixtures spec.yaml]}]]
set bad [judge $spec $text]
check {![llength $bad]} "every release-2 cell, block and phase-2 corner of spec.yaml is built or has its UNMET row[expr {[llength $bad] ? ": [lindex $bad 0]" : ""}]"

# ---- spec and UNMET copies ----
set s2 $spec
dict set s2 cells release_2 [concat [dict get $spec cells release_2] fe_nosuch_1]
caught [judge $s2 $text] "a spec with a release-2 cell more, neither built nor listed"
set s2 $spec
dict set s2 blocks nosuch64 {codes 64}
caught [judge $s2 $text] "a spec with a block more, neither built nor listed"
set s2 $spec
dict set s2 corners ff_n40C_1v99 {models ff temp -40 vdd 1.99 phase 2}
caught [judge $s2 $text] "a spec with a phase-2 corner more, neither built nor listed"
set unbuilt [lmap c [dict get $spec cells release_2] { if {[file exists [file join $root cells $c $c.tcl]]} continue; set c }]
if {[llength $unbuilt]} {
    set c [lindex $unbuilt 0]
    set t2 [join [lmap l [split $text \n] { if {[string match "$c:*" $l]} continue; set l }] \n]
    caught [judge $spec $t2] "an UNMET without $c's row"
}
set unbuilt [lmap b [dict keys [dict get $spec blocks]] { if {[file exists [file join $root blocks $b config.mk]]} continue; set b }]
if {[llength $unbuilt]} {
    set b [lindex $unbuilt 0]
    set t2 [join [lmap l [split $text \n] { if {[string match "$b:*" $l]} continue; set l }] \n]
    caught [judge $spec $t2] "an UNMET without $b's row"
}
