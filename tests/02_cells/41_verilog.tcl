# Each cell's Verilog model: it is what the writer makes from the committed
# Liberty; its specify paths (one per timing group: min:typ:max, the
# conditional ones and ifnone included) equal the Liberty's
# cell_rise/cell_fall at tech/liberty.tcl's verilog point and its timing
# sense; a copy with one delay changed (by 1 ps, and by 0.1 fs), a path's
# polarity turned, one path dropped, or two conditional paths' delays
# exchanged is caught. Icarus Verilog compiles it with and without
# USE_POWER_PINS: each output is the info's function for every input
# vector, and each path's delay in simulation (per code or record, and with
# the code unknown the ifnone one where a state shows it) is the specify
# delay for the selected min, typ or max. A sequential cell's model (info
# `ff`) also has its edge-sensitive clock path and its timing checks
# ($setuphold, $width) equal to the Liberty's; copies with a setup moved
# 1 ps, a hold's sign flipped, the clock path's data polarity turned or a
# $width dropped are caught; in Icarus each data level is taken on a
# rising clock, the state holds with the clock stopped high and low, and
# the clock-to-output delays are the specify's.
# Everything cell-specific comes from the cell's info.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests views.tcl]

each_cell cell {
    puts "== $cell"
    set info [fetsize::char::cell $cell]
    set cdir [file join $::root cells $cell]
    set vpath [file join $cdir $cell.v]
    set libs {}
    foreach corner [fetsize::corners 1] { dict set libs $corner [file join $cdir $cell.$corner.lib] }

    check {[fetsize::read_file $vpath] eq [fetsize::views::verilog $cell $libs]} \
        "$cell.v is the writer's output from the committed Liberty"
    fetsize::views::check_verilog $cell $vpath $libs
    set want [fetsize::views::delays $cell $libs]
    puts "ok: [dict size $want] specify paths equal the Liberty's"

    set work [fetsize::build_dir $cell verilog_cases]
    file delete -force $work
    file mkdir $work
    damage_cases $cell $vpath $libs $work
    if {[fetsize::char::seq $info]} {
        seq_damage_cases $cell $vpath $libs $work
        iverilog_seq_cases $cell $info $vpath $want $work
    } else {
        iverilog_cases $cell $info $vpath $want $work
    }
}
