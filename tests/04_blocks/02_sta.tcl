# Gates a and f: OpenSTA reads the kit's Liberty and fe_dcoen_1's, at both
# sign-off corners, with no error or warning, and times dcoen_ring under its
# SDC with the OpenRCX SPEF of the tt corner (extracted with the rules file
# tech/corners.tcl pairs with it) (the slack it reports is
# printed; without the SPEF the tt slack differs, so the SPEF is in use).
# Limits: a slack of -1 ps fails, 0 passes; one error or warning from sta
# fails. Damage: fe_dcoen_1's Liberty cut short (sta errors), and a SPEF
# naming a net the block does not have (sta warns).
source [file join [file dirname [info script]] .. lib.tcl]

set block dcoen_ring
set r [fetsize::block::ensure $block]
set s [dict get $r sta]
set c [fetsize::block::config $block cases]
set corners [dict get $c STA_CORNERS]
check {[lsort $corners] eq [lsort [fetsize::corners 1]]} "sta times every sign-off corner: $corners"
set rd [fetsize::block::run_dir $block main]
set spef [file join $rd $block.spef]
check {[file size $spef] > 0 && [regexp -line {^\*D_NET } [fetsize::read_file $spef]]} "OpenRCX wrote $block.spef"
set rcx [dict get $c RCX_CORNER]
regexp {RCX-0435\] Reading extraction model file (\S+)} [fetsize::read_file [file join $rd pnr.log]] -> used
check {$used eq [fetsize::block::rcx_rules $c [fetsize::tech corners] $rcx]} \
    "OpenRCX read the [dict get [fetsize::tech corners] $rcx rcx] rules of $rcx: [file tail $used]"
check {[dict get $s done] && ![llength [dict get $s errors]] && ![llength [dict get $s warnings]]} \
    "sta read [llength [fetsize::block::corner_libs $c [lindex $corners 0]]] Liberty files a corner, netlist, SDC and SPEF: no error, no warning"
dict for {corner sl} [dict get $s slack] {
    puts "  slack $corner: setup [lindex $sl 0] ns, hold [lindex $sl 1] ns"
}
check {[fetsize::block::gate_sta $s $corners] eq ""} "timing met at every corner, no limit violated"

# the SPEF is what sta times with: the same netlist without it gives another tt slack
set cases [fetsize::build_dir blocks $block cases]
proc sta_in {c dir files} {
    file delete -force $dir
    file mkdir $dir
    foreach {f text} $files { fetsize::write_file [file join $dir $f] $text }
    return [fetsize::block::sta $c $dir]
}
set v [fetsize::read_file [file join $rd $block.v]]
set n [sta_in $c [file join $cases nospef] [list $block.v $v]]
set tt [lindex $corners 0]
check {[lindex [dict get $n slack $tt] 0] != [lindex [dict get $s slack $tt] 0]} \
    "without the SPEF the $tt setup slack is [lindex [dict get $n slack $tt] 0] ns, with it [lindex [dict get $s slack $tt] 0] ns"

# limits
set ok [dict create done 1 errors {} warnings {} limits {} slack {}]
foreach corner $corners { dict set ok slack $corner {0.0 0.0} }
check {[fetsize::block::gate_sta $ok $corners] eq ""} "slack 0 passes"
proc with_slack {d corner sl} { dict set d slack $corner $sl; return $d }
caught [fetsize::block::gate_sta [with_slack $ok $tt {-0.001 0.0}] $corners] "setup slack -1 ps"
caught [fetsize::block::gate_sta [with_slack $ok $tt {0.0 -0.001}] $corners] "hold slack -1 ps"
caught [fetsize::block::gate_sta [dict replace $ok errors {{Error: x}}] $corners] "one sta error"
caught [fetsize::block::gate_sta [dict replace $ok warnings {{Warning: x}}] $corners] "one sta warning"

# damage: fe_dcoen_1's Liberty cut short
set lib [lindex [dict get $c FE_VIEWS libs $tt] 0]
set text [fetsize::read_file $lib]
set bad [file join $cases fe_dcoen_1.cut.lib]
fetsize::write_file $bad [string range $text 0 [expr {[string length $text] / 2}]]
set c2 $c
dict set c2 FE_VIEWS libs $tt [list $bad]
set d [sta_in $c2 [file join $cases badlib] [list $block.v $v]]
caught [fetsize::block::gate_sta $d $corners] "fe_dcoen_1's $tt Liberty cut short"

# damage: a SPEF whose first net is renamed
set sp [fetsize::read_file $spef]
regexp -line {^\*D_NET (\S+) } $sp -> net
set sp [regsub -line "^\\*D_NET [string map {* \\*} $net] " $sp "*D_NET fe_no_such_net "]
set d [sta_in $c [file join $cases badspef] [list $block.v $v $block.spef $sp]]
caught [fetsize::block::gate_sta $d $corners] "a SPEF net the block does not have"
