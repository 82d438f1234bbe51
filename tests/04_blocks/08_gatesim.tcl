# Gate i: each block's routed netlist simulated at gate level (Icarus, the
# kit's sky130_fd_sc_hd models and the library's cells' own; tests/blocks.tcl
# gatesim) at each sign-off corner: the column of the models' delays that
# is the corner (iverilog -T) and the SDF OpenSTA wrote from that corner's
# routed SPEF, annotated where the models take it (Icarus cannot tell an
# arc's states apart, so the arcs whose entries differ by state keep the
# models' own per-state delays: tests/blocks.tcl sim_sdf), with its bench
# (tests/benches/gatesim/); Icarus must read every SDF without an error
# (its one message a TIMINGCHECK it does not support):
#   dco64: every code 0..63 runs (clkout toggles) and the ring's period
#          falls from each code to the next;
#   tdc32: START-STOP swept in 20 ps steps over every bin: the code never
#          falls as the interval grows, every code 0..32 comes, the raw
#          samples at rest and past the line are the alternating pattern
#          the inverting bins leave (Q 1 in even bins, 0 in odd ones, and
#          the reverse), the correction turns every sample into a
#          thermometer whose count is the code, and the line's mean bin is
#          within 5 % of STA's at the corner (07_skew's figure); again at
#          tt with a trim code other than 0 (the table's), the offset stage
#          registering it: the same rule, the correction still working,
#          and code 1 coming earlier than at trim 0 (more drive).
# Damaged copies, each caught only by the reason it names: dco64's
# netlist with code bits 0 and 1 swapped in its register (the D of their
# flops), whose period rises from code 1 to 2; tdc32's with bins 10 and
# 11's outputs swapped (the Q nets the encoder reads), whose code at rest
# is not the corrected count; the SDF with its header as write_sdf leaves
# it (VOLTAGE and TEMPERATURE without a typical value: Icarus's SDF
# error). Copies that crash the bench: a netlist with a syntax error
# (iverilog stops), no SDF (not caught).
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. blocks.tcl]

# What a bench's lines say against its block's rule: failures
# "gatesim: <reason>" (empty: pass).
proc judge_dco64 {sim} {
    if {![dict get $sim done]} { return [list "gatesim: did not run: no FE-SIM-DONE"] }
    if {[llength [dict get $sim errors]]} { return [list "gatesim: SDF error: [lindex [dict get $sim errors] 0]"] }
    set out {}
    set per {}
    foreach l [dict get $sim lines] {
        if {[regexp {^FE-SIM code (\d+) period_ps (\S+)$} $l -> c p]} { dict set per $c $p }
    }
    for {set c 0} {$c < 64} {incr c} {
        if {![dict exists $per $c]} { lappend out "gatesim: did not run: no line for code $c"; continue }
        if {![string is double -strict [dict get $per $c]]} { lappend out "gatesim: code $c does not run (clkout still)" }
    }
    if {[llength $out]} { return $out }
    for {set c 0} {$c < 63} {incr c} {
        set a [dict get $per $c]
        set b [dict get $per [expr {$c + 1}]]
        if {$b >= $a} { lappend out "gatesim: the period does not fall from code $c to [expr {$c + 1}] ($a -> $b ps)" }
    }
    return $out
}

proc ones {bits} { regexp -all 1 $bits }
# raw: bin 31 first; the correction inverts even bins (tdc32.v)
proc corrected {raw} {
    set out ""
    set n [string length $raw]
    for {set i 0} {$i < $n} {incr i} {
        set bin [expr {$n - 1 - $i}]
        set b [string index $raw $i]
        append out [expr {$bin % 2 == 0 ? ($b eq "1" ? 0 : 1) : $b}]
    }
    return $out
}
proc judge_tdc32 {sim} {
    if {![dict get $sim done]} { return [list "gatesim: did not run: no FE-SIM-DONE"] }
    if {[llength [dict get $sim errors]]} { return [list "gatesim: SDF error: [lindex [dict get $sim errors] 0]"] }
    set rows {}
    foreach l [dict get $sim lines] {
        if {[regexp {^FE-SIM dt_ps (-?\d+) code (\S+) raw (\S+)$} $l -> dt c raw]} { lappend rows [list $dt $c $raw] }
    }
    if {[llength $rows] < 2} { return [list "gatesim: did not run: [llength $rows] samples"] }
    set out {}
    set last -1
    set seen {}
    foreach row $rows {
        lassign $row dt c raw
        if {![string is integer -strict $c] || ![regexp {^[01]{32}$} $raw]} { lappend out "gatesim: dt $dt ps: code '$c' raw '$raw' not a sample"; continue }
        set t [corrected $raw]
        set k [ones $t]
        if {$t ne "[string repeat 0 [expr {32 - $k}]][string repeat 1 $k]"} { lappend out "gatesim: dt $dt ps: the corrected bins $t are not a thermometer" }
        if {$c != $k} { lappend out "gatesim: dt $dt ps: code $c where the corrected bins count $k" }
        if {$c < $last} { lappend out "gatesim: the code falls from $last to $c at dt $dt ps" }
        set last $c
        dict set seen $c 1
    }
    set missing {}
    for {set i 0} {$i <= 32} {incr i} { if {![dict exists $seen $i]} { lappend missing $i } }
    if {[llength $missing]} { lappend out "gatesim: codes [join $missing {, }] never come" }
    return $out
}

# The bench's rows {dt code raw}.
proc rows_of {sim} {
    lmap l [dict get $sim lines] { if {![regexp {^FE-SIM dt_ps (-?\d+) code (\S+) raw (\S+)$} $l -> dt c raw]} continue; list $dt $c $raw }
}

# The raw samples at rest (the first row) and past the line (the last):
# the alternating pattern the inverting bins leave, corrected to codes 0
# and 32.
proc check_line {rows what} {
    set rest [lindex $rows 0]
    set full [lindex $rows end]
    check {[lindex $rest 2] eq [string repeat 01 16] && [lindex $full 2] eq [string repeat 10 16]} \
        "$what: raw samples at rest [lindex $rest 2] and past the line [lindex $full 2]: [ones [lindex $rest 2]] and [ones [lindex $full 2]] ones uncorrected, codes [lindex $rest 1] and [lindex $full 1] corrected"
}

library
foreach block [fetsize::block::names] {
    set r [fetsize::block::ensure $block]
    set c [fetsize::block::config $block]
    set corners [dict get $c STA_CORNERS]
    set tt [lindex $corners 0]
    set rd [fetsize::block::run_dir $block main]
    set tab [block_case $block sim]
    foreach corner $corners {
        set sdf [file join $rd $block.$corner.sdf]
        check {[file exists $sdf]} "OpenSTA wrote [file tail $sdf]"
        set sim [gatesim $block [file join $rd $block.v] $sdf $corner [case_dir $block gatesim_$corner] [dict get $tab plusargs]]
        set other [lsearch -all -inline -not -regexp [dict get $sim sdf] {TIMINGCHECK not supported\.$}]
        check {![llength $other]} "$block $corner: Icarus read the SDF ([sim_column $corner] column) with [llength [dict get $sim sdf]] messages, each a TIMINGCHECK it does not support; the models keep [llength [dict get $sim left]] arcs ([join [lrange [dict get $sim left] 0 3] {, }][expr {[llength [dict get $sim left]] > 4 ? ", .." : ""}])"
        set fails [judge_$block $sim]
        check {$fails eq ""} "$block $corner at gate level: [expr {$fails eq "" ? "as its rule says" : [lindex $fails 0]}]"
        if {$block eq "dco64"} {
            set per {}
            foreach l [dict get $sim lines] { if {[regexp {^FE-SIM code (\d+) period_ps (\S+)$} $l -> k p]} { dict set per $k $p } }
            puts "  dco64 $corner ring period (ps): code 0 [dict get $per 0], 15 [dict get $per 15], 16 [dict get $per 16], 63 [dict get $per 63]"
        }
        if {$block eq "tdc32"} {
            set rows [rows_of $sim]
            check_line $rows $corner
            # the line's mean bin: the interval where code 32 first comes less
            # that where code 1 first comes, over 31
            foreach {k v} {1 a 32 b} { set $v [lindex [lsearch -inline -index 1 -integer $rows $k] 0] }
            set bin [expr {($b - $a) / 31.0}]
            set k [fetsize::block::skew_of [dict get $r sta bins $corner]]
            puts [format "  tdc32 %s mean bin at gate level %.1f ps (codes 1 to 32 between dt %d and %d ps), STA's %.1f ps" $corner $bin $a $b [dict get $k bin_ps]]
            check {abs($bin / [dict get $k bin_ps] - 1.0) <= 0.05} "$corner: the gate-level bin within 5 % of STA's"
            if {$corner eq $tt} { set first1 $a }
        }
    }

    if {$block eq "tdc32"} {
        # a trim code other than 0: the offset stage moves the line's zero,
        # the bins' polarity is the same, so the correction still holds
        set code [dict get $tab trim]
        set sim [gatesim $block [file join $rd $block.v] [file join $rd $block.$tt.sdf] $tt [case_dir $block gatesim_trim] \
                     [list {*}[dict get $tab plusargs] +trim=$code]]
        set bits [format %04b $code]
        check {"FE-SIM trim $bits" in [dict get $sim lines]} "the offset stage registered trim $bits"
        set fails [judge_$block $sim]
        check {$fails eq ""} "tdc32 $tt at trim $code: [expr {$fails eq "" ? "as its rule says" : [lindex $fails 0]}]"
        set rows [rows_of $sim]
        check_line $rows "$tt trim $code"
        set a [lindex [lsearch -inline -index 1 -integer $rows 1] 0]
        # a higher trim code turns on more of the offset stage's drive (its
        # model's delay at 1010 is 21 ps under 0000's at tt, more than a
        # 20 ps step): code 1 comes a step earlier or more
        check {$a < $first1} "tdc32 $tt: code 1 first at dt $a ps at trim $code, earlier than at trim 0 ($first1 ps)"
    }

    # damaged copy: two pins' nets swapped between two instances
    set v [fetsize::read_file [file join $rd $block.v]]
    set sw [dict get $tab damage]
    set bad "// deliberate test bug: [lindex $sw 0]'s [lindex $sw 1] and [lindex $sw 2]'s [lindex $sw 3] nets swapped; the gate-level bench must fail on its rule.\n[netlist_swap $v $sw]"
    set dir [case_dir $block gatesim_damage]
    fetsize::write_file [file join $dir $block.v] $bad
    set d [gatesim $block [file join $dir $block.v] [file join $rd $block.$tt.sdf] $tt $dir [dict get $tab plusargs]]
    must_catch [judge_$block $d] [dict get $tab want] "$block with [lindex $sw 0].[lindex $sw 1] and [lindex $sw 2].[lindex $sw 3] swapped"
}

# the SDF's header as write_sdf leaves it, without the typical value
# Icarus reads (tcl/openroad/sta.tcl fills it): an SDF error
set block [fragment_block]
set rd [fetsize::block::run_dir $block main]
set tt [lindex [dict get [fetsize::block::config $block] STA_CORNERS] 0]
set tab [block_case $block sim]
set sdf [fetsize::read_file [file join $rd $block.$tt.sdf]]
set bad [regsub -all {\((VOLTAGE|TEMPERATURE) (\S+):\2:(\S+)\)} $sdf {(\1 \2::\3)}]
check {$bad ne $sdf} "the SDF's header with VOLTAGE and TEMPERATURE as min::max"
set dir [case_dir $block gatesim_header]
set f [file join $dir $block.$tt.sdf]
fetsize::write_file $f "// deliberate test bug: the header's VOLTAGE and TEMPERATURE without their typical value; the gate-level bench must fail on Icarus's SDF error.\n$bad"
must_catch [judge_$block [gatesim $block [file join $rd $block.v] $f $tt $dir [dict get $tab plusargs]]] \
    "gatesim: SDF error: *Chosen value not defined*" "the SDF header without its typical values"

# copies that crash the bench: the netlist with a syntax error, no SDF
set v [fetsize::read_file [file join $rd $block.v]]
set bad [regsub "([block_case $block syntax]\[^;\]*);" $v {\1}]
check {$bad ne $v} "the netlist's [lindex [block_case $block syntax] 1] statement lost its semicolon"
set dir [case_dir $block gatesim_syntax]
fetsize::write_file [file join $dir $block.v] "// deliberate test bug: a statement without its semicolon; iverilog cannot read it: the bench fails.\n$bad"
set d [outcome gatesim { judge_$block [gatesim $block [file join $dir $block.v] [file join $rd $block.$tt.sdf] $tt $dir {}] }]
must_be_bench $d [dict get $tab want] "the netlist with a syntax error"
set dir [case_dir $block gatesim_nosdf]
set d [outcome gatesim { judge_$block [gatesim $block [file join $rd $block.v] [file join $dir $block.$tt.sdf] $tt $dir {}] }]
must_be_bench $d [dict get $tab want] "no SDF"
