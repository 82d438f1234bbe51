# The one-page datasheet of a cell: devices of the extracted layout, the
# Liberty's figures at one point beside the kit peers'.

namespace eval fetsize::views {}

# Devices of the extracted layout (build/<cell>/ext_lvs/<cell>.ext): type,
# gate, terminals, W and L (um) and row.
proc fetsize::views::devices {name} {
    set ext [::fetsize::build_dir $name ext_lvs $name.ext]
    if {![file exists $ext]} { ::fetsize::extract::all $name }
    set text [::fetsize::read_file $ext]
    regexp -line {^scale \S+ \S+ (\S+)} $text -> ls
    set unit [expr {$ls / 1e8}]    ;# um per unit (lscale: 500000 for 0.005 um)
    set rowh [dict get [::fetsize::tech template] row_height]
    set out {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} continue
        set f [regexp -all -inline {"[^"]*"|\S+} $line]
        set model [lindex $f 2]
        regexp {w=(\d+)} $line -> w
        regexp {l=(\d+)} $line -> l
        # after the box, l and w: "bulk" "gate" len 0 "term" len area "term" len area
        set q [lmap x [lrange $f 9 end] { string trim $x \" }]
        lappend out [dict create model $model type [expr {[string match *pfet* $model] ? "pfet" : "nfet"}] \
            gate [lindex $q 1] terms [list [lindex $q 4] [lindex $q 7]] \
            w [expr {$w * $unit}] l [expr {$l * $unit}] \
            row [expr {[lindex $f 4] * $unit < $rowh ? "bottom" : "top"}]]
    }
    return $out
}

proc fetsize::views::ps {x} { format %.1f [expr {$x * 1000.0}] }
proc fetsize::views::ff {x} { format %.2f [expr {$x * 1000.0}] }
proc fetsize::views::fj {x} { format %.2f [expr {$x * 1000.0}] }

# Device rows of the datasheet: parallel fingers grouped by type, gate and
# terminals; with `widths` in the info the W is the cell's _defaults key,
# checked against the layout, else the layout's (several widths each with
# its count of fingers: "0.42 x9, 0.46 x4"). Returns {rows split}, split 1
# when every group is one finger per row.
proc fetsize::views::device_rows {name} {
    set info [::fetsize::char::cell $name]
    set w [::fetsize::extract::params $name]
    set keyed [dict exists $info widths]
    set grp [dict create]
    foreach d [devices $name] {
        set net [lmap t [dict get $d terms] {
            expr {[regexp {^a_\d+_\d+#?$} $t] ? "(inner)" : $t}
        }]
        set g [dict get $d gate]
        if {[regexp {^a_\d+_\d+#?$} $g]} { set g "(inner)" }
        dict lappend grp [list [dict get $d type] $g [lsort $net]] $d
    }
    set L {}
    set split 1
    dict for {k ds} $grp {
        lassign $k type gate net
        set rows [dict create bottom 0 top 0]
        if {$keyed} {
            set key [dict get $info widths $type]
            set wd [dict get $w $key]
            foreach d $ds {
                if {abs([dict get $d w] - $wd) > 1e-6} {
                    ::fetsize::fail 0461 "$name: layout $type W [dict get $d w] differs from _defaults $key $wd (stale build?)"
                }
            }
            set wtext "$wd ($key)"
        } else {
            # one width, or each width with its count of fingers
            set ws [dict create]
            foreach d $ds { dict incr ws [::fetsize::um [dict get $d w]] }
            set wtext [expr {[dict size $ws] == 1 ? [lindex [dict keys $ws] 0]
                : [join [lmap w [lsort -real [dict keys $ws]] { string cat $w " x" [dict get $ws $w] }] ", "]}]
        }
        foreach d $ds { dict incr rows [dict get $d row] }
        if {[dict get $rows bottom] != 1 || [dict get $rows top] != 1} { set split 0 }
        lappend L "| $type | $gate | [join $net {, }] | $wtext | [dict get [lindex $ds 0] l] | [dict get $rows bottom] | [dict get $rows top] |"
    }
    return [list $L $split]
}

# One figures row of the datasheet table.
proc fetsize::views::fig_row {label corner f} {
    set o [dict get $f out]
    return "| $label | $corner | [ps [dict get $f cell_rise]] / [ps [dict get $f cell_fall]] | [ps [dict get $f rise_transition]] / [ps [dict get $f fall_transition]] | [fj [dict get $f rise_power]] / [fj [dict get $f fall_power]] | [ff [dict get $f cap]] | [format %.1f [expr {[dict get $f leakage] * 1000.0}]] | [format %.2f [dict get $f area]] |"
}

# The one-page datasheet: from the cell's Liberty (libs: corner -> path),
# the kit peers' Liberty at the same point (with the kit cell of the same
# function whose input capacitance is nearest), the layout's devices; for a
# cell with `when`, its codes (views::codes_lines) with the ring figures
# ring = {cell {corner {period {..} lsb x dnl {..} margin x energy x}} kit
# {corner {..}}} (fetsize::views::ring_figures).
proc fetsize::views::datasheet {name libs {ring ""}} {
    set info [::fetsize::char::cell $name]
    if {[dict exists $info ff]} { return [datasheet_tdc $name $libs] }
    if {[::fetsize::char::multi $info]} { return [datasheet_multi $name $libs] }
    set pt [D datasheet]
    set slew [dict get $pt slew]
    set load [dict get $pt load]
    set src [::fetsize::extract::load_cell $name]
    set title [title_of $src]
    set width [::fetsize::extract::width $name]
    set h [dict get [::fetsize::tech template] cell_height]
    set W [::fetsize::char::conds $info]
    set ins [dict get $info inputs]
    lassign [::fetsize::char::outputs $info] out f
    set L [list "# $name" "" "$title" "" \
        "Function `$out = $f`. Double-height cell, $width x $h um\
         (two 2.72 um rows, own SITE), area [format %.2f [area $name]] um2. Pins on li1:\
         inputs [join $ins {, }][expr {[llength $W] ? " ([join $W {, }] the code, [lindex $W 0] its LSB)" : ""}],\
         output $out;\
         VPWR (middle rail), VGND (both outer rails), VPB (n-well), VNB (p-well)." "" \
        "## Devices" ""]
    lassign [device_rows $name] rows split
    lappend L "Devices of the extracted layout, grouped by type, gate and terminals, with their\
        parallel fingers counted per row; W per finger [expr {[dict exists $info widths]
        ? "from the cell's `_defaults` (equal to the layout's)" : "as the layout's (several: each with its count)"}], L in um.[expr {$split ? " Every device is two fingers, one in each row." : ""}]" "" \
        "| type | gate | terminals | W per finger um | L | bottom row | top row |" \
        "| --- | --- | --- | --- | --- | --- | --- |" {*}$rows
    lappend L "" "## Timing, energy, leakage" "" \
        "At input transition [expr {$slew * 1000}] ps (20-80) and load [expr {$load * 1000}] fF, bilinear in the\
         Liberty tables (this cell: its own Liberty from ngspice on the R+C extracted layout;\
         kit peers: the kit's Liberty). Delay 50-50 %, transition 20-80 %. Energy is Liberty\
         internal energy per output transition (supply energy minus C_load V^2/2), so falls can be\
         negative. Leakage is the mean over input states.[expr {[llength $W] ? " This cell's row is its default arc (the slowest code); every code is below." : ""}]" "" \
        "| cell / arc | corner | delay rise / fall ps | transition rise / fall ps | energy rise / fall fJ | C in fF | leakage pW | area um2 |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- |"
    lassign [nearest $name $libs] near npin ncap
    set peers [dict get $info peers]
    if {![dict exists $peers $near]} { lappend peers $near $npin }
    foreach corner [dict keys $libs] {
        set c [lib::read [dict get $libs $corner] $name]
        foreach pin [::fetsize::char::arc_pins $info] {
            set f [lib::figures $c $pin $slew $load]
            lappend L [fig_row "**$name** $pin->[dict get $f out]" $corner $f]
        }
        set kl [kit::lib $corner]
        foreach {peer pin} $peers {
            set f [lib::figures [lib::kit_cell $kl $peer] $pin $slew $load]
            lappend L [fig_row "[string map {sky130_fd_sc_hd__ {}} $peer] $pin->[dict get $f out]" $corner $f]
        }
    }
    set apin [lindex [::fetsize::char::arc_pins $info] 0]
    set first [lindex [dict keys $libs] 0]
    lappend L "" "Kit peers are sky130_fd_sc_hd cells ([join [dict keys $peers] {, }])\
        read from \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib at the same corner; their\
        single-height area is as the kit states. Of the kit cells with this function,\
        [string map {sky130_fd_sc_hd__ {}} $near] (its $npin [ff $ncap] fF) has the input capacitance\
        nearest this cell's $apin ([ff [cap_of $name [dict get $libs $first] $apin]] fF, $first)."
    if {[llength $W]} { lappend L {*}[codes_lines $name $libs $ring] }
    lappend L "Written by `tclsh tcl/main.tcl views -cell $name` from $name.<corner>.lib; do not edit."
    return "[join $L \n]\n"
}

# The title of a cell: the first sentence of its generator's header
# comment ("# <cell>: title ..." up to the line that ends it with ".").
proc fetsize::views::title_of {src} {
    set L {}
    foreach line [split [::fetsize::read_file $src] \n] {
        if {![regexp {^#\s*(.*)$} $line -> t] || $t eq ""} break
        if {![llength $L]} { regsub {^\S+:\s*} $t "" t }
        lappend L $t
        if {[string index $t end] eq "."} break
    }
    return [join $L " "]
}

# The input capacitance (pF) of pin in a Liberty file.
proc fetsize::views::cap_of {name lib pin} {
    lib::attr [lib::group [lib::read $lib $name] pin $pin] capacitance
}

# The kit cell of the cell's function whose input capacitance, on the pin
# in place of the cell's first arc input, is nearest that pin's in the first
# corner's Liberty: {kit_cell pin cap}.
proc fetsize::views::nearest {name libs} {
    set info [::fetsize::char::cell $name]
    set corner [lindex [dict keys $libs] 0]
    set pin [lindex [::fetsize::char::arc_pins $info] 0]
    return [kit::nearest $info $pin [cap_of $name [dict get $libs $corner] $pin] $corner]
}

