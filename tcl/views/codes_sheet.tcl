# The codes section of the datasheet of a cell with `when` (a trim cell):
# per code the delay and energy from the Liberty's per-code groups, the
# ring period of the cell and of its kit-built stage (the ring bench's and
# the kit reference's), LSB, DNL, and the period plot.

namespace eval fetsize::views {}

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

# The ring figures the datasheet shows: {cell {corner ..} kit {corner ..}}
# from the ring bench (fetsize::codes::ring: the cell's own, the kit-built
# stage's from its kit reference). A cell with codes and no ring bench is a
# numbered error: the datasheet never shows an estimate in its place.
proc fetsize::views::ring_figures {name libs} {
    if {![::fetsize::codes::has_ring $name]} {
        ::fetsize::fail 0858 "$name: its datasheet's periods come from the ring bench, and it has none (a `bench {kind ring}` entry in cells/$name/$name.tcl)"
    }
    return [::fetsize::codes::ring $name]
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
    set out [lindex [::fetsize::char::outputs $info] 0]
    set cs [dict keys $libs]
    set first [lindex $cs 0]
    set figs [code_figures $name $libs]
    set kit [dict get $ring kit]
    if {![dict exists $info kit_stage] || ![dict size $kit]} {
        ::fetsize::fail 0859 "$name: its datasheet sets the cell's ring beside a ring of kit-built stages: no kit_stage in its info, or no figures of it"
    }
    set stage [join [lmap {k m} [dict get $info kit_stage] {string map {sky130_fd_sc_hd__ {}} $k}] " + "]
    set head "code = [join [lreverse $W] {}] | [join [lmap c $cs {string cat "delay $c r / f ps"}] { | }] | energy $first r / f fJ | [join [lmap c $cs {string cat "period $c ns cell / kit"}] { | }]"
    set L [list "" "## Codes" "" \
        "Code k = [join [lreverse $W] {}] (binary, [lindex $W 0] the LSB). $pin->$out per code at the point above,\
         from the Liberty's per-code timing groups (`when`).[ring_text $info]\
         Kit stage: $stage, extracted R+C from the kit's layout, its TE as [join $W {, }]." "" \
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
proc fetsize::views::ring_text {info} {
    set rg [dict get $info ring]
    return " Ring period: a ring of [dict get $rg start] and [dict get $rg stages] stages at the same code, from the ring bench."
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
# the cell solid, the kit stage dashed; a ring without the cell's periods
# at every corner is an error (no empty or pending plot). With a kit stage,
# two panels: the cell alone (its steps at their own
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
    set cell [dict get $plots cell]
    if {![llength $cell]} { ::fetsize::fail 0858 "$name: no ring periods to plot (the ring bench gave none)" }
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
