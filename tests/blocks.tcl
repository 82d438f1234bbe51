# Shared by the block tests (tests/04_blocks, after tests/lib.tcl): the
# library the blocks read, the judge of a damaged copy, copies of the
# project with one file made a deliberate test bug, the product's command
# run unchanged on such a copy, and the GDS edits of tests/tools/block_edit.py.
#
# Every damaged copy names the gate that must catch it and what that gate
# must say, as a glob on one of the gate's failures ("<gate>: <reason>",
# the gates of tcl/block.tcl: route, report, util, rails, drc, lvs, sta). It is caught only
# when a failure says that; a check that could not run ("<gate>: did not
# run: ..."), nothing failing, or another gate or reason fails the test.

# The library a block reads (build/lib/, orfs/fetsize.mk): a block uses
# every cell, and a CI group's build stage builds only the group's cells,
# so the cells it left out are built here (tcl/build.tcl; their figures go
# to the same content-keyed cache, which the later group's build reuses).
proc library {} {
    set missing {}
    foreach c [fetsize::cells] {
        set d [fetsize::build::dir $c]
        foreach f [list $c.gds $c.lef {*}[lmap k [fetsize::corners 1] { string cat $c.$k.lib }]] {
            if {![file exists [file join $d $f]]} { lappend missing $c; break }
        }
    }
    if {[llength $missing]} {
        puts "  the library lacks [join $missing {, }]: built here"
        fetsize::build::cells $missing [fetsize::batch::jobs]
    }
    set lef [fetsize::read_file [fetsize::build_dir lib fetsize.lef]]
    foreach c [fetsize::cells] {
        if {![regexp -line "^MACRO $c\$" $lef]} { error "build/lib/fetsize.lef has no MACRO $c" }
    }
}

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

# A copy of the project's sources for a damaged run of a block (or of
# another design: name is then the folder under build/blocks/): tcl/,
# tech/, klayout/, orfs/, cells/, blocks/<name>/ when it is a block, and
# the library (build/lib/: the merged views and each cell's folder), in
# build/blocks/<name>/cases/<case>/ (its build/ is its own). Returns its root.
proc project_copy {name case} {
    set dst [case_dir $name $case]
    file mkdir [file join $dst blocks] [file join $dst build lib]
    foreach d {tcl tech klayout orfs cells} { file copy [file join $::root $d] $dst }
    if {$name in [fetsize::block::names]} { file copy [fetsize::block::dir $name] [file join $dst blocks] }
    foreach f [glob -directory [fetsize::build_dir lib] fetsize.*] { file copy $f [file join $dst build lib] }
    foreach c [fetsize::cells] { file copy [fetsize::build::dir $c] [file join $dst build lib] }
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

# The product's flow on a design config (fetsize::block::flow_of, gates)
# in a project copy: a tclsh with the copy's package, run folder rd.
# Returns the result it wrote; when it wrote none, {fails {"flow: did not
# run: <its last lines>"}}.
proc design_in {copy cfg rd gates} {
    set script "lappend auto_path [list [file join $copy tcl]]\npackage require fetsize\n"
    append script "fetsize::block::flow_of [list $cfg] [list $rd] -gates [list $gates]\n"
    catch {exec env -u TCLLIBPATH tclsh << $script 2>@1} out
    set res [file join $rd result.tcl]
    if {![file exists $res]} {
        set tail [lrange [split [string trim $out] \n] end-2 end]
        return [dict create fails [list "flow: did not run: [join $tail { | }]"]]
    }
    return [fetsize::read_file $res]
}

# A damaged copy of a block's GDS (tests/tools/block_edit.py): edits is a
# list of {rect|flatten|cut args..}, each as the tool's option of that name
# takes it ({layer/datatype x1 y1 x2 y2}, {x1 y1 x2 y2}; um).
proc gds_edit {gds out edits} {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set args {}
    foreach e $edits { lappend args --[lindex $e 0] {*}[lrange $e 1 end] }
    exec $py [file join $::root tests tools block_edit.py] $gds $out {*}$args 2>@1
    return $out
}

# A copy with rectangles added: rects is a list of {layer/datatype x1 y1 x2 y2}.
proc gds_with {gds out rects} {
    return [gds_edit $gds $out [lmap r $rects { list rect {*}$r }]]
}

# A block's table for the tests (tests/cases/blocks/<block>.tcl: the
# instances and nets its damaged copies change), or one key of it. A block
# without a table is an error of the tests, not a block left out.
proc block_case {block {key ""}} {
    set f [file join $::root tests cases blocks $block.tcl]
    if {![file exists $f]} { error "block $block has no table tests/cases/blocks/$block.tcl" }
    set t [apply {{f} { source $f }} $f]
    if {$key eq ""} { return $t }
    return [dict get $t $key]
}

# The block whose table runs the fragment's damaged flow copies: exactly one.
proc fragment_block {} {
    set bs [lmap b [fetsize::block::names] { if {![dict exists [block_case $b] fragment]} continue; set b }]
    if {[llength $bs] != 1} { error "the fragment's copies run on one block, not [llength $bs] ([join $bs {, }])" }
    return [lindex $bs 0]
}

# ---- gate-level simulation (Icarus) -------------------------------------------

# The kit's sky130_fd_sc_hd Verilog as Icarus elaborates it: a copy in
# build/blocks/gatesim/ without the one specify path of lpflow_bleeder_1
# that names a VPWR the module does not have (Icarus: "No wire 'VPWR'");
# every other line as the kit has it.
proc kit_verilog {} {
    set dir [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd verilog]
    set out [fetsize::build_dir blocks gatesim]
    file mkdir $out
    set t [fetsize::read_file [file join $dir sky130_fd_sc_hd.v]]
    set t [string map {"(SHORT => VPWR) = (0:0:0,0:0:0,0:0:0,0:0:0,0:0:0,0:0:0);" ""} $t]
    fetsize::write_file [file join $out sky130_fd_sc_hd.v] $t
    return [list [file join $dir primitives.v] [file join $out sky130_fd_sc_hd.v]]
}

# The column of the models' min:typ:max delays that is a corner: the
# library's models say which corner each column holds ("min:typ:max from
# <corner>:<corner>:<corner>", tcl/views.tcl); the simulator is told to
# take that column (iverilog -T), of the models and of the SDF alike.
proc sim_column {corner} {
    set c [lindex [fetsize::cells] 0]
    set t [fetsize::read_file [file join [fetsize::build::dir $c] $c.v]]
    if {![regexp -line {min:typ:max from ([^:\s]+):([^:\s]+):([^:\s]+)} $t -> mn ty mx]} { error "$c.v does not say its columns' corners" }
    foreach col {typ max min} k [list $ty $mx $mn] { if {[string trimright $k .] eq $corner} { return $col } }
    error "no column of the models is $corner ($mn:$ty:$mx)"
}

# The SDF as Icarus annotates it (a copy: dir/sim.sdf): OpenSTA's, less
# each arc whose entries differ by state (COND entries of the library's
# cells whose models have state-dependent paths: fe_dcotrim4_1's one a
# code, fe_dcdlnand_1's S to RO). Icarus writes every IOPATH entry of an
# arc, COND or not, into each of the model's paths of that arc, so the last
# in the file (the default: the slowest state's) would hold in every
# state; without them the model's own per-state delays stand (its
# Liberty's at the model's load, the column the corner takes). An arc whose
# entries are all equal, an arc without a state (a non-unate arc's rise
# and fall entries), every other cell and every INTERCONNECT as
# OpenSTA wrote them. A kit cell's arc would be left without a delay (the
# kit's models carry none): an error. Returns {path {inst/arc left to the
# models ..}}.
proc sim_sdf {sdf dir} {
    set t [fetsize::read_file $sdf]
    # OpenSTA writes a cell a block from " (CELL" to " )", a line each; an
    # entry is "(IOPATH from to rise fall)" on a line, after a "(COND ..."
    # line when it has a state
    set out {}
    set left {}
    set cell {}
    foreach line [split $t \n] {
        if {$line eq " (CELL"} { set cell [list $line]; continue }
        if {![llength $cell]} { lappend out $line; continue }
        lappend cell $line
        if {$line ne " )"} continue
        lassign [sim_sdf_cell $cell] keep gone
        lappend out {*}$keep
        lappend left {*}$gone
        set cell {}
    }
    if {[llength $cell]} { error "$sdf: a CELL without its end" }
    set path [file join $dir sim.sdf]
    fetsize::write_file $path [join $out \n]
    return [list $path $left]
}

# One CELL block's lines as sim_sdf keeps them: {lines {inst/arc ..}}.
proc sim_sdf_cell {cell} {
    regexp {^\s*\(CELLTYPE "([^"]+)"\)$} [lindex $cell 1] -> type
    regexp {^\s*\(INSTANCE (.*)\)$} [lindex $cell 2] -> inst
    set vals {}
    set at {}
    set cond {}
    for {set i 0} {$i < [llength $cell]} {incr i} {
        set l [lindex $cell $i]
        if {![regexp {^\s*\(IOPATH (\(\S+ \S+\)|\S+) (\S+) (.*)$} $l -> from to rest]} continue
        set from_line [expr {[regexp {^\s*\(COND } [lindex $cell $i-1]] ? $i - 1 : $i}]
        dict lappend vals "$from $to" [string trimright $rest )]
        dict lappend at "$from $to" $from_line $i
        if {$from_line < $i} { dict set cond "$from $to" 1 }
    }
    set drop {}
    set gone {}
    dict for {arc vs} $vals {
        if {![dict exists $cond $arc] || [llength [lsort -unique $vs]] == 1} continue
        if {$type ni [fetsize::cells]} { error "sim_sdf: $inst ($type): the arc $arc differs by state, and the kit's model has no delay of its own" }
        lappend gone "$inst/[join $arc ->]"
        foreach {a b} [dict get $at $arc] { for {set k $a} {$k <= $b} {incr k} { lappend drop $k } }
    }
    set keep {}
    for {set i 0} {$i < [llength $cell]} {incr i} { if {$i ni $drop} { lappend keep [lindex $cell $i] } }
    # a DELAY with no entry left is not SDF: the cell goes
    if {![llength [lsearch -all -regexp $keep {^\s*\(IOPATH }]] && ![llength [lsearch -all -regexp $keep {^\s*\(TIMINGCHECK}]]} { return [list {} $gone] }
    if {![llength [lsearch -all -regexp $keep {^\s*\(IOPATH }]]} { error "sim_sdf: $inst: a TIMINGCHECK left without a DELAY entry" }
    return [list $keep $gone]
}

# A routed netlist simulated with its bench (tests/benches/gatesim/<block>_tb.v):
# Icarus with the kit's models and the library's (build/lib/<cell>/<cell>.v),
# at a corner: the column of the models' delays that is the corner
# (sim_column) and OpenSTA's SDF of that corner (sim_sdf) annotated where
# the models take it (-ginterconnect for its INTERCONNECT entries), in
# dir. Returns {lines {FE-SIM lines} done 0|1 sdf {SDF messages} errors
# {SDF ERROR lines} left {instances whose delays the models keep}};
# raises when the SDF is not there or iverilog or vvp fails (a bench failure).
proc gatesim {block netlist sdf corner dir plusargs} {
    file mkdir $dir
    if {![file exists $sdf]} { error "no SDF $sdf" }
    set models [kit_verilog]
    foreach c [fetsize::cells] { lappend models [file join [fetsize::build::dir $c] $c.v] }
    set tb [file join $::root tests benches gatesim ${block}_tb.v]
    set vvp [file join $dir sim.vvp]
    set col [sim_column $corner]
    lassign [sim_sdf $sdf $dir] ssdf left
    exec iverilog -T$col -g2012 -gspecify -ginterconnect -o $vvp {*}$models $netlist $tb >[file join $dir iverilog.log] 2>@1
    set log [file join $dir vvp.log]
    exec vvp -n $vvp +sdf=$ssdf {*}$plusargs >$log 2>@1
    set t [fetsize::read_file $log]
    return [dict create lines [regexp -all -inline -line {^FE-SIM .*$} $t] done [regexp -line {^FE-SIM-DONE$} $t] \
                sdf [regexp -all -inline -line {^SDF (?:ERROR|WARNING).*$} $t] \
                errors [regexp -all -inline -line {^SDF ERROR.*$} $t] left $left]
}

# A copy of a netlist with two instances' pins' nets swapped: swap is {inst
# pin inst pin} (escaped names as the netlist writes them, without the
# backslash).
proc netlist_swap {text swap} {
    lassign $swap i1 p1 i2 p2
    set stmts {}
    foreach {inst pin} [list $i1 $p1 $i2 $p2] {
        set re "\\s\\\\?[string map {\[ \\\[ \] \\\] \$ \\\$ . \\.} $inst]\\s+\\(\[^;\]*;"
        if {![regexp $re $text stmt]} { error "netlist_swap: no instance $inst" }
        if {![regexp "\\.$pin\\((\[^()\]*)\\)" $stmt -> net]} { error "netlist_swap: $inst has no pin $pin" }
        lappend stmts $stmt $pin $net
    }
    lassign $stmts s1 - n1 s2 - n2
    set t [string map [list $s1 [string map [list ".$p1\($n1\)" ".$p1\($n2\)"] $s1] \
                            $s2 [string map [list ".$p2\($n2\)" ".$p2\($n1\)"] $s2]] $text]
    if {$t eq $text} { error "netlist_swap: nothing changed" }
    return $t
}
