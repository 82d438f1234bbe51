# The one-page datasheet of a cell with several outputs (info `timing`):
# a function per output, the headline unit delay, the devices by gate, a
# row per timing group at the datasheet point, and the cell beside its kit
# peers and the kit cells of each output's function by delay per area and
# energy per ps of delay (the kit's own Liberty). The single-output sheet
# is fetsize::views::datasheet (tcl/views/datasheet.tcl).

namespace eval fetsize::views {}

# The groups whose delays add up to the unit delay: of the `when`s shared
# by one group to each output, the one (if only one) such; {} else. For a
# delay-line unit (FO = IN & S, RO = S ? RI : IN) that is IN->FO and
# RI->RO at S: the edge goes on, and comes back.
proc fetsize::views::unit_groups {info} {
    set outs [dict get $info output]
    set by {}
    foreach g [::fetsize::char::timing $info] {
        if {[dict get $g default] || [dict get $g when] eq ""} continue
        dict lappend by [dict get $g when] $g
    }
    set found {}
    dict for {w gs} $by {
        if {[lsort [lmap g $gs {dict get $g to}]] eq [lsort $outs]} { lappend found $gs }
    }
    if {[llength $found] != 1} { return {} }
    # in output order
    set gs [lindex $found 0]
    return [lmap o $outs { lindex [to_output $gs $o] 0 }]
}

# The groups of gs to output o.
proc fetsize::views::to_output {gs o} {
    lmap g $gs { if {[dict get $g to] ne $o} continue; set g }
}

# Figures of the unit at a corner's Liberty cell c, at (slew, load): per
# input edge {rise fall} of the first group's input, the summed delay (the
# edge that leaves one output comes back as the same edge on the next
# group's input) and supply energy (internal + C_load VDD^2 / 2 per output
# switched): {rise {d e} fall {d e}} in ns and pJ.
proc fetsize::views::unit_figures {c gs slew load vdd} {
    set out {}
    foreach e0 {rise fall} {
        set e $e0
        set d 0
        set en 0
        foreach g $gs {
            set f [lib::figures $c [dict get $g from] $slew $load [dict get $g to] [dict get $g when]]
            if {[dict get $g sense] eq "negative_unate"} { set e [expr {$e eq "rise" ? "fall" : "rise"}] }
            set d [expr {$d + [dict get $f cell_$e]}]
            set en [expr {$en + [dict get $f ${e}_power] + $load * $vdd * $vdd / 2.0}]
        }
        dict set out $e0 [list $d $en]
    }
    return $out
}

# Devices grouped by gate net (inner nets as one), per type the width(s)
# per finger with their counts: rows | gate | nfet | pfet | L |.
proc fetsize::views::device_gates {name} {
    set grp [dict create]
    foreach d [devices $name] {
        set g [dict get $d gate]
        if {[regexp {^a_\d+_\d+#?$} $g]} { set g "(inner)" }
        dict set grp $g [dict get $d type] [::fetsize::um [dict get $d w]] \
            [expr {[dict exists $grp $g [dict get $d type] [::fetsize::um [dict get $d w]]]
                   ? [dict get $grp $g [dict get $d type] [::fetsize::um [dict get $d w]]] + 1 : 1}]
        set l [dict get $d l]
    }
    set L {}
    foreach g [lsort -dictionary [dict keys $grp]] {
        set cols [lmap t {nfet pfet} {
            if {![dict exists $grp $g $t]} { string cat - } else {
                join [lmap w [lsort -real [dict keys [dict get $grp $g $t]]] { string cat $w " x" [dict get $grp $g $t $w] }] ", "
            }
        }]
        lappend L "| $g | [join $cols { | }] | $l |"
    }
    return $L
}

# The kit cells beside a cell with several outputs: its peers, then per
# output the kit cell of that output's function whose input capacitance,
# on the pin in place of the output's first group's input, is nearest:
# {kit_cell pin label ...}.
proc fetsize::views::kit_beside {name info libs} {
    set corner [lindex [dict keys $libs] 0]
    set out {}
    foreach {peer pin} [dict get $info peers] { lappend out $peer $pin peer }
    set gs [::fetsize::char::timing $info]
    foreach {o f} [::fetsize::char::outputs $info] {
        set pin [dict get [lindex [to_output $gs $o] 0] from]
        lassign [kit::nearest [dict create function $f] $pin [cap_of $name [dict get $libs $corner] $pin] $corner] k kp
        if {$k ni [lmap {a - -} $out {set a}]} { lappend out $k $kp "$o = $f" }
    }
    return $out
}

proc fetsize::views::ratios {d e a} {
    list [format %.2f [expr {$d * 1000.0 / $a}]] [format %.3f [expr {$e / $d}]]
}

proc fetsize::views::datasheet_multi {name libs} {
    set info [::fetsize::char::cell $name]
    set pt [D datasheet]
    set slew [dict get $pt slew]
    set load [dict get $pt load]
    set src [::fetsize::extract::load_cell $name]
    set title [title_of $src]
    set width [::fetsize::extract::width $name]
    set h [dict get [::fetsize::tech template] cell_height]
    set fs [::fetsize::char::outputs $info]
    set first [lindex [dict keys $libs] 0]
    set gs [::fetsize::char::timing $info]
    set ug [unit_groups $info]
    set area [area $name]
    set L [list "# $name" "" "$title" ""]
    set uf {}
    if {[llength $ug]} {
        set path [join [lmap g $ug {string cat [dict get $g from] -> [dict get $g to]}] " + "]
        set parts {}
        dict for {corner lib} $libs {
            set vdd [::fetsize::spice::corner $corner vdd]
            dict set uf $corner [unit_figures [lib::read $lib $name] $ug $slew $load $vdd]
            lappend parts "[ps [lindex [dict get $uf $corner rise] 0]] / [ps [lindex [dict get $uf $corner fall] 0]] ps at $corner"
        }
        set at [join [lmap {p b} [::fetsize::char::literals [dict get [lindex $ug 0] when] unit] {string cat "$p = $b"}] ", "]
        lappend L "**Unit delay $path at $at, rise / fall: [join $parts {, }]**\
            (input transition [expr {$slew * 1000}] ps, load [expr {$load * 1000}] fF on each output)." ""
    }
    lappend L "Functions [join [lmap {o f} $fs {string cat "`$o = $f`"}] {, }]. Double-height cell, $width x $h um\
         (two 2.72 um rows, own SITE), area [format %.2f $area] um2. Pins on li1:\
         inputs [join [dict get $info inputs] {, }], outputs [join [dict get $info output] {, }];\
         VPWR (middle rail), VGND (both outer rails), VPB (n-well), VNB (p-well)." "" \
        "## Devices" "" \
        "Devices of the extracted layout by gate net (unlabelled inner nets as one): W per finger (um)\
         with its count of fingers, per type." "" \
        "| gate | nfet W x fingers | pfet W x fingers | L |" "| --- | --- | --- | --- |" {*}[device_gates $name]
    set sim [lmap g $gs { if {[dict get $g default]} continue; set g }]
    lappend L "" "## Timing, energy, leakage" "" \
        "At input transition [expr {$slew * 1000}] ps (20-80) and load [expr {$load * 1000}] fF, bilinear in this cell's\
         Liberty (ngspice on the R+C extracted layout). A row per timing group, its `when` in brackets (its side\
         inputs held so; the other output unloaded). Delay 50-50 %, transition 20-80 %, energy Liberty\
         internal energy per output transition (the whole cell's: an edge that switches both outputs\
         counts in both). C in is the group's input pin's, leakage the mean over input states. For STA with\
         the condition unknown each pin pair has a group without `when` too: the slowest group's tables\
         ([join [lmap g $gs {if {[dict get $g sense] ne "non_unate"} continue; string cat [dict get $g from] -> [dict get $g to]}] {, }] non_unate: each entry the largest of its groups')." "" \
        "| cell / arc | corner | delay rise / fall ps | transition rise / fall ps | energy rise / fall fJ | C in fF | leakage pW | area um2 |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach corner [dict keys $libs] {
        set c [lib::read [dict get $libs $corner] $name]
        foreach g $sim {
            set f [lib::figures $c [dict get $g from] $slew $load [dict get $g to] [dict get $g when]]
            lappend L [fig_row "**$name** [dict get $g from]->[dict get $g to] ([dict get $g when])" $corner $f]
        }
    }
    lappend L {*}[beside_lines $name $info $libs $ug $uf $area]
    lappend L "Written by `tclsh tcl/main.tcl views -cell $name` from $name.<corner>.lib; do not edit."
    return "[join $L \n]\n"
}

# The table of the cell beside the kit: the unit and each kit cell's arc,
# per corner: delay, supply energy, area, delay per um2, energy per ps.
proc fetsize::views::beside_lines {name info libs ug uf area} {
    set pt [D datasheet]
    set slew [dict get $pt slew]
    set load [dict get $pt load]
    set kits [kit_beside $name $info $libs]
    set names [lmap {k p l} $kits { string map {sky130_fd_sc_hd__ {}} $k }]
    set L [list "" "## Beside the kit" "" \
        "Delay (mean of rise and fall) per um2 of area and supply energy per ps of delay, at the point\
         above; energy is Liberty internal energy + C_load VDD^2 / 2 for each output the edge switches, the\
         mean of the two edges. Kit cells from the kit's Liberty at the same corner (single-height area as the kit states):\
         peers [join [lmap {k p l} $kits {if {$l ne "peer"} continue; string map {sky130_fd_sc_hd__ {}} $k}] {, }];\
         of each output's function the kit cell whose input capacitance is nearest this cell's\
         ([join [lmap {k p l} $kits {if {$l eq "peer"} continue; string cat [string map {sky130_fd_sc_hd__ {}} $k] " for " $l}] {; }])." "" \
        "| cell / path | corner | delay rise / fall ps | energy rise / fall fJ | area um2 | delay per area ps/um2 | energy per delay fJ/ps |" \
        "| --- | --- | --- | --- | --- | --- | --- |"]
    foreach corner [dict keys $libs] {
        set vdd [::fetsize::spice::corner $corner vdd]
        if {[llength $ug]} {
            lassign [dict get $uf $corner rise] dr er
            lassign [dict get $uf $corner fall] df ef
            lassign [ratios [expr {($dr + $df) / 2}] [expr {($er + $ef) / 2}] $area] dpa epd
            lappend L "| **$name** [join [lmap g $ug {string cat [dict get $g from] -> [dict get $g to]}] { + }] | $corner | [ps $dr] / [ps $df] | [fj $er] / [fj $ef] | [format %.2f $area] | $dpa | $epd |"
        }
        set kl [kit::lib $corner]
        foreach {k pin l} $kits {
            set f [lib::figures [lib::kit_cell $kl $k] $pin $slew $load]
            set half [expr {$load * $vdd * $vdd / 2.0}]
            set er [expr {[dict get $f rise_power] + $half}]
            set ef [expr {[dict get $f fall_power] + $half}]
            set d [expr {([dict get $f cell_rise] + [dict get $f cell_fall]) / 2}]
            lassign [ratios $d [expr {($er + $ef) / 2}] [dict get $f area]] dpa epd
            lappend L "| [string map {sky130_fd_sc_hd__ {}} $k] $pin->[dict get $f out] | $corner | [ps [dict get $f cell_rise]] / [ps [dict get $f cell_fall]] | [fj $er] / [fj $ef] | [format %.2f [dict get $f area]] | $dpa | $epd |"
        }
    }
    lappend L ""
    return $L
}
