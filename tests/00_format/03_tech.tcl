# The project's tech data (tech/*.tcl) against the sign-off spec: template,
# devices, corners with their RC pairs, met1/li1 tracks, the pin-access
# limit, the trim cells' ring bench and code gate, the coarse-step window
# and the code-density step (spec `codes`). A copy with any one value
# nudged must be caught; every numeric one on each side, and each value
# removed or garbled.
source [file join [file dirname [info script]] .. lib.tcl]
# the tech data, with the TDC benches' (tech/tdc.tcl) under `tdc`
proc tech_all {} { set t [fetsize::tech]; dict set t tdc [fetsize::tdc::data]; return $t }
set t [tech_all]

# {path-in-tech path-in-spec} pairs; numbers compare exactly (as decimals).
proc pairs {} {
    set p {
        {template cell_height} {template cell_height}
        {template row_height}  {template row_height}
        {template site_width}  {template site_width}
        {template rail_width}  {template rail_width}
        {template pin_layer}   {template pin_layer}
        {template tap_cell}    {kit tap_cell}
        {rules grid}           {kit manufacturing_grid}
        {tune access_min}      {pin_access min_points_control_pin}
        {codes start}          {codes trim_bench start}
        {codes stages}         {codes trim_bench stages}
        {codes same_code}      {codes trim_bench same_code}
        {codes monotonic}      {codes monotonic}
        {codes dnl_lsb_max}    {codes dnl_lsb_max}
    }
    foreach d {nfet pfet} {
        foreach k {model l w_min} { lappend p [list devices $d $k] [list devices $d $k] }
    }
    foreach layer {li1 met1} {
        foreach k {x_offset x_pitch y_offset y_pitch} {
            lappend p [list template tracks $layer $k] [list tracks $layer $k]
        }
    }
    foreach c [dict keys [spec corners]] {
        foreach k {models temp vdd magic_ext rcx kit_lib phase} {
            lappend p [list corners $c $k] [list corners $c $k]
        }
    }
    return $p
}

proc mismatches {t} {
    set bad {}
    foreach {a b} [pairs] {
        if {![dict exists $t {*}$a]} { lappend bad "$a missing"; continue }
        set x [dict get $t {*}$a]
        set y [spec {*}$b]
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {$x != $y} { lappend bad "$a = $x, spec $y" }
        } elseif {[string is boolean -strict $x] && [string is boolean -strict $y]} {
            if {!$x != !$y} { lappend bad "$a = $x, spec $y" }
        } elseif {$x ne $y} { lappend bad "$a = $x, spec $y" }
    }
    if {[lsort [dict keys [dict get $t corners]]] ne [lsort [dict keys [spec corners]]]} {
        lappend bad "corner names differ from the spec's"
    }
    # the coarse-step window (tcl/line.tcl coverage): the trim's codes
    # fine codes cover a coarse step (at most codes LSB) and the code after
    # them still steps (above codes - 1 LSB)
    set w [spec codes coarse_cover_lsb]
    if {[dict get $t line codes] != [dict get $w at_most]} { lappend bad "{line codes} = [dict get $t line codes], spec codes.coarse_cover_lsb.at_most [dict get $w at_most]" }
    if {[dict get $t line codes] - 1 != [dict get $w above]} { lappend bad "{line codes} - 1 = [expr {[dict get $t line codes] - 1}], spec codes.coarse_cover_lsb.above [dict get $w above]" }
    # the code-density sweep's step, a fraction of the expected bin
    if {[dict get $t tdc step_frac] > [spec codes density_step_frac_max]} {
        lappend bad "{tdc step_frac} = [dict get $t tdc step_frac], over spec codes.density_step_frac_max [spec codes density_step_frac_max]"
    }
    set s [spec template site_name_prefix]
    if {![string match $s* [dict get $t template site_name]]} { lappend bad "site name lacks $s" }
    return $bad
}

set bad [mismatches $t]
check {$bad eq ""} "tech data equals spec.yaml in [expr {[llength [pairs]] / 2}] values"
foreach {path v} {
    {corners ss_100C_1v60 magic_ext} ngspice()
    {corners tt_025C_1v80 rcx} max
    {corners tt_025C_1v80 vdd} 1.81
    {corners ss_100C_1v60 temp} 101
    {devices nfet w_min} 0.355
    {template cell_height} 5.445
    {template tracks met1 y_pitch} 0.345
    {tune access_min} 1
    {codes start} fe_dcdlnand_1
    {codes stages} 6
    {codes same_code} false
    {codes monotonic} weak
    {codes dnl_lsb_max} 0.505
    {line codes} 17
    {line codes} 15
    {tdc step_frac} 0.101
} {
    set bad [mismatches [dict set t {*}$path $v]]
    check {[llength $bad] >= 1} "caught: $path nudged to $v ([lindex $bad 0])"
    set t [tech_all]
}
# every numeric value of the pairs one step of its last digit below and
# above the spec's: each side caught; the value removed, or garbled into a
# word, caught too
proc last_step {x} {
    set d [expr {[string first . $x] < 0 ? 0 : [string length $x] - [string first . $x] - 1}]
    list $d [expr {10.0 ** -$d}]
}
set n 0
foreach {a b} [pairs] {
    set x [dict get $t {*}$a]
    if {![string is double -strict $x] || [string is boolean -strict $x]} continue
    lassign [last_step $x] d step
    foreach v [list [format %.*f $d [expr {$x - $step}]] [format %.*f $d [expr {$x + $step}]]] {
        set bad [mismatches [dict set t {*}$a $v]]
        if {![llength $bad]} { error "not caught: $a nudged from $x to $v" }
        set t [tech_all]
    }
    incr n
}
check {$n >= 20} "caught: each of $n numeric values one step of its last digit below and above the spec's"
foreach {a b} [pairs] {
    set bad [mismatches [dict unset t {*}$a]]
    if {![llength $bad]} { error "not caught: $a removed" }
    set t [tech_all]
    set bad [mismatches [dict set t {*}$a garbled]]
    if {![llength $bad]} { error "not caught: $a garbled" }
    set t [tech_all]
}
check 1 "caught: each of [expr {[llength [pairs]] / 2}] values removed, and garbled into a word"
# the density step at exactly the spec's limit passes
check {![llength [mismatches [dict set t tdc step_frac [spec codes density_step_frac_max]]]]} "tdc step_frac at exactly spec's density_step_frac_max passes"
set t [tech_all]
