# The same function built from kit cells (info `kit_stage`), for the
# datasheet and the ring bench: each kit cell extracted R+C by Magic from a
# copy of the kit's own layout in build/, per corner extract style; the
# stage subcircuit has the cell's pins (inputs, output, pg pins); its area
# is the sum of the kit cells'. In ngspice (tt) the stage inverts A at each
# code tried and its delay falls as the code grows (the TE pins are wired
# to the right weights). A map naming a pin the cell lacks is refused. Runs
# on every cell with a kit_stage, or on the synthetic trim stage
# (tests/cases/trim_info.tcl) while no cell has one.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests views.tcl]
source [file join $::root tests cases trim_info.tcl]

set subjects {}
foreach c [cells_with kit_stage] { lappend subjects $c [fetsize::char::cell $c] }
if {![llength $subjects]} { set subjects [list fe_dcotrim4_1 $trim_info] }

foreach {name info} $subjects {
    puts "== $name"
    set W [fetsize::char::conds $info]
    set want_area 0
    foreach {kc map} [dict get $info kit_stage] {
        set want_area [expr {$want_area + [fetsize::views::lib::attr [fetsize::views::lib::kit_cell [fetsize::views::kit::lib tt_025C_1v80] $kc] area]}]
    }
    foreach corner [fetsize::corners 1] {
        set st [fetsize::views::kit::stage $name $corner $info]
        set path [dict get $st path]
        check {[string match "[fetsize::build_dir]*" $path]} "$corner: stage netlist in build/ ([file tail $path])"
        set ports [fetsize::char::ports $path [dict get $st subckt]]
        check {$ports eq [concat [dict get $info inputs] [dict get $info output] VGND VNB VPB VPWR]} "$corner: [dict get $st subckt] ports $ports"
        set text [fetsize::read_file $path]
        set body [string range $text [string first ".subckt [dict get $st subckt] " $text] end]
        set nx [regexp -all -line {^X\d+ } $body]
        set nrc [regexp -all -line {^[RC]\S* } $text]
        check {$nx == [llength [dict get $info kit_stage]] / 2} "$corner: $nx kit cell instances, $nrc R and C in their extracted netlists"
        check {abs([dict get $st area] - $want_area) < 1e-9} "$corner: area [format %.2f [dict get $st area]] um2 = the kit cells' sum"
        foreach {kc map} [dict get $info kit_stage] {
            set mag [file join [fetsize::build_dir kit $kc $corner] $kc.mag]
            check {[file exists $mag]} "$corner: $kc extracted from a copy of the kit's layout in build/"
        }
    }
    # ngspice: a rising and a falling A per code, every code in one deck
    set st [fetsize::views::kit::stage $name tt_025C_1v80 $info]
    set codes [list 0 [expr {(1 << [llength $W]) / 2}] [expr {(1 << [llength $W]) - 1}]]
    set lines [list ".include [dict get $st path]" "VDD vdd 0 1.8" ".options klu" \
        "VA a 0 PULSE(0 1.8 0.1n 50p 50p 2n 4n)"]
    foreach code $codes {
        set nets [list a]
        foreach p $W b [fetsize::char::lsb_bits $code [llength $W]] { lappend nets [expr {$b ? "vdd" : "0"}] }
        lappend lines "X$code [join $nets] y$code 0 0 vdd vdd [dict get $st subckt]" "C$code y$code 0 5f"
    }
    set ctl [list "tran 2p 4.2n"]
    foreach code $codes {
        lappend ctl "meas tran f$code trig v(a) val=0.9 rise=1 targ v(y$code) val=0.9 fall=1" \
            "meas tran r$code trig v(a) val=0.9 fall=1 targ v(y$code) val=0.9 rise=1" \
            "meas tran lo$code find v(y$code) at=2n" "meas tran hi$code find v(y$code) at=4.1n"
        foreach m {f r lo hi} { lappend ctl "echo FSR $m$code \$&$m$code" }
    }
    set r [fetsize::spice::run [fetsize::run_dir $name kit_stage] tt_025C_1v80 [join $lines \n] [join $ctl \n] stage]
    set prev ""
    foreach code $codes {
        check {[dict get $r lo$code] < 0.05 && [dict get $r hi$code] > 1.75} "code $code: Y = !A ([format %.3f [dict get $r lo$code]] V with A high, [format %.3f [dict get $r hi$code]] V low)"
        set d [expr {([dict get $r f$code] + [dict get $r r$code]) / 2 * 1e12}]
        if {$prev ne ""} { check {$d < $prev} "code $code: mean delay [format %.1f $d] ps, below the code before ([format %.1f $prev] ps)" }
        set prev $d
    }
    # a map naming a pin the cell lacks
    set bad [dict replace $info kit_stage [string map {"TE T3" "TE T9"} [dict get $info kit_stage]]]
    must_fail {FE-0473:*T9*} [list fetsize::views::kit::stage $name tt_025C_1v80 $bad] "a kit_stage wiring TE to T9, not a pin of $name"
}
