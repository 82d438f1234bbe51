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
# {corner {..}}} (fetsize::views::ring_figures), or an estimate from the
# Liberty until the ring bench gives them.
proc fetsize::views::datasheet {name libs {ring ""}} {
    set info [::fetsize::char::cell $name]
    set pt [D datasheet]
    set slew [dict get $pt slew]
    set load [dict get $pt load]
    set src [::fetsize::extract::load_cell $name]
    regexp -line {^#\s*\S+:\s*(.*)$} [::fetsize::read_file $src] -> title
    set width [::fetsize::extract::width $name]
    set h [dict get [::fetsize::tech template] cell_height]
    set W [::fetsize::char::conds $info]
    set ins [dict get $info inputs]
    set L [list "# $name" "" "$title" "" \
        "Function `[dict get $info output] = [dict get $info function]`. Double-height cell, $width x $h um\
         (two 2.72 um rows, own SITE), area [format %.2f [area $name]] um2. Pins on li1:\
         inputs [join $ins {, }][expr {[llength $W] ? " ([join $W {, }] the code, [lindex $W 0] its LSB)" : ""}],\
         output [dict get $info output];\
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
        foreach pin [dict keys [dict get $info arcs]] {
            set f [lib::figures $c $pin $slew $load]
            lappend L [fig_row "**$name** $pin->[dict get $f out]" $corner $f]
        }
        set kl [kit::lib $corner]
        foreach {peer pin} $peers {
            set f [lib::figures [lib::kit_cell $kl $peer] $pin $slew $load]
            lappend L [fig_row "[string map {sky130_fd_sc_hd__ {}} $peer] $pin->[dict get $f out]" $corner $f]
        }
    }
    set apin [lindex [dict keys [dict get $info arcs]] 0]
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
    set pin [lindex [dict keys [dict get $info arcs]] 0]
    return [kit::nearest $info $pin [cap_of $name [dict get $libs $corner] $pin] $corner]
}

# ---------------------------------------------------------------- codes

# Per code of a cell with `when`, at the datasheet point, from the per-code
# timing and internal_power groups: {corner {code {rise fall rise_power
# fall_power}}} in ns and pJ.
proc fetsize::views::code_figures {name libs} {
    set info [::fetsize::char::cell $name]
    set W [::fetsize::char::conds $info]
    set pin [lindex [dict keys [dict get $info when]] 0]
    set pt [D datasheet]
    set out {}
    dict for {corner path} $libs {
        set c [lib::read $path $name]
        foreach code [::fetsize::char::states [llength $W]] {
            set t [lib::timing_of $c $pin [::fetsize::char::cond_sdf $W $code]]
            set pw [lib::power_of [lindex [lib::arc $c $pin] 0] $pin [::fetsize::char::cond_when $W $code]]
            set f {}
            foreach q {cell_rise cell_fall} k {rise fall} {
                dict set f $k [lib::at [lib::table [lib::group $t $q]] [dict get $pt slew] [dict get $pt load]]
            }
            foreach q {rise_power fall_power} {
                dict set f $q [lib::at [lib::table [lib::group $pw $q]] [dict get $pt slew] [dict get $pt load]]
            }
            dict set out $corner $code $f
        }
    }
    return $out
}

# A ring's figures estimated from the Liberty (no wire): the start gate and
# `stages` copies of the cell at the same code (info `ring`; the start
# gate's first arc input in the ring), each
# loaded by the next one's input capacitance, each input slew the last
# stage's output transition (iterated to a fixed point). Period (ns) is the
# sum of every stage's rise and fall delay; energy (pJ per period) the sum
# of their internal energies and C V^2 of each node. Same shape as the ring
# bench's figures: {corner {period {..} lsb x dnl {..} margin "" energy x}}.
proc fetsize::views::ring_estimate {name libs} {
    set info [::fetsize::char::cell $name]
    set W [::fetsize::char::conds $info]
    set pin [lindex [dict keys [dict get $info when]] 0]
    set rg [dict get $info ring]
    set start [dict get $rg start]
    set sp [lindex [dict keys [dict get [::fetsize::char::cell $start] arcs]] 0]
    set out {}
    dict for {corner path} $libs {
        set c [lib::read $path $name]
        set s [lib::read [file join [::fetsize::cell_dir $start] $start.$corner.lib] $start]
        set vdd [::fetsize::spice::corner $corner vdd]
        set cin [lib::attr [lib::group $c pin $pin] capacitance]
        set cs [lib::attr [lib::group $s pin $sp] capacitance]
        set periods {}
        set energy {}
        foreach code [::fetsize::char::states [llength $W]] {
            set t [lib::timing_of $c $pin [::fetsize::char::cond_sdf $W $code]]
            set pw [lib::power_of [lindex [lib::arc $c $pin] 0] $pin [::fetsize::char::cond_when $W $code]]
            # stages: start gate, then the trim stages; each drives the next
            set stages [list [list [lindex [lib::arc $s $sp] 1] [lib::power [lindex [lib::arc $s $sp] 0] $sp] $cin]]
            for {set i 0} {$i < [dict get $rg stages]} {incr i} {
                lappend stages [list $t $pw [expr {$i == [dict get $rg stages] - 1 ? $cs : $cin}]]
            }
            lassign [ring_period $stages [dict get [D datasheet] slew]] p e
            lappend periods $p
            lappend energy [expr {$e + [tcl::mathop::+ {*}[lmap st $stages {lindex $st 2}]] * $vdd * $vdd}]
        }
        dict set out $corner [ring_stats $periods]
        dict set out $corner energy [lindex $energy 0]
    }
    return $out
}

# Period and internal energy of a ring of inverting stages {timing power
# load}: each output rise follows the previous stage's fall, and so on.
proc fetsize::views::ring_period {stages slew} {
    set n [llength $stages]
    set tr [lrepeat $n [list $slew $slew]]    ;# per stage: its rise, fall transition
    for {set it 0} {$it < 20} {incr it} {
        set p 0
        set e 0
        set new {}
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $stages $i] t pw load
            lassign [lindex $tr [expr {($i - 1 + $n) % $n}]] prise pfall
            # an inverting stage rises after its input falls
            set r [lib::at [lib::table [lib::group $t cell_rise]] $pfall $load]
            set f [lib::at [lib::table [lib::group $t cell_fall]] $prise $load]
            lappend new [list [lib::at [lib::table [lib::group $t rise_transition]] $pfall $load] \
                             [lib::at [lib::table [lib::group $t fall_transition]] $prise $load]]
            set p [expr {$p + $r + $f}]
            set e [expr {$e + [lib::at [lib::table [lib::group $pw rise_power]] $pfall $load]
                            + [lib::at [lib::table [lib::group $pw fall_power]] $prise $load]}]
        }
        set tr $new
    }
    return [list $p $e]
}

# LSB (mean step) and DNL (LSB) of periods that fall with the code.
proc fetsize::views::ring_stats {periods} {
    set n [llength $periods]
    set lsb [expr {([lindex $periods 0] - [lindex $periods end]) / double($n - 1)}]
    set dnl {}
    for {set k 0} {$k < $n - 1} {incr k} {
        lappend dnl [expr {([lindex $periods $k] - [lindex $periods $k+1] - $lsb) / $lsb}]
    }
    return [dict create period $periods lsb $lsb dnl $dnl margin ""]
}

# The ring figures the datasheet shows: {cell {corner ..} kit {corner ..}
# estimate 0/1} from the ring bench (fetsize::codes::ring, when present:
# ring cell -> {cell {corner ..} kit {corner ..}}), else the Liberty
# estimate of the cell (when its info has a `ring`) and nothing for the kit
# stage.
proc fetsize::views::ring_figures {name libs} {
    if {[info commands ::fetsize::codes::ring] ne "" && [::fetsize::codes::has_ring $name]} {
        return [dict merge [::fetsize::codes::ring $name] {estimate 0}]
    }
    set est {}
    if {[dict exists [::fetsize::char::cell $name] ring]} { set est [ring_estimate $name $libs] }
    return [dict create cell $est kit {} estimate 1]
}

proc fetsize::views::ns {x} { format %.3f $x }

# The codes section: per code the delay at both corners and the energy at
# the first, the ring period of the cell and of the kit-built stage, and
# their LSB, DNL, energy and area; the period plot beside it.
proc fetsize::views::codes_lines {name libs ring} {
    if {$ring eq ""} { set ring [ring_figures $name $libs] }
    set info [::fetsize::char::cell $name]
    set W [::fetsize::char::conds $info]
    set pin [lindex [dict keys [dict get $info when]] 0]
    set out [dict get $info output]
    set cs [dict keys $libs]
    set first [lindex $cs 0]
    set figs [code_figures $name $libs]
    set kit [dict get $ring kit]
    set est [dict get $ring estimate]
    set stage [expr {[dict exists $info kit_stage]
        ? [join [lmap {k m} [dict get $info kit_stage] {string map {sky130_fd_sc_hd__ {}} $k}] " + "] : ""}]
    set head "code = [join [lreverse $W] {}] | [join [lmap c $cs {string cat "delay $c r / f ps"}] { | }] | energy $first r / f fJ | [join [lmap c $cs {string cat "period $c ns cell / kit"}] { | }]"
    set L [list "" "## Codes" "" \
        "Code k = [join [lreverse $W] {}] (binary, [lindex $W 0] the LSB). $pin->$out per code at the point above,\
         from the Liberty's per-code timing groups (`when`).[ring_text $info $est]\
         Kit stage: $stage, extracted R+C from the kit's layout, its TE as [join $W {, }][expr {[llength $kit] ? "" : " (ring bench pending)"}]." "" \
        "| [join [lrepeat 2 $head] { | }] |" "|[string repeat { --- |} [expr {2 * (2 + 2 * [llength $cs])}]]"]
    set kp [lambda_kit $kit]
    set cells {}
    foreach code [::fetsize::char::states [llength $W]] {
        set c [list "$code = [join [lreverse [::fetsize::char::lsb_bits $code [llength $W]]] {}]"]
        foreach corner $cs {
            set f [dict get $figs $corner $code]
            lappend c "[ps [dict get $f rise]] / [ps [dict get $f fall]]"
        }
        set f [dict get $figs $first $code]
        lappend c "[fj [dict get $f rise_power]] / [fj [dict get $f fall_power]]"
        foreach corner $cs {
            lappend c "[period_of [dict get $ring cell] $corner $code] / [{*}$kp $corner period $code]"
        }
        lappend cells $c
    }
    # two codes a row, k beside k + n/2, to keep the page
    set h [expr {[llength $cells] / 2}]
    for {set k 0} {$k < $h} {incr k} {
        lappend L "| [join [concat [lindex $cells $k] [lindex $cells $k+$h]] { | }] |"
    }
    set parts {}
    foreach {label key fmt} {"LSB ps" lsb ps "DNL max LSB" dnl dnl "margin" margin raw "energy per period fJ" energy fj} {
        lappend parts "$label [join [lmap corner $cs {string cat $corner " " [stat [expr {[dict exists $ring cell $corner] ? [dict get $ring cell $corner] : {}}] $key $fmt] " / " [{*}$kp $corner $key $fmt]}] {, }]"
    }
    set ka [expr {[dict exists $info kit_stage] ? [format %.2f [kit_area $info $first]] : "-"}]
    set area [lib::attr [lib::read [dict get $libs $first] $name] area]
    lappend parts "area um2 [format %.2f $area] / $ka"
    lappend L "" "Cell / kit stage: [join $parts {; }]." \
        "" "!\[period against code\]($name.period.png)"
    return $L
}

# What the ring period column is.
proc fetsize::views::ring_text {info est} {
    if {![dict exists $info ring]} { return " Ring period: the ring bench's (pending)." }
    set rg [dict get $info ring]
    return " Ring period: a ring of [dict get $rg start] and [dict get $rg stages] stages at the same code[expr {$est
        ? "; **ESTIMATE from the Liberty (no wire): the ring bench's figures replace it**" : ", from the ring bench"}]."
}

# The period (ns) of a code in a ring dict's corner, "-" when absent.
proc fetsize::views::period_of {d corner code} {
    if {![dict exists $d $corner period]} { return "-" }
    ns [lindex [dict get $d $corner period] $code]
}

# A figure of a ring dict, formatted; "-" when absent.
proc fetsize::views::stat {d key fmt} {
    if {![dict exists $d $key] || [dict get $d $key] eq ""} { return "-" }
    set v [dict get $d $key]
    switch -- $fmt {
        ps  { return [ps $v] }
        fj  { return [fj $v] }
        dnl { return [format %.2f [tcl::mathfunc::max {*}[lmap x $v { expr {abs($x)} }]]] }
        default { return $v }
    }
}

# The kit stage's ring figures as a command prefix: corner key ?code|fmt?.
proc fetsize::views::lambda_kit {kit} {
    list apply {{kit corner key {x ""}} {
        if {![dict exists $kit $corner $key]} { return "-" }
        if {$key eq "period"} { return [::fetsize::views::ns [lindex [dict get $kit $corner period] $x]] }
        return [::fetsize::views::stat [dict get $kit $corner] $key $x]
    }} $kit
}

proc fetsize::views::kit_area {info corner} {
    set a 0
    foreach {kc map} [dict get $info kit_stage] {
        set a [expr {$a + [lib::attr [lib::kit_cell [kit::lib $corner] $kc] area]}]
    }
    return $a
}

# The period plot (PNG, gnuplot's pngcairo): period against code per corner,
# the cell solid, the kit stage dashed; titled an estimate when it is one.
# With a kit stage, two panels: the cell alone (its steps at their own
# scale) and the cell beside the kit stage.
proc fetsize::views::period_plot {name ring path} {
    set dir [::fetsize::build_dir $name plot]
    file mkdir $dir
    set plots [dict create cell {} kit {}]
    set n 0
    foreach who {cell kit} dash {1 2} {
        dict for {corner d} [dict get $ring $who] {
            if {![dict exists $d period]} continue
            set f [file join $dir $who.$corner.dat]
            set k -1
            ::fetsize::write_file $f "[join [lmap p [dict get $d period] {string cat [incr k] " " $p}] \n]\n"
            set n [llength [dict get $d period]]
            dict lappend plots $who "'$f' using 1:2 with linespoints dashtype $dash lw 2 title '[expr {$who eq "cell" ? $name : "kit stage"}] $corner'"
        }
    }
    set title "$name: ring period against code"
    if {[dict get $ring estimate]} { append title " (ESTIMATE from the Liberty)" }
    if {$n == 0} { append title " (ring figures pending)"; set n 16 }
    set cell [dict get $plots cell]
    if {![llength $cell]} { set cell [list "NaN notitle"] }
    set gp [list "set terminal pngcairo noenhanced size [expr {[llength [dict get $plots kit]] ? 900 : 640}],400 font ',10'" \
                "set output '$path'" "set xlabel 'code'" "set ylabel 'period (ns)'" "set grid" \
                "set xrange \[-0.5:[expr {$n - 0.5}]\]" "set key top right"]
    if {[llength [dict get $plots kit]]} {
        lappend gp "set multiplot layout 1,2 title '$title'" "set title 'the cell'" "plot [join $cell {, }]" \
            "set title 'beside the same stage of kit cells'" "plot [join [concat $cell [dict get $plots kit]] {, }]" \
            "unset multiplot"
    } else {
        lappend gp "set title '$title'" "plot [join $cell {, }]"
    }
    ::fetsize::write_file [file join $dir period.gp] [join $gp \n]
    exec gnuplot [file join $dir period.gp] 2>@1
    return $path
}
