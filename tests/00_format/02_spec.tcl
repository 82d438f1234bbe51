# Gate e: each block's set-up agrees with spec.yaml (the changed copies: dco64's, and
# tdc32's bins one up and down). Compared: the block's SDC (clock name, period,
# uncertainty, input and output delay fractions, driving cell, load, early
# and late derates, max transition, max fanout), the corner -> RC pairs
# (Magic's extract style in tech/corners.tcl, the OpenRCX rules file the
# block's gates read, from orfs/fetsize.mk), and the utilisation its gate
# holds it to and its platform, from its config.mk. The files as they are
# pass; a changed copy of each compared value, one step of its last digit
# up and down (or another name), fails. The config is read as ORFS reads
# it (config.mk over the fragment and the platform's), which needs no
# library built.
source [file join [file dirname [info script]] .. lib.tcl]

set block dco64
set bdir [fetsize::block::dir $block]
set cases [fetsize::build_dir blocks $block cases spec]
file mkdir $cases
set spec_d [spec]
# a config.mk (a copy of the block's) read as the block's: its
# DESIGN_CONFIG stays the block's own, so its relative paths hold;
# home: the clone whose orfs/fetsize.mk it includes
proc cfg_of {path {home ""}} {
    set vars [dict create DESIGN_CONFIG [file join $::bdir config.mk] FLOW_HOME [fetsize::block::flow_home] \
                  FETSIZE_HOME [expr {$home eq "" ? $::root : $home}]]
    set c [fetsize::block::make_vars [list $path] $vars]
    return $c
}
proc corners_of {path} { apply {{file} { source $file; set corners }} $path }

set sdc_text [fetsize::read_file [file join $bdir $block.sdc]]
set cfg_text [fetsize::read_file [file join $bdir config.mk]]
set frag_text [fetsize::read_file [file join $root orfs fetsize.mk]]
set crn_text [fetsize::read_file [file join $root tech corners.tcl]]
set sdc [fetsize::block::sdc_values [file join $bdir $block.sdc]]
set cfg [cfg_of [file join $bdir config.mk]]
set crn [corners_of [file join $root tech corners.tcl]]

# every block as it is agrees; the changed copies below are dco64's
foreach b [fetsize::block::names] {
    set bd [fetsize::block::dir $b]
    set d [fetsize::block::spec_diffs $spec_d $b [fetsize::block::sdc_values [file join $bd $b.sdc]] \
               [fetsize::block::make_vars [list [file join $bd config.mk]] [dict create DESIGN_CONFIG [file join $bd config.mk] \
                    FLOW_HOME [fetsize::block::flow_home] FETSIZE_HOME $root]] $crn]
    foreach l $d { puts "  $l" }
    check {$d eq ""} "$b: SDC, corner -> RC pairs, utilisation, platform (and a TDC's bins) agree with spec.yaml"
}
set d [fetsize::block::spec_diffs $spec_d $block $sdc $cfg $crn]
check {$d eq ""} "$block: agrees (the copies below are changed from it)"
foreach k [lsort [dict keys $sdc]] { puts "  sdc $k = [dict get $sdc $k]" }

# One number of a text a step of its last digit away: {up down}.
proc steps {lit} {
    set dec [expr {[string first . $lit] < 0 ? 0 : [string length $lit] - [string first . $lit] - 1}]
    set u [expr {10.0 ** -$dec}]
    return [list [format %.${dec}f [expr {$lit + $u}]] [format %.${dec}f [expr {$lit - $u}]]]
}

set ::seen {}
proc expect_diff {what d} {
    if {$d eq ""} { error "not caught: $what" }
    puts "caught: $what ([lindex $d 0])"
    if {[regexp {^SDC (\w+):} [lindex $d 0] -> k]} { dict incr ::seen $k }
}

# The SDC: every number it states, and the names it gives.
set n 0
set lines [split $sdc_text \n]
for {set li 0} {$li < [llength $lines]} {incr li} {
    set line [lindex $lines $li]
    if {[string match "#*" [string trim $line]]} continue
    foreach {whole num} [regexp -all -inline -indices {(?:^|[\s\[{])(\d+(?:\.\d+)?)(?=[\s\]}]|$)} $line] {
        lassign $num a b
        set lit [string range $line $a $b]
        foreach v [steps $lit] {
            set copy $lines
            lset copy $li [string replace $line $a $b $v]
            set f [file join $cases sdc_[incr n].sdc]
            fetsize::write_file $f [join $copy \n]
            expect_diff "SDC '[string trim $line]' with $v for $lit" \
                [fetsize::block::spec_diffs $spec_d $block [fetsize::block::sdc_values $f] $cfg $crn]
        }
    }
}
foreach name [list [spec sdc clock name] [spec sdc driving_cell]] alt {clk_x sky130_fd_sc_hd__buf_4} {
    set f [file join $cases sdc_[incr n].sdc]
    fetsize::write_file $f [regsub -all "\\m$name\\M" $sdc_text $alt]
    expect_diff "SDC with $alt for $name" \
        [fetsize::block::spec_diffs $spec_d $block [fetsize::block::sdc_values $f] $cfg $crn]
}
check {[lsort [dict keys $seen]] eq [lsort [dict keys $sdc]]} \
    "$n changed SDC copies caught, covering all [dict size $sdc] SDC values"

# config.mk: utilisation a percent up and down, another platform; the
# fragment: each OpenRCX rules file swapped for another RC corner's (in a
# copy of orfs/ the block's config.mk then includes)
proc cfg_copy {from to} {
    global cfg_text cases n
    set t [regsub -line $from $cfg_text $to]
    if {$t eq $cfg_text} { error "config.mk has no '$from'" }
    set f [file join $cases config_[incr n].mk]
    fetsize::write_file $f $t
    return [cfg_of $f]
}
proc frag_copy {from to} {
    global frag_text cases n
    set t [regsub -line $from $frag_text $to]
    if {$t eq $frag_text} { error "orfs/fetsize.mk has no '$from'" }
    set home [file join $cases home_[incr n]]
    file delete -force $home
    file mkdir [file join $home orfs]
    file link -symbolic [file join $home cells] [file join $::root cells]
    fetsize::write_file [file join $home orfs fetsize.mk] $t
    return [cfg_of [file join $::bdir config.mk] $home]
}
set u [dict get $cfg FETSIZE_UTILISATION]
foreach v [steps $u] {
    expect_diff "config.mk FETSIZE_UTILISATION $v for $u" \
        [fetsize::block::spec_diffs $spec_d $block $sdc [cfg_copy {^(export FETSIZE_UTILISATION\s*=\s*)\S+} "\\1$v"] $crn]
}
expect_diff "config.mk PLATFORM nokit" \
    [fetsize::block::spec_diffs $spec_d $block $sdc [cfg_copy {^(export PLATFORM\s*=\s*)\S+} {\1nokit}] $crn]
foreach rc {min nom max} other {nom max min} {
    set R [string toupper $rc]
    expect_diff "orfs/fetsize.mk RCX_RULES_$R naming the $other rules" \
        [fetsize::block::spec_diffs $spec_d $block $sdc [frag_copy "^(export RCX_RULES_$R\\s*\\?=.*)\\.$rc\\." "\\1.$other."] $crn]
}

# tech/corners.tcl: each corner's Magic extract style and RC corner changed
dict for {corner c} $crn {
    foreach k {magic_ext rcx} {
        set v [dict get $c $k]
        set alt [lsearch -inline -not -exact [lsort -unique [lmap cc [dict values $crn] { dict get $cc $k }]] $v]
        set lines [split $crn_text \n]
        set li [lsearch -glob $lines "*dict set corners $corner *"]
        lset lines $li [string map [list "$k $v " "$k $alt "] [lindex $lines $li]]
        set f [file join $cases corners_[incr n].tcl]
        fetsize::write_file $f [join $lines \n]
        expect_diff "tech/corners.tcl $corner $k $alt for $v" \
            [fetsize::block::spec_diffs $spec_d $block $sdc $cfg [corners_of $f]]
    }
}

# a TDC's bins: FETSIZE_TDC_BINS one up and one down in a copy of tdc32's config
set tb [fetsize::block::dir tdc32]
set ttext [fetsize::read_file [file join $tb config.mk]]
set tsdc [fetsize::block::sdc_values [file join $tb tdc32.sdc]]
foreach v [list [expr {[spec blocks tdc32 bins] + 1}] [expr {[spec blocks tdc32 bins] - 1}]] {
    set f [file join $cases tdc32_bins_$v.mk]
    set t [regsub -line {^(export FETSIZE_TDC_BINS\s*=\s*)\S+} $ttext "\\1$v"]
    check {$t ne $ttext} "tdc32's config.mk sets FETSIZE_TDC_BINS"
    fetsize::write_file $f $t
    set c [fetsize::block::make_vars [list $f] [dict create DESIGN_CONFIG [file join $tb config.mk] FLOW_HOME [fetsize::block::flow_home] FETSIZE_HOME $root]]
    expect_diff "tdc32's config.mk FETSIZE_TDC_BINS $v" [fetsize::block::spec_diffs $spec_d tdc32 $tsdc $c $crn]
}
