# Gate h: a TDC's STOP skew (each block whose config sets FETSIZE_TDC_BINS:
# tdc32). OpenSTA, at each sign-off corner with that corner's OpenRCX SPEF
# (tcl/openroad/sta.tcl, derates at 1 for these figures), gives the clock's
# arrival at every bin's CLK through the flow's clock tree and START's at
# every bin's D down the line; the skew (latest CLK less earliest) is
# printed beside the bin (the line's mean: last D less first over the bins
# between). A skew larger than the bin is a figure not met: it must then
# have its row in UNMET (naming the block, "skew" and the corner), and the
# row must go once it is met. Limits from both sides: a skew 0.1 ps over
# the bin fails, 0.1 ps under it passes; a corner without its bin lines, a bin
# count other than the config's and a bin without a number are checks that
# did not run. Damaged copy, caught only by the gate and reason it names
# (tests/blocks.tcl): the routed netlist with STOP's tree cut from one bin
# (its CLK on a net of its own), timed by the product's sta: that bin is
# not reached by the clock. A copy that crashes the bench: the same
# netlist with a syntax error.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. blocks.tcl]

library
set unmet [fetsize::read_file [file join $root UNMET]]
set tdcs {}
foreach block [fetsize::block::names] {
    set c [fetsize::block::config $block]
    if {![dict exists $c FETSIZE_TDC_BINS]} continue
    lappend tdcs $block
    set r [fetsize::block::ensure $block]
    set s [dict get $r sta]
    set corners [dict get $c STA_CORNERS]
    set n [dict get $c FETSIZE_TDC_BINS]
    check {$n == [spec blocks $block bins]} "$block: $n bins, spec's [spec blocks $block bins]"
    set fails [fetsize::block::gate_skew $s $corners $n]
    check {[lsearch -glob $fails "skew: did not run*"] < 0 && [lsearch -glob $fails "*not reached*"] < 0} \
        "$block: sta gave every one of the $n bins a clock and a START arrival at every corner"
    foreach corner $corners {
        set k [fetsize::block::skew_of [dict get $s bins $corner]]
        set order [dict get $k order]
        check {$order eq [lmap i [lsort -integer [lmap b $order { string range $b 5 end }]] { string cat u_bin $i }]} \
            "$block $corner: START reaches the bins in the line's order, u_bin0 first"
        puts [format "  %s %s: STOP skew %.1f ps across %d bins (earliest CLK %s, latest %s), bin %.1f ps" $block $corner \
            [dict get $k skew_ps] [dict get $k bins] [dict get $k early] [dict get $k late] [dict get $k bin_ps]]
        set past [expr {[dict get $k skew_ps] > [dict get $k bin_ps]}]
        set row [regexp -line "^$block skew $corner:" $unmet]
        if {$past} {
            check {$row} "$block $corner: the skew is over the bin and UNMET has its row ('$block skew $corner: ...')"
        } else {
            check {!$row} "$block $corner: the skew is within the bin and UNMET has no row for it"
        }
    }
}
check {[llength $tdcs]} "TDC blocks: [join $tdcs {, }]"

# the gate's limits, on the last TDC's figures with one bin's clock moved
set block [lindex $tdcs end]
set c [fetsize::block::config $block]
set corners [dict get $c STA_CORNERS]
set tt [lindex $corners 0]
set s [dict get [fetsize::block::ensure $block] sta]
set n [dict get $c FETSIZE_TDC_BINS]
set bins [dict get $s bins $tt]
set k [fetsize::block::skew_of $bins]
# one bin's CLK arrival set so that the skew is the bin plus delta (ps)
proc with_skew {s corner k delta} {
    set bins [dict get $s bins $corner]
    set early [dict get $k early]
    set ck [lindex [dict get $bins $early] 0]
    set other [lindex [lsearch -all -inline -not -exact [dict keys $bins] $early] 0]
    # every bin's CLK at the earliest's, then one other bin's at the
    # earliest's plus the bin plus delta
    dict for {i cd} $bins { dict set bins $i [list $ck [lindex $cd 1]] }
    dict set bins $other [list [format %.6f [expr {$ck + ([dict get $k bin_ps] + $delta) / 1000.0}]] [lindex [dict get $bins $other] 1]]
    dict set s bins $corner $bins
    return $s
}
proc only {fails corner} { lsearch -all -inline -glob $fails "skew: $corner:*" }
set s0 [with_skew $s $tt $k -0.1]
set k0 [fetsize::block::skew_of [dict get $s0 bins $tt]]
check {abs([dict get $k0 skew_ps] - [dict get $k0 bin_ps] + 0.1) < 0.01} "the copy just inside has a skew of the bin less 0.1 ps ([format %.2f [dict get $k0 skew_ps]] ps)"
must_pass [only [fetsize::block::gate_skew $s0 $corners $n] $tt] "a skew 0.1 ps under the bin passes"
must_catch [fetsize::block::gate_skew [with_skew $s $tt $k 0.1] $corners $n] "skew: $tt: STOP skew * ps over the bin * ps" \
    "a skew 0.1 ps over the bin"
must_be_bench [fetsize::block::gate_skew [dict remove $s bins] $corners $n] "skew: $tt: STOP skew * over the bin *" "sta's output without its bin lines"
must_be_bench [fetsize::block::gate_skew $s $corners [expr {$n + 1}]] "skew: $tt: STOP skew * over the bin *" "one bin more than sta reported"
set one [lindex [dict keys $bins] 3]
set s1 $s
dict set s1 bins $tt $one [list [lindex [dict get $bins $one] 0] -]
must_be_bench [fetsize::block::gate_skew $s1 $corners $n] \
    "skew: $tt: STOP skew * over the bin *" "a bin whose START arrival is not a number"

# damaged copy: STOP's tree cut from one bin, timed by the product's sta
set rd [fetsize::block::run_dir $block main]
set v [fetsize::read_file [file join $rd $block.v]]
set cut [block_case $block clock_cut]
if {![regexp "fe_tdcbin_1 $cut \\(\[^;\]*;" $v stmt] || ![regexp {\.CLK\(([^)]*)\)} $stmt -> clknet]} { error "no $cut with a CLK in the netlist" }
set bad [string map [list $stmt [string map [list ".CLK($clknet)" ".CLK(fe_cut_clk)"] $stmt]] $v]
check {$bad ne $v} "$cut's CLK moved from [string trim $clknet] to a net of its own"
set bad "// deliberate test bug: $cut's CLK cut from STOP's tree (a net of its own); the skew gate must find the bin not reached by the clock.\n$bad"
set spefs {}
foreach corner $corners { lappend spefs $block.$corner.spef [fetsize::read_file [file join $rd $block.$corner.spef]] }
proc sta_in {c case files} {
    set dir [case_dir [dict get $c DESIGN_NAME] $case]
    foreach {f text} $files { fetsize::write_file [file join $dir $f] $text }
    return [fetsize::block::sta $c $dir]
}
set d [sta_in $c clock_cut [list $block.v $bad {*}$spefs]]
must_catch [fetsize::block::gate_skew $d $corners $n] "skew: $tt: $cut not reached by the clock" "STOP's tree cut from $cut"

# a copy that crashes the bench: that netlist with a syntax error
set bad2 [regsub "(fe_tdcbin_1 $cut \[^;\]*);" $bad {\1}]
check {$bad2 ne $bad} "the damaged netlist's $cut statement lost its semicolon"
set d [sta_in $c clock_cut_syntax [list $block.v "// deliberate test bug: and $cut's semicolon removed: sta cannot read the netlist; the bench fails.\n$bad2" {*}$spefs]]
must_be_bench [fetsize::block::gate_skew $d $corners $n] "skew: $tt: $cut not reached by the clock" "the cut netlist with a syntax error"
