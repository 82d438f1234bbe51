# Gates a and f: OpenSTA reads the kit's Liberty and the library's
# (build/lib/fetsize.<corner>.lib) at both sign-off corners, with no error
# or warning, and times each block's final netlist under its SDC (its clock
# propagated through the flow's tree), each corner with its own OpenRCX
# SPEF of the flow's final database (extracted with the rules of the RC
# corner tech/corners.tcl pairs with it), every driver but the rails' and
# the open output pins' annotated; the slack it reports is printed.
# Limits from both sides: a slack of -1 ps fails, 0 passes; the SDC's
# max_transition 1 ps under the block's worst slew fails (a limit
# violated), 1 ps over it passes. One error or warning from sta fails. A
# check that cannot run fails: no SPEF (FE-0606), a SPEF without one net's
# parasitics, sta's output without its limits section or with a slack
# that is not a number, sta not exiting 0 (the gate's limits and its
# damaged copies on the block whose table runs the fragment's). Damaged copies, each caught only
# by the gate and reason it names (tests/blocks.tcl): the library's Liberty
# cut short (sta's error names it), a SPEF naming a net the block does not
# have (sta warns), and the routed netlist with a syntax error (the bench
# crashes: not caught).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. blocks.tcl]

library
foreach block [fetsize::block::names] {
    puts "  $block:"
    set r [fetsize::block::ensure $block]
    set s [dict get $r sta]
    set c [fetsize::block::config $block]
    set corners [dict get $c STA_CORNERS]
    set tt [lindex $corners 0]
    check {[lsort $corners] eq [lsort [fetsize::corners 1]]} "sta times every sign-off corner: $corners"
    set rd [fetsize::block::run_dir $block main]
    set want {}
    foreach corner $corners {
        set spef [file join $rd $block.$corner.spef]
        check {[file size $spef] > 0 && [regexp -line {^\*D_NET } [fetsize::read_file $spef]]} "OpenRCX wrote [file tail $spef]"
        lappend want [fetsize::block::rcx_rules $c [fetsize::tech corners] $corner]
    }
    set used [lmap {- f} [regexp -all -inline {RCX-0435\] Reading extraction model file (\S+)} [fetsize::read_file [file join $rd rcx.log]]] { set f }]
    check {$used eq $want} "OpenRCX read, corner by corner, the rules of their RC corners: [lmap f $used { file tail $f }]"
    check {[dict get $s done] && [dict get $s ended] eq "" && ![llength [dict get $s errors]] && ![llength [dict get $s warnings]]} \
        "sta read [llength [fetsize::block::corner_libs $c $tt]] Liberty files a corner, netlist, SDC and a SPEF a corner, exited 0: no error, no warning"
    foreach corner $corners {
        set bare [dict get $s parasitics $corner]
        set else [lmap d $bare { if {$d in [concat [fetsize::block::rails] [dict get $s open]]} continue; set d }]
        check {[llength [dict get $s open]] && $else eq ""} \
            "$corner: every driver has parasitics but the rails' and the open output pins' ([join $bare {, }])"
    }
    dict for {corner sl} [dict get $s slack] {
        puts "  slack $corner: setup [lindex $sl 0] ns, hold [lindex $sl 1] ns"
    }
    check {[fetsize::block::gate_sta $s $corners] eq ""} "timing met at every corner, no limit violated"
}

# the gate's own limits and the damaged copies: on one block (they judge
# the gate, the same for every block)
set block [fragment_block]
set r [fetsize::block::ensure $block]
set s [dict get $r sta]
set c [fetsize::block::config $block]
set corners [dict get $c STA_CORNERS]
set tt [lindex $corners 0]
set rd [fetsize::block::run_dir $block main]

# limits of the gate itself, and a report it cannot read
set ok [dict create done 1 ended "" errors {} warnings {} limits {} slack {} parasitics {} open {}]
foreach corner $corners { dict set ok slack $corner {0.0 0.0}; dict set ok parasitics $corner [fetsize::block::rails] }
must_pass [fetsize::block::gate_sta $ok $corners] "slack 0 passes"
proc with_slack {d corner sl} { dict set d slack $corner $sl; return $d }
must_catch [fetsize::block::gate_sta [with_slack $ok $tt {-0.001 0.0}] $corners] "sta: $tt: setup slack -0.001 ns below 0" "setup slack -1 ps"
must_catch [fetsize::block::gate_sta [with_slack $ok $tt {0.0 -0.001}] $corners] "sta: $tt: hold slack -0.001 ns below 0" "hold slack -1 ps"
must_catch [fetsize::block::gate_sta [dict replace $ok errors {{Error: x}}] $corners] "sta: error: Error: x" "one sta error"
must_catch [fetsize::block::gate_sta [dict replace $ok warnings {{Warning: x}}] $corners] "sta: warning: Warning: x" "one sta warning"
must_catch [fetsize::block::gate_sta [dict replace $ok ended "exited with status 1"] $corners] \
    "sta: did not run: sta exited with status 1" "sta exiting with status 1"

# sta's real output, garbled: the gate reads what sta_log makes of it
set log [fetsize::read_file [file join $rd sta.log]]
proc garbled {log from to} {
    set t [regsub -line -- $from $log $to]
    if {$t eq $log} { error "garble: '$from' is not in sta.log" }
    return [dict merge [fetsize::block::sta_log $t] {ended ""}]
}
must_pass [fetsize::block::gate_sta [dict merge [fetsize::block::sta_log $log] {ended ""}] $corners] "sta.log as read back passes"
must_catch [fetsize::block::gate_sta [garbled $log {^FE-STA limits:$} {}] $corners] \
    "sta: did not run: its output has no 'FE-STA limits:' section" "sta.log without its 'FE-STA limits:' line"
foreach bad {- n/a {}} {
    must_catch [fetsize::block::gate_sta [garbled $log "^(FE-STA $tt setup) \\S+" "\\1 $bad"] $corners] \
        [expr {$bad eq "" ? "sta: did not run: no slack at $tt" : "sta: did not run: $tt setup slack '$bad' is not a number"}] \
        "sta.log with the $tt setup slack '$bad'"
}
must_catch [fetsize::block::gate_sta [garbled $log "^FE-STA parasitics $tt:$" ""] $corners] \
    "sta: did not run: no parasitic annotation report at $tt" "sta.log without the $tt parasitic annotation"

# sta on copies of the routed block in folders of their own
set v [fetsize::read_file [file join $rd $block.v]]
proc sta_in {c case files} {
    set dir [case_dir [dict get $c DESIGN_NAME] $case]
    foreach {f text} $files { fetsize::write_file [file join $dir $f] $text }
    return [fetsize::block::sta $c $dir]
}
set spefs {}
foreach corner $corners { lappend spefs $block.$corner.spef [fetsize::read_file [file join $rd $block.$corner.spef]] }

# no SPEF: sta stops before timing
set d [sta_in $c nospef [list $block.v $v]]
must_catch [fetsize::block::gate_sta $d $corners] "sta: error: *FE-0606: no SPEF for $tt*" "the routed block without its SPEF"

# the SDC's max_transition just past and just inside the worst slew
set sdc0 [fetsize::read_file [dict get $c SDC_FILE]]
proc sdc_with {c case files max} {
    set dir [case_dir [dict get $c DESIGN_NAME] $case]
    set f [file join $dir [file tail [dict get $c SDC_FILE]]]
    fetsize::write_file $f [fetsize::read_file [dict get $c SDC_FILE]]
    plant $f # "max_transition set to $max ns; the sta gate must fail on a limit violated if it is under the block's worst slew." \
        [list {^set_max_transition \S+} "set_max_transition $max"]
    foreach {n text} $files { fetsize::write_file [file join $dir $n] $text }
    return [fetsize::block::sta [dict replace $c SDC_FILE $f] $dir]
}
set d [sdc_with $c slew_all [list $block.v $v {*}$spefs] 0.0]
set worst [tcl::mathfunc::max {*}[lmap l [dict get $d limits] {
    if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+\S+ \(VIOLATED\)} $l -> lim sl]} { error "a max slew line not read: '$l'" }
    set sl
}]]
check {$worst > 0 && $worst < [spec sdc max_transition]} "the block's worst slew $worst ns (max_transition 0 lists every pin), under the spec's [spec sdc max_transition] ns"
set past [format %.3f [expr {$worst - 0.001}]]
set inside [format %.3f [expr {$worst + 0.001}]]
must_catch [fetsize::block::gate_sta [sdc_with $c slew_past [list $block.v $v {*}$spefs] $past] $corners] \
    "sta: limit violated: * $past * $worst * (VIOLATED)" "max_transition $past ns, 1 ps under the worst slew"
must_pass [fetsize::block::gate_sta [sdc_with $c slew_inside [list $block.v $v {*}$spefs] $inside] $corners] \
    "max_transition $inside ns, 1 ps over the worst slew, passes"

# damage: the library's Liberty cut short, in a copy of the library folder
set libdir [case_dir $block badlib_src]
foreach corner $corners { file copy [file join [dict get $c FETSIZE_LIB] fetsize.$corner.lib] $libdir }
set lib [file join $libdir fetsize.$tt.lib]
set text [fetsize::read_file $lib]
fetsize::write_file $lib "/* deliberate test bug: the library's $tt Liberty cut in half; the sta gate must fail on sta's error reading it. */\n[string range $text 0 [expr {[string length $text] / 2}]]"
set d [sta_in [dict replace $c FETSIZE_LIB $libdir] badlib [list $block.v $v {*}$spefs]]
must_catch [fetsize::block::gate_sta $d $corners] "sta: error: *badlib_src/fetsize.$tt.lib*" "the library's $tt Liberty cut short"

# damage: a SPEF whose first net is renamed
set sp [fetsize::read_file [file join $rd $block.$tt.spef]]
regexp -line {^\*D_NET (\S+) } $sp -> net
set sp [regsub -line "^\\*D_NET [string map {* \\*} $net] " $sp "*D_NET fe_no_such_net "]
set sp "// deliberate test bug: the first net renamed fe_no_such_net; the sta gate must fail on sta's warning.\n$sp"
set d [sta_in $c badspef [list $block.v $v {*}$spefs $block.$tt.spef $sp]]
must_catch [fetsize::block::gate_sta $d $corners] "sta: warning: *fe_no_such_net*" "a SPEF net the block does not have"

# damage: a SPEF without one net's parasitics
set sp [fetsize::read_file [file join $rd $block.$tt.spef]]
set i [string first "\n*D_NET " $sp]
set j [string first "\n*END" $sp $i]
set sp "// deliberate test bug: the first net's parasitics removed; the sta gate must fail on a driver without parasitics.\n[string range $sp 0 $i][string range $sp [expr {$j + 6}] end]"
set d [sta_in $c partspef [list $block.v $v {*}$spefs $block.$tt.spef $sp]]
must_catch [fetsize::block::gate_sta $d $corners] "sta: $tt: 1 drivers without parasitics: *" "a SPEF without one net's parasitics"

# a copy that crashes the bench: the routed netlist with a syntax error
set bad [regsub "([block_case $block syntax]\[^;\]*);" $v {\1}]
check {$bad ne $v} "the routed netlist's [lindex [block_case $block syntax] 1] statement lost its semicolon"
set bad "// deliberate test bug: [lindex [block_case $block syntax] 1]'s statement has lost its semicolon; sta cannot read the netlist: no gate can catch a fault here, the bench fails.\n$bad"
set d [sta_in $c badnetlist [list $block.v $bad {*}$spefs]]
must_be_bench [fetsize::block::gate_sta $d $corners] "sta: error: *badlib_src/fetsize.$tt.lib*" "the routed netlist with a syntax error"
