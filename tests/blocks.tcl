# Shared by the block tests (tests/04_blocks, after tests/lib.tcl): the judge
# of a damaged copy, copies of the project with one file made a deliberate
# test bug, the product's command run unchanged on such a copy, and the GDS
# edits of tests/tools/block_edit.py.
#
# Every damaged copy names the gate that must catch it and what that gate
# must say, as a glob on one of the gate's failures ("<gate>: <reason>",
# the gates of tcl/block.tcl: route, util, drc, lvs, sta). It is caught only
# when a failure says that; a check that could not run ("<gate>: did not
# run: ..."), nothing failing, or another gate or reason fails the test.

# The judge: {caught <failure>} when a failure matches want; else {bench
# <failure>} when a check could not run; {missed {}} when nothing failed;
# {other <failure>} when another gate or reason failed.
proc judge {fails want} {
    set hit [lsearch -inline -glob $fails $want]
    if {$hit ne ""} { return [list caught $hit] }
    set ran [lsearch -inline -glob $fails {*: did not run: *}]
    if {$ran ne ""} { return [list bench $ran] }
    if {![llength $fails]} { return {missed {}} }
    return [list other [lindex $fails 0]]
}

# A damaged copy caught by the gate and reason it names; anything else is
# an error of the test.
proc must_catch {fails want what} {
    lassign [judge $fails $want] verdict why
    switch -- $verdict {
        caught { puts "caught: $what ($why)" }
        bench  { error "$what: a failure of the bench, not caught ('$want'): $why" }
        missed { error "not caught: $what (nothing failed; wanted '$want')" }
        other  { error "$what: failed by another gate or reason, not '$want': $why" }
    }
}

# A copy that crashes the bench (a file with a syntax error, a file
# missing): judged against the reason the test's damage names, it must be a
# failure of the bench, not caught.
proc must_be_bench {fails want what} {
    lassign [judge $fails $want] verdict why
    if {$verdict ne "bench"} { error "$what: judged $verdict, not a failure of the bench: $why" }
    puts "bench: $what: a failure of the bench, not caught ($why)"
}

# A copy just inside a limit: no failure at all.
proc must_pass {fails what} {
    if {[llength $fails]} { error "$what should pass: [lindex $fails 0]" }
    puts "ok: $what"
}

# The failures of a gate run as body; when the body raises (a tool that
# did not start, a report not written, a file that does not parse),
# "<gate>: did not run: <error>".
proc outcome {gate body} {
    if {[catch {uplevel 1 $body} r]} {
        return [list "$gate: did not run: [lindex [split [string trim $r] \n] 0]"]
    }
    return $r
}

# A fresh folder for a block's damaged copies: build/blocks/<block>/cases/<case>/.
proc case_dir {block case} {
    set d [fetsize::build_dir blocks $block cases $case]
    file delete -force $d
    file mkdir $d
    return $d
}

# A copy of the project's sources for a damaged run of a block: tcl/,
# tech/, klayout/, blocks/<block>/ and the folders of the block's cells, in
# build/blocks/<block>/cases/<case>/ (its build/ is its own). Returns its root.
proc project_copy {block case} {
    set dst [case_dir $block $case]
    file mkdir [file join $dst blocks] [file join $dst cells]
    foreach d {tcl tech klayout} { file copy [file join $::root $d] $dst }
    set bdir [fetsize::block::dir $block]
    file copy $bdir [file join $dst blocks]
    set c [fetsize::block::make_vars [list [file join $bdir config.mk]] \
               [dict create BLOCK_DIR $bdir FE_ROOT $::root]]
    foreach cell [dict get $c FE_CELLS] { file copy [fetsize::cell_dir $cell] [file join $dst cells] }
    return $dst
}

# Make a file a deliberate test bug: its first lines, comments in the
# file's own syntax (prefix), say so and which gate must catch it (says);
# then each {from to} regsub of subs, each of which must change the file.
proc plant {path prefix says subs} {
    set t [fetsize::read_file $path]
    foreach {from to} $subs {
        if {![regsub -all -line -- $from $t $to t]} { error "plant [file tail $path]: '$from' is not in it" }
    }
    set head [lmap l [split "deliberate test bug: $says" \n] { string cat $prefix " " $l }]
    fetsize::write_file $path "[join $head \n]\n$t"
    return $path
}

# The product's command line, unchanged, in a project copy: `tclsh
# tcl/main.tcl block -block <block>` there. Returns the result it wrote
# (result.tcl of its main run); when it wrote none, {fails {"flow: did not
# run: <its last lines>"}}.
proc flow_in {copy block} {
    set res [file join $copy build blocks $block main result.tcl]
    catch {exec env -u TCLLIBPATH tclsh [file join $copy tcl main.tcl] block -block $block 2>@1} out
    if {![file exists $res]} {
        set tail [lrange [split [string trim $out] \n] end-2 end]
        return [dict create fails [list "flow: did not run: [join $tail { | }]"]]
    }
    return [fetsize::read_file $res]
}

# A damaged copy of a merged GDS with rectangles added: rects is a list of
# {layer/datatype x1 y1 x2 y2} in um (tests/tools/block_edit.py).
proc gds_with {gds out rects} {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set args {}
    foreach r $rects { lappend args --rect {*}$r }
    exec $py [file join $::root tests tools block_edit.py] $gds $out {*}$args 2>@1
    return $out
}
