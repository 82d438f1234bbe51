# The tapering study's bench: fe_study_nand4 in three
# variants, each painted, extracted with R and C (tcl/extract.tcl) and
# simulated in one ngspice session per sign-off corner, every arc of the
# cell in that one session: each input rising and falling with the other
# three held high, at a light and an FO4 load, beside the Elmore
# prediction (tcl/elmore.tcl `arc`) of the same arc from the same netlist.
# Sourced by studies/nand4/run.tcl (make study: writes nand4.taper.md) and
# by tests/05_studies/01_taper.tcl (regenerates the figures and holds the
# committed report to them); the report's writer and check are in
# report.tcl beside it. Needs the fetsize package loaded.
#
# The variants, all with the cell's untapered pMOS (wp of its _defaults):
#   untapered  the cell's _defaults: every nMOS w0, 4 x w0 in the stack
#   tapered    the same 4 x w0 shared in the textbook's ratio (Weste &
#              Harris ex. 8.15-8.16: 30, 27, 24, 22 from the rail, read
#              from tests/fixtures/textbook_8_14-16.txt), widest at the
#              rail (A), snapped to the grid, the grid steps the snapping
#              lost or gained given back to A so the total stays 4 x w0
#   loop       as the project's width loop leaves it, started untapered
#              with every width free in its range (the Chosen: line of
#              studies/nand4/fe_study_nand4.tune.md, the loop's report)

namespace eval taper {
    variable cell fe_study_nand4
    variable here [file dirname [file normalize [info script]]]
    variable inputs {A B C D}
    variable variants {untapered tapered loop}
    # Y's edges: fall (the input rises) and rise (the input falls)
    variable edges {fall rise}
    # Loads on Y: light, the tune bench's wire (tech/tune.tcl wire_cap);
    # FO4, four copies of the variant's own cell on the same input pin as
    # the one switched (the other three inputs high), so each input sees
    # four times its own input capacitance (the textbook's h = 4).
    variable loads {light FO4}
    # The input edge starts here, from the DC state of its first level; the
    # run stops this long after it (the slowest arc, ss FO4, is far inside).
    variable t1 0.1e-9
    variable window 1.5e-9
}

proc taper::root {} { return $::fetsize::root }

# The textbook's tapered widths from the rail up (A B C D), from the
# solution's "effective resistance is R/30 + R/27 + R/24 + R/22".
proc taper::ratio {} {
    set t [::fetsize::read_file [file join [root] tests fixtures textbook_8_14-16.txt]]
    set t [string map {\n " "} $t]
    if {![regexp {effective resistance is ((?:R/\d+\s*\+?\s*)+)=} $t -> sum]} {
        error "taper: no tapered stack in tests/fixtures/textbook_8_14-16.txt"
    }
    return [lmap {- w} [regexp -all -inline {R/(\d+)} $sum] { set w }]
}

# The loop's chosen widths, from its report's "Chosen: ..." line.
proc taper::loop_widths {{md ""}} {
    variable here
    variable cell
    if {$md eq ""} { set md [file join $here $cell.tune.md] }
    if {![regexp {\nChosen: ([^(]*) \(score} [::fetsize::read_file $md] -> w]} {
        error "taper: no 'Chosen:' line in $md"
    }
    return [string trim $w]
}

# Widths of each variant: {variant {wa .. wb .. wc .. wd .. wp ..}}.
proc taper::widths {} {
    variable cell
    ::fetsize::extract::load_cell $cell
    set d [::${cell}::_defaults]
    set w0 [dict get $d wa]
    foreach k {wb wc wd} {
        if {[dict get $d $k] != $w0} { error "taper: the cell's _defaults are not untapered ($d)" }
    }
    set r [ratio]
    set sum [tcl::mathop::+ {*}$r]
    set tap [dict create]
    set total 0.0
    foreach k {wa wb wc wd} x $r {
        set w [::fetsize::um [expr {4 * $w0 * $x / $sum}]]
        dict set tap $k $w
        set total [expr {$total + $w}]
    }
    dict set tap wa [::fetsize::um [expr {[dict get $tap wa] + 4 * $w0 - $total}]]
    dict set tap wp [dict get $d wp]
    set out [dict create untapered $d tapered $tap loop [loop_widths]]
    dict for {v w} $out { ::fetsize::extract::params $cell $w }   ;# the cell's _check
    return $out
}

# Paint and extract a variant into dir: {lvs path rc {corner path} area um2}.
proc taper::build {widths dir} {
    variable cell
    set r [::fetsize::extract::all $cell $widths $dir]
    set f [dict get $r shapes frame]
    dict set r area [expr {[dict get $f width] * [dict get $f height]}]
    return $r
}

# The hand CDL with a variant's widths (loop.tcl's cdl_widths map).
proc taper::cdl {widths path} {
    variable cell
    set src [file join [::fetsize::cell_dir $cell] $cell.cdl]
    set full [::fetsize::extract::params $cell $widths]
    ::fetsize::write_file $path [::fetsize::loop::cdl_widths $cell [::fetsize::read_file $src] $full]
    return $path
}

# The pins of the subckt, in order.
proc taper::pins {netlist} {
    variable cell
    foreach line [split [::fetsize::read_file $netlist] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)" $line -> p]} { return $p }
    }
    error "taper: no .subckt $cell in $netlist"
}

# An instance: nets by pin (map), inputs not in map high, supplies by role.
proc taper::inst {name order map} {
    variable cell
    set nets [lmap p $order {
        expr {[dict exists $map $p] ? [dict get $map $p] : $p in {VGND VNB} ? 0 : "vdd"}
    }]
    return "$name [join $nets] $cell\n"
}

# The deck of one corner: per input and edge of Y, one source and two
# drivers on it: one into the light load, one into four copies of the cell
# (on the same input pin). Returns {circuit control}; each delay is echoed
# as FSR <input>_<edge>_<load> (s, 50 % of the input to 50 % of Y).
proc taper::deck {netlist corner} {
    variable inputs
    variable edges
    variable t1
    variable window
    set t [::fetsize::tech tune]
    set vdd [::fetsize::spice::corner $corner vdd]
    set h [expr {$vdd / 2.0}]
    set full [expr {[dict get $t ramp] / 0.6}]   ;# 0-100 % from the 20-80 % ramp
    set t2 [expr {$t1 + $full}]
    set order [pins $netlist]
    set ckt ".include $netlist\nVDD vdd 0 $vdd\n"
    set ctl "tran [dict get $t tstep] [expr {$t1 + $window}]\n"
    foreach in $inputs {
        foreach e $edges {
            set k [string tolower $in][string index $e 0]
            if {$e eq "fall"} {
                append ckt "V$k i$k 0 PWL(0 0 $t1 0 $t2 $vdd)\n"
                set ie rise
            } else {
                append ckt "V$k i$k 0 PWL(0 $vdd $t1 $vdd $t2 0)\n"
                set ie fall
            }
            append ckt [inst XL$k $order [dict create $in i$k Y yl$k]]
            append ckt "CL$k yl$k 0 [dict get $t wire_cap]\n"
            append ckt [inst XF$k $order [dict create $in i$k Y yf$k]]
            for {set j 0} {$j < 4} {incr j} {
                append ckt [inst XF${k}_$j $order [dict create $in yf$k Y yo${k}_$j]]
            }
            foreach ld {light FO4} y [list yl$k yf$k] {
                set m d${k}_[string tolower $ld]
                append ctl "meas tran $m trig v(i$k) val=$h $ie=1 targ v($y) val=$h $e=1\n"
                append ctl "echo FSR ${in}_${e}_$ld \$&$m\n"
            }
        }
    }
    return [list $ckt $ctl]
}

# The Elmore prediction of every arc of a corner's netlist: the input's
# edge with the other inputs high, the light load, or four times the
# input's own net capacitance (elmore::pin_cap) for FO4. {key delay}.
proc taper::elmore {netlist corner} {
    variable cell
    variable inputs
    variable edges
    set wire [dict get [::fetsize::tech tune] wire_cap]
    set out [dict create]
    foreach in $inputs {
        set side [dict create]
        foreach o $inputs { if {$o ne $in} { dict set side $o 1 } }
        set fo4 [expr {4 * [::fetsize::elmore::pin_cap $netlist $cell $corner $in]}]
        foreach e $edges {
            set ie [expr {$e eq "fall" ? "rise" : "fall"}]
            foreach ld {light FO4} c [list $wire $fo4] {
                set r [::fetsize::elmore::arc $netlist $cell $corner $in $ie $side [dict create Y $c]]
                lassign [dict get $r Y] v d
                if {$v != ($e eq "rise")} { error "taper: Elmore gives Y $v after $in $ie" }
                dict set out ${in}_${e}_$ld $d
            }
        }
    }
    return $out
}

# Every figure of the study, each variant built under base/<variant>:
#   {variant {widths W area A dir D lvs L corners {corner {sim {key s}
#   elmore {key s}}}}}, key <input>_<edge of Y>_<load>, delays in s.
# Both corners of a variant simulate at once (two sessions).
proc taper::figures {base} {
    set out [dict create]
    dict for {v w} [widths] {
        set dir [file join $base $v]
        file delete -force $dir
        set b [build $w $dir]
        set jobs {}
        set corners [::fetsize::corners 1]
        foreach corner $corners {
            lassign [deck [dict get $b rc $corner] $corner] ckt ctl
            lappend jobs [list [file join $dir sim] $corner $ckt $ctl taper_$corner]
        }
        set cs [dict create]
        foreach corner $corners r [::fetsize::spice::parallel $jobs] {
            dict set cs $corner [dict create sim $r elmore [elmore [dict get $b rc $corner] $corner]]
        }
        dict set out $v [dict create widths [::fetsize::extract::params [set ::taper::cell] $w] \
                             area [dict get $b area] dir $dir lvs [dict get $b lvs] corners $cs]
    }
    return $out
}

source [file join $taper::here report.tcl]
