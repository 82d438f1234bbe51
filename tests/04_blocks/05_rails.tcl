# Gate g: the rail check (tcl/openroad/rails.tcl) on each block's final
# database: every supply pin of every instance (fill and taps too) on a
# special wire of its own net, none on the other supply's rail, none on no
# rail. Limits from both sides: one pin on the other supply's rail fails,
# one on no rail fails, none of either passes. Damaged copies of the
# database, each a deliberate test bug written by openroad from the flow's
# own and caught only by the gate and reason it names (tests/blocks.tcl):
# of each block, the instances its table (tests/cases/blocks/<block>.tcl)
# names: fe_dcoen_1 moved up one hd row (its VGND rails on VDD rails), and
# a kit flop moved below the core (its pins on no rail). A copy that
# crashes the bench (on one block): the database cut in half (openroad
# cannot read it: not caught).
# The copy without the PDN hook is tests/04_blocks/04_lvs.tcl's.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. blocks.tcl]

library
# damaged copies of the database, written by openroad from the flow's own
proc odb_with {block odb case says body} {
    set dir [case_dir $block $case]
    set script [file join $dir damage.tcl]
    set out [file join $dir $block.odb]
    fetsize::write_file $script "# deliberate test bug: $says\nread_db [list $odb]\nset b \[ord::get_db_block\]\n$body\nwrite_db [list $out]\n"
    exec openroad -no_init -no_splash -exit $script 2>@1
    return [outcome rails { fetsize::block::gate_rails [fetsize::block::rails_check $out [file join $dir rails]] }]
}
foreach block [fetsize::block::names] {
    puts "  $block:"
    set r [fetsize::block::ensure $block]
    set c [fetsize::block::config $block]
    set rd [fetsize::block::run_dir $block main]
    set odb [file join [fetsize::block::orfs_dir $c $rd results] 6_final.odb]
    set rl [dict get $r rails]
    set def [fetsize::read_file [file join [fetsize::block::orfs_dir $c $rd results] 6_final.def]]
    regexp {COMPONENTS (\d+) ;} $def -> ncomp
    check {[dict get $rl pins] == 2 * $ncomp} "every instance's two supply pins checked: [dict get $rl pins] pins of $ncomp instances"
    check {[fetsize::block::gate_rails $rl] eq "" && [dict get $rl own] == [dict get $rl pins]} \
        "all [dict get $rl own] on a rail of their own net, [dict get $rl other] on the other supply's, [dict get $rl none] on none"

    set up [block_case $block rail_up]
    set d [odb_with $block $odb dcoen_up "$up (fe_dcoen_1) moved up one hd row; the rail gate must find its VGND pins on VDD rails." [string map [list @I@ [list $up]] {
        set i [$b findInst @I@]
        lassign [$i getLocation] x y
        $i setLocation $x [expr {$y + 2720}]
    }]]
    must_catch $d "rails: * supply pins on the other supply's rail: *$up*" "$block: fe_dcoen_1 moved up one hd row"
    set out [block_case $block rail_out]
    set d [odb_with $block $odb flop_out "$out (a kit flop) moved 20 um below the core; the rail gate must find its pins on no rail." [string map [list @I@ [list $out]] {
        set i [$b findInst @I@]
        lassign [$i getLocation] x y
        $i setLocation $x [expr {$y - 20000}]
    }]]
    must_catch $d "rails: 2 supply pins on no rail" "$block: a kit flop moved below the core"
}

# just past and just inside the limits
set ok [dict create done 1 ended "" offenders {} pins 2 own 2 other 0 none 0]
must_pass [fetsize::block::gate_rails $ok] "no pin on the other supply's rail or on no rail passes"
must_catch [fetsize::block::gate_rails [dict merge $ok {own 1 other 1}]] "rails: 1 supply pins on the other supply's rail" "one pin on the other supply's rail"
must_catch [fetsize::block::gate_rails [dict merge $ok {own 1 none 1}]] "rails: 1 supply pins on no rail" "one pin on no rail"
must_catch [fetsize::block::gate_rails [dict remove $ok other]] "rails: did not run: *" "a rail check without its count"


set block [fragment_block]
set c [fetsize::block::config $block]
set rd [fetsize::block::run_dir $block main]
set odb [file join [fetsize::block::orfs_dir $c $rd results] 6_final.odb]
# a copy that crashes the bench: the database cut in half
set dir [case_dir $block rails_cut]
set f [open $odb rb]
set bytes [read $f]
close $f
set cut [file join $dir $block.odb]
set f [open $cut wb]
puts -nonewline $f [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $f
must_be_bench [outcome rails { fetsize::block::gate_rails [fetsize::block::rails_check $cut [file join $dir rails]] }] \
    "rails: * supply pins on the other supply's rail: *" "the final database cut in half"
