# Bad input ends in a numbered error and writes nothing: widths and finger
# counts of fe_dcoen_1 just past each limit fail, just inside pass (checked
# without painting), keyword errors, unknown cells, blocks and commands;
# then the command line as a new user meets it (tclsh tcl/main.tcl ...,
# make -s ...).
source [file join [file dirname [info script]] .. lib.tcl]
set cell fe_dcoen_1
fetsize::extract::load_cell $cell
set tech [fetsize::tech]
set nmin [dict get $tech devices nfet w_min]
set pmin [dict get $tech devices pfet w_min]
set g [dict get $tech rules grid]
upvar #0 ::${cell}::cell geom
set nmax [dict get $geom wn_max]
set pmax [dict get $geom wp_max]
proc ok {w} { ::fe_dcoen_1::_check $::tech [dict merge [::fe_dcoen_1::_defaults] $w] }

must_fail "FE-0103:*" {ok [list wn [expr {$nmin - $g}]]} "wn one grid step below the nfet minimum"
ok [list wn $nmin]; puts "ok: wn at the nfet minimum"
must_fail "FE-0103:*" {ok [list wp [expr {$pmin - $g}]]} "wp one grid step below the pfet minimum"
ok [list wp $pmin]; puts "ok: wp at the pfet minimum"
must_fail "FE-0104:*" {ok {wn 0.551}} "wn off the grid"
must_fail "FE-0105:*" {ok [list wn [expr {$nmax + $g}]]} "wn one grid step above the floorplan's room"
ok [list wn $nmax]; puts "ok: wn at the floorplan's room"
must_fail "FE-0105:*" {ok [list wp [expr {$pmax + $g}]]} "wp one grid step above the floorplan's room"
set fmax [dict get $geom nf_max]
must_fail "FE-0107:*" {ok {nf 0}} "nf one finger below the least"
ok {nf 1}; puts "ok: nf at one finger"
must_fail "FE-0107:*" {ok [list nf [expr {$fmax + 1}]]} "nf one finger above the floorplan's most"
ok [list nf $fmax]; puts "ok: nf at the floorplan's most"
must_fail "FE-0106:*" {ok {nf 1.5}} "nf not a whole number"
must_fail "FE-0101:*" {ok {wx 0.5}} "unknown width"
must_fail "FE-0102:*" {ok {wn abc}} "width not a number"

must_fail "FE-0001:*" {fetsize::parse_args p {-cell x} {-cel y}} "unknown keyword"
must_fail "FE-0002:*" {fetsize::parse_args p {-cell x} {-cell}} "keyword without a value"
must_fail "FE-0003:*" {fetsize::parse_args p {-cell !required} {}} "missing required keyword"
must_fail "FE-0020:*" {fetsize::cell_dir fe_nosuch_1} "unknown cell"
must_fail "FE-0610:*" {fetsize::block::dir nosuchblock} "unknown block"

# Keyword values by kind (fetsize::parse_args), each just past and just
# inside its limit.
set spec {-cell !required -widths {} -force 0 -run main}
proc args_ok {argv msg} {
    fetsize::parse_args p $::spec $argv
    puts "ok: $msg"
}
must_fail "FE-0005:*-widths*drop the outer braces*" {args_ok {-cell fe_dcoen_1 -widths {{wn 0.5 wp 0.6}}} -} \
    "widths as one braced word (a one-element list, not a dict)"
must_fail "FE-0005:*-widths*" {args_ok {-cell fe_dcoen_1 -widths {wn 0.5 wp}} -} "widths with a key and no value"
must_fail "FE-0005:*-widths*not a Tcl list*" {args_ok {-cell fe_dcoen_1 -widths "wn \{0.5"} -} "widths not a list"
must_fail "FE-0006:*-widths*'wx'*" {args_ok {-cell fe_dcoen_1 -widths {wx 0.5}} -} "widths with an unknown key"
must_fail "FE-0007:*-widths*'abc'*" {args_ok {-cell fe_dcoen_1 -widths {wn abc}} -} "widths with a word for a number"
must_fail "FE-0103:*" {args_ok [list -cell fe_dcoen_1 -widths [list wn [expr {$nmin - $g}]]] -} \
    "widths one grid step below the nfet minimum: the cell's own error"
args_ok [list -cell fe_dcoen_1 -widths [list wn $nmin wp $pmin]] "widths at the device minimums"
args_ok {-cell fe_dcoen_1 -widths {}} "no widths: the cell's tuned ones"
must_fail "FE-0008:*-force*" {args_ok {-cell fe_dcoen_1 -force 2} -} "-force 2"
args_ok {-cell fe_dcoen_1 -force 1} "-force 1"
must_fail "FE-0009:*-run*" {args_ok {-cell fe_dcoen_1 -run ..} -} "-run .."
must_fail "FE-0009:*-run*" {args_ok {-cell fe_dcoen_1 -run a/b} -} "-run with a slash"
args_ok {-cell fe_dcoen_1 -run r.1} "-run r.1"

# tune's own limits: up to the first thing that would be written (the run
# folder, Magic) the command runs; past its argument checks it stops at a
# stub, so a case that passes writes nothing.
rename fetsize::run_dir {}
rename fetsize::magic {}
proc fetsize::run_dir {args} { error "STUB: past argument checking" }
proc fetsize::magic {args} { error "STUB: past argument checking" }
proc tune_ok {argv msg} {
    if {![catch {fetsize::cmd::tune -cell fe_dcoen_1 {*}$argv} err] || ![string match STUB:* $err]} {
        error "$msg should pass argument checking: $err"
    }
    puts "ok: $msg passes argument checking"
}
must_fail "FE-0903:*" {fetsize::cmd::tune -cell fe_dcoen_1 -iterations -1} "tune -iterations -1"
tune_ok {-iterations 0} "tune -iterations 0"
must_fail "FE-0904:*" {fetsize::cmd::tune -cell fe_dcoen_1 -seed 1.5} "tune -seed 1.5"
tune_ok {-iterations 0 -seed 0} "tune -seed 0"
must_fail "FE-0103:*" {fetsize::cmd::tune -cell fe_dcoen_1 -start [list wn [expr {$nmin - $g}]]} \
    "tune -start one grid step below the nfet minimum"
tune_ok [list -iterations 0 -start [list wn $nmin]] "tune -start at the nfet minimum"
must_fail "FE-0905:*" {fetsize::cmd::tune -cell fe_dcoen_1 -srcdir [file join $root tests]} \
    "tune -srcdir without the cell's sources"

# ---- as a new user meets it -------------------------------------------------
# Each case runs with a scratch HOME and must end in its numbered error, show
# no Tcl traceback, create nothing under build/ and write nothing in HOME.
set scratch [fetsize::build_dir cli]   ;# this test's own: HOME and a scratch clone
file delete -force $scratch
set home [file join $scratch home]
file mkdir $home

proc listing {} {
    set out {}
    set todo [list [file join $::root build]]
    while {[llength $todo]} {
        set todo [lassign $todo d]
        foreach f [glob -nocomplain -directory $d * .*] {
            if {[file tail $f] in {. ..} || $f in [list $::scratch [fetsize::build_dir tests]]} continue
            lappend out $f
            if {[file isdir $f]} { lappend todo $f }
        }
    }
    return [lsort $out]
}

# Runs a command line (a list) from the project root; {exit-status output}.
proc run {argl} {
    set rc [catch {exec env HOME=$::home {*}$argl 2>@1} out]
    return [list $rc $out]
}

proc home_empty {} {
    expr {![llength [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $::home * .*] {^\.\.?$}]]}
}

proc traceback {out} { regexp {while executing|invoked from within|\(procedure "} $out }

# A case that must fail: pattern matches its output.
proc bad {argl pattern msg} {
    set before [listing]
    lassign [run $argl] rc out
    set new [lmap f [listing] { if {$f in $before} continue; set f }]
    if {!$rc} { error "not caught: $msg (exit 0): $out" }
    if {![string match $pattern $out]} { error "$msg: wrong output: $out" }
    if {[traceback $out]} { error "$msg: a Tcl traceback reached the user: $out" }
    if {[llength $new]} { error "$msg: wrote [join $new {, }]" }
    if {![home_empty]} { error "$msg: wrote into HOME" }
    puts "caught: $msg: [lindex [split $out \n] 0]"
}

# A case that must succeed (help): exit 0, pattern matches, nothing written.
proc good {argl pattern msg} {
    set before [listing]
    lassign [run $argl] rc out
    if {$rc} { error "$msg: exit status: $out" }
    if {![string match $pattern $out]} { error "$msg: wrong output: $out" }
    if {[listing] ne $before} { error "$msg: wrote under build/" }
    puts "ok: $msg"
}

set fs {tclsh tcl/main.tcl}
set mk [list make -s --no-print-directory -C $root]

# usage and help
set usage {*usage: tclsh tcl/main.tcl <command>*paint*extract*signoff*tune*views*lib*kitref*block*examples:*make test*}
bad $fs "$usage" "no command: the usage, exit 1"
foreach h {-h --help help} { good [list {*}$fs $h] $usage "$h: the usage" }
foreach cmd {paint extract signoff tune views lib kitref block blockreport} {
    good [list {*}$fs $cmd -help] "usage: tclsh tcl/main.tcl $cmd *keywords:*example:*" "$cmd -help"
}
good [list {*}$fs help tune] "*-iterations*default*" "help tune"
good [list {*}$mk help] $usage "make help"
bad [list {*}$fs frobnicate] "FE-0004:*frobnicate*tclsh tcl/main.tcl help*" "unknown command, with the usage hint"
bad [list {*}$fs help frobnicate] "FE-0004:*" "help on an unknown command"

# keywords
bad [list {*}$fs tune] "FE-0003:*-cell*tune -help*" "tune without -cell"
bad [list {*}$fs paint -cell] "FE-0002:*" "-cell without a value"
bad [list {*}$fs block -block dco64 -nosuch 1] "FE-0001:*-nosuch*" "an unknown keyword"
# widths typed unquoted: told how to quote them
bad [list {*}$fs paint -cell fe_dcoen_1 -widths wn 0.5] "FE-0002:*quote it, as -widths 'wn 0.5*" "-widths wn 0.5 unquoted: the quoting hint"

# a build folder that cannot be written: a numbered error naming it. A
# copy of the command line's sources whose build/ is a file (root may
# write into a read-only folder, so a file stands in for it)
set ro [file join $root build errors_rocopy]
file delete -force $ro
file mkdir $ro
foreach d {tcl tech} { file copy [file join $root $d] $ro }
file mkdir [file join $ro cells]
file copy [file join $root cells fe_dcoen_1] [file join $ro cells]
fetsize::write_file [file join $ro build] "not a folder\n"
set rc [catch {exec env HOME=$::home tclsh [file join $ro tcl main.tcl] paint -cell fe_dcoen_1 2>@1} out]
check {$rc && [string match "FE-0012:*[file join $ro build]*cannot be written*" $out] && ![traceback $out]} \
    "a build folder that cannot be written ends in FE-0012 naming it: [lindex [split $out \n] 0]"
puts "caught: a build folder that cannot be written: FE-0012"
file delete -force $ro

# widths and starts
set ex [list {*}$fs tune -cell $cell]
bad [list {*}$ex -start {{wn 0.30 wp 0.68}}] "FE-0005:*-start*drop the outer braces*" "tune -start '{wn 0.30 wp 0.68}'"
bad [list {*}$ex -start {wn 0.30 wp}] "FE-0005:*-start*" "tune -start with a key and no value"
bad [list {*}$ex -start {wn 0.5 wx 0.6}] "FE-0006:*-start*wx*" "tune -start with an unknown width"
bad [list {*}$ex -start {wn 0.5 wp big}] "FE-0007:*-start*big*" "tune -start with a word for a number"
bad [list {*}$ex -start [list wn [expr {$nmin - $g}] wp 0.68]] "FE-0103:*" "tune -start one grid step below the nfet minimum"
bad [list {*}$fs paint -cell $cell -widths [list wp [expr {$pmin - $g}]] -dir [file join $root build errors_case]] \
    "FE-0103:*" "paint -widths one grid step below the pfet minimum"
bad [list {*}$fs extract -cell $cell -widths {{wn 0.5}}] "FE-0005:*-widths*" "extract -widths as one braced word"
bad [list {*}$ex -iterations -1] "FE-0903:*" "tune -iterations -1"
bad [list {*}$ex -seed x] "FE-0904:*" "tune -seed x"
bad [list {*}$ex -srcdir [file join $root build nosuch]] "FE-0905:*" "tune -srcdir at a missing folder"
bad [list {*}$fs views -cell $cell -force maybe] "FE-0008:*" "views -force maybe"
bad [list {*}$fs block -block dco64 -run ../x] "FE-0009:*" "block -run ../x"

# unknown cells and blocks, through the command line and make
foreach cmd {paint extract signoff tune views} {
    bad [list {*}$fs $cmd -cell fe_nosuch_1] "FE-0020:*fe_nosuch_1*fe_dcoen_1*" "$cmd with an unknown cell"
}
bad [list {*}$fs views -cell fe_nosuch_1 -dir [file join $root build views_case]] "FE-0020:*" "views -dir with an unknown cell"
bad [list {*}$fs paint -cell ../cells] "FE-0020:*" "paint -cell ../cells"
bad [list {*}$fs block -block nosuchblock] "FE-0610:*nosuchblock*dco64*" "block with an unknown block"
bad [list {*}$mk block BLOCK=nosuchblock] "FE-0610:*" "make block BLOCK=nosuchblock"
bad [list {*}$fs blockreport -block nosuchblock] "FE-0610:*nosuchblock*dco64*" "blockreport with an unknown block"
bad [list {*}$mk block-report BLOCK=nosuchblock] "FE-0610:*" "make block-report BLOCK=nosuchblock"
foreach cmd {tune signoff views} {
    bad [list {*}$mk $cmd CELL=fe_nosuch_1] "FE-0020:*" "make $cmd CELL=fe_nosuch_1"
}

# A scratch clone (the package, the tech data and broken generators from
# tests/cases/cli/): a generator that does not load is a numbered error naming
# its file and line and leaves no namespace behind; a bug in one is FE-0000
# with its trace in build/last_error.txt, not on the screen.
set clone [file join $scratch clone]
file mkdir $clone
file copy [file join $root tcl] [file join $root tech] $clone
foreach f [glob [file join $root tests cases cli *.tcl]] {
    set c [file rootname [file tail $f]]
    file mkdir [file join $clone cells $c]
    file copy $f [file join $clone cells $c $c.tcl]
}
set cfs [list tclsh [file join $clone tcl main.tcl]]
proc clone_case {c pattern msg} {
    bad [list {*}$::cfs paint -cell $c] $pattern $msg
    check {![file exists [file join $::clone build $c]]} "$c: nothing written in the clone"
}
clone_case fe_bad_1 "FE-0021: cells/fe_bad_1/fe_bad_1.tcl line 7: missing close-brace*" "a generator with an unclosed brace"
clone_case fe_half_1 "FE-0021: cells/fe_half_1/fe_half_1.tcl line 5: *" "a generator failing inside its namespace eval"
clone_case fe_nodraw_1 "FE-0022:*fe_nodraw_1::_draw*" "a generator without _draw"
set probe [join [list "lappend auto_path [file join $clone tcl]" "package require fetsize" \
    "catch {fetsize::extract::load_cell fe_half_1}" "puts \[namespace exists ::fe_half_1\]"] \n]
check {[exec tclsh << $probe] eq "0"} "no half-defined namespace after a failed load"
set last [file join $clone build last_error.txt]
lassign [run [list {*}$cfs paint -cell fe_bug_1]] rc out
check {$rc && [string match "FE-0000: internal error: *no_such_rule*last_error.txt*" $out] && ![traceback $out]} \
    "a bug is FE-0000 with one line: [lindex [split $out \n] 0]"
check {[file exists $last] && [traceback [fetsize::read_file $last]]} "its full trace is in build/last_error.txt"
check {[home_empty]} "nothing was written into HOME"
file delete -force $scratch
