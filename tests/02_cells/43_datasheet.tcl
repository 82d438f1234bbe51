# Each cell's one-page datasheet: it is what the writer makes from the
# committed Liberty, the kit's Liberty and the rebuilt layout; it fits a
# page; it sets the cell beside its kit peers and beside the kit cell of the
# same function whose input capacitance is nearest, which must be one of
# the peers its info names; every delay and transition in its table (the
# cell's arcs and the kit peers', at tt and ss) is what OpenSTA computes
# from the same Liberty files at the datasheet point, to the 0.1 ps
# printed. A copy with one figure changed by 0.2 ps, and by one printed
# step (0.1 ps) up and down, garbled into a word or left out, is caught by
# the same compare. For a cell with `when`: every code's delay is
# OpenSTA's with the code set by case analysis, and the period plot is a
# PNG beside it. For a cell with several outputs (info `timing`): each
# timing group's row has OpenSTA's delay with the pins of its `when` set
# by case analysis and the slew of that group's arc (report_dcalc); the
# kit cells beside it (its
# peers, each output's function's nearest) have OpenSTA's delays; the unit
# delay (headline and table) is the sum of its groups' delays in OpenSTA,
# its delay per area and energy per delay follow from the figures.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests views.tcl]

set pt [fetsize::char::data datasheet]

# Rows of the timing table: {label corner {delay r f} {transition r f}} in ps.
proc rows {text} {
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[string match "| cell / arc *" $line]} { set in 1; continue }
        if {$in && ![string match |* $line]} break
        set f [lmap x [split [string trim $line |] |] { string trim $x }]
        if {[llength $f] != 8 || ![regexp {^(\S+)_\d+C_\d+v\d+$} [lindex $f 1]]} continue
        lappend out [list [string map {** {}} [lindex $f 0]] [lindex $f 1] \
                         [lmap x [split [lindex $f 2] /] {string trim $x}] \
                         [lmap x [split [lindex $f 3] /] {string trim $x}]]
    }
    return $out
}

# Codes of the codes table (two a row): {code {corner {rise fall}} ...} in ps.
proc code_rows {text corners} {
    set out {}
    set in 0
    set n [expr {2 + 2 * [llength $corners]}]
    foreach line [split $text \n] {
        if {[string match "| code *" $line]} { set in 1; continue }
        if {!$in || ![regexp {^\| \d+ = [01]+ \|} $line]} continue
        set f [lmap x [split [string trim $line |] |] { string trim $x }]
        for {set i 0} {$i < [llength $f]} {incr i $n} {
            set code [lindex [lindex $f $i] 0]
            foreach corner $corners j [lsearch -all $corners *] {
                dict set out $code $corner [lmap x [split [lindex $f [expr {$i + 1 + $j}]] /] {string trim $x}]
            }
        }
    }
    return $out
}

# OpenSTA's delays and slews at the point for every arc of the table:
# {label {rise {d s} fall {d s}}} per corner; the cell's arcs with `when`
# with the code free (the slowest) by report_checks, the rest by
# report_dcalc; and per code {code {rise d fall d}} under case analysis.
proc sta_figures {cell corner peers} {
    set info [fetsize::char::cell $cell]
    set W [fetsize::char::conds $info]
    set kit [fetsize::views::kit::lib $corner]
    # a cell with several outputs is timed by sta_run: here its kit cells only
    set multi [fetsize::char::multi $info]
    set insts [expr {$multi ? [list - u0 {} {}] : [list $cell u0 [dict get $info inputs] [dict get $info output]]}]
    set k 0
    foreach {peer pin} $peers {
        set c [fetsize::views::lib::kit_cell $kit $peer]
        set ins [lmap p [fetsize::views::lib::groups $c pin] {
            if {[fetsize::views::lib::attr $p direction] ne "input"} continue
            lindex $p 2 0
        }]
        set out [lindex [fetsize::views::lib::arc $c $pin] 0 2 0]
        # the datasheet's load is the tables' total output capacitance: an
        # output pin's own capacitance (a tristate's Z) counts in it
        dict set pincap u[incr k]_$out [fetsize::views::lib::attr [fetsize::views::lib::group $c pin $out] capacitance 0]
        lappend insts $peer u$k $ins $out
    }
    set ports {}
    set body ""
    foreach {c u ins out} $insts {
        if {$c eq "-"} continue
        set conns [lmap p [concat $ins $out] { string cat ".$p\(${u}_$p\)" }]
        lappend ports {*}[lmap p [concat $ins $out] { string cat ${u}_$p }]
        append body "  input [join [lmap p $ins {string cat ${u}_$p}] {, }];\n  output ${u}_$out;\n  $c $u ([join $conns {, }]);\n"
    }
    set v [file join $::work top_$corner.v]
    fetsize::write_file $v "module top ([join $ports {, }]);\n$body\nendmodule\n"
    set s "read_liberty $kit\n[expr {$multi ? "" : "read_liberty [dict get $::libs $corner]\n"}]read_verilog $v\nlink_design top\n"
    append s "set_input_transition [dict get $::pt slew] \[all_inputs\]\nset_load [dict get $::pt load] \[all_outputs\]\n"
    foreach {port c} [expr {[info exists pincap] ? $pincap : {}}] {
        append s "set_load [expr {[dict get $::pt load] - $c}] \[get_ports $port\]\n"
    }
    set out0 [dict get $info output]
    foreach pin [expr {$multi ? {} : [fetsize::char::arc_pins $info]}] {
        append s "puts \"ARC $cell $pin->$out0\"\n"
        if {[dict exists $info when $pin]} {
            foreach e {rise fall} { append s "report_checks -${e}_from \[get_ports u0_$pin\] -unconstrained -digits 6 -fields {slew}\n" }
            foreach code [fetsize::char::states [llength $W]] {
                append s "puts \"CODE $code\"\n"
                foreach p $W b [fetsize::char::lsb_bits $code [llength $W]] { append s "set_case_analysis $b \[get_ports u0_$p\]\n" }
                foreach e {rise fall} { append s "report_checks -${e}_from \[get_ports u0_$pin\] -unconstrained -digits 6 -fields {slew}\n" }
                foreach p $W { append s "unset_case_analysis \[get_ports u0_$p\]\n" }
            }
        } else {
            append s "report_dcalc -from u0/$pin -to u0/$out0 -digits 6\n"
        }
    }
    set k 0
    foreach {peer pin} $peers {
        lassign [lrange $insts [expr {4 * [incr k]}] end] c u ins out
        append s "puts \"ARC [string map {sky130_fd_sc_hd__ {}} $peer] $pin->$out\"\nreport_dcalc -from $u/$pin -to $u/$out -digits 6\n"
    }
    fetsize::write_file [file join $::work sta_$corner.tcl] $s
    catch {exec sta -no_init -exit [file join $::work sta_$corner.tcl] 2>@1} res
    set arcs {}
    set codes {}
    set code ""
    foreach line [split $res \n] {
        if {[regexp {^ARC (.*)$} $line -> label]} { set code ""; continue }
        if {[regexp {^CODE (\d+)$} $line -> code]} continue
        if {[regexp {^\S+ [v^] -> \S+ ([v^])$} $line -> oe]} { set e [expr {$oe eq "^" ? "rise" : "fall"}] }
        if {[regexp {^Delay = (\S+)} $line -> d]} continue
        if {[regexp {^Slew = (\S+)} $line -> sl]} { dict set arcs $label $e [list $d $sl]; continue }
        if {[regexp "^\\s*(\\S+)\\s+(\\S+)\\s+\\S+ (\[v^\]) u0/$out0 " $line -> sl d oe]} {
            set e [expr {$oe eq "^" ? "rise" : "fall"}]
            if {$code eq ""} { dict set arcs $label $e [list $d $sl] } else { dict set codes $code $e $d }
        }
    }
    return [list $arcs $codes]
}

# A printed figure (ps) against sta's (ps): 1 when it is past half the
# printed 0.1 ps; a figure that is not a number (garbled, or left out) is
# the compare's error, never a pass or a crash.
proc past {what got want} {
    if {![string is double -strict $got]} { error "datasheet: $what '$got' is not a number" }
    expr {abs($got - $want) > 0.05 + 1e-6}
}

# The gate: each row's delays and transitions against sta, to the 0.1 ps printed.
proc compare {text sta} {
    set n 0
    foreach r [rows $text] {
        lassign $r label corner delay tran
        foreach e {rise fall} i {0 1} {
            lassign [dict get $sta $corner $label $e] d s
            foreach what {delay transition} got [list [lindex $delay $i] [lindex $tran $i]] want [list $d $s] {
                if {[past "$label $corner $e $what" $got [expr {$want * 1000.0}]]} {
                    error "datasheet: $label $corner $e $what $got ps, sta [expr {$want * 1000.0}] ps"
                }
                incr n
            }
        }
    }
    return $n
}

# ---------------------------------------------------------------- several outputs

# Rows of the beside-the-kit table: {label corner {delay r f} {energy r f}
# area dpa epd}.
proc beside_rows {text} {
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[string match "| cell / path *" $line]} { set in 1; continue }
        if {$in && ![string match |* $line]} break
        set f [lmap x [split [string trim $line |] |] { string trim $x }]
        if {[llength $f] != 7 || ![regexp {_\d+C_} [lindex $f 1]]} continue
        lappend out [list [string map {** {}} [lindex $f 0]] [lindex $f 1] \
            [lmap x [split [lindex $f 2] /] {string trim $x}] [lmap x [split [lindex $f 3] /] {string trim $x}] \
            {*}[lrange $f 4 6]]
    }
    return $out
}

# The timing table of a cell with several outputs against OpenSTA (sta_run
# of tests/views.tcl): each row's delay is sta's for its group under case
# analysis, its transition the slew of the arc set sta has for that group.
# Returns the figures compared; an error names the first miss.
proc compare_multi {cell info text sta} {
    set gs [fetsize::char::timing $info]
    set n 0
    foreach r [rows $text] {
        lassign $r label corner delay tran
        if {![regexp "^$cell (\\S+)->(\\S+) \\((.*)\\)\$" $label -> f t w]} continue
        set k [lsearch -exact [lmap g $gs {list [dict get $g from] [dict get $g to] [dict get $g when] [dict get $g default]}] [list $f $t $w 0]]
        set g [lindex $gs $k]
        set cs [dict get $sta $corner case $k]
        # the arc set of the pair whose delays are the group's under case analysis
        set set ""
        foreach x [dict get $sta $corner dcalc [list $f $t]] {
            lassign $x sense arcs
            if {$sense ne [dict get $g sense]} continue
            set ok 1
            foreach {io ds} $arcs {
                lassign $io ie oe
                if {abs([lindex $ds 0] - [lindex [dict get $cs $ie] 1]) >= 2e-6} { set ok 0 }
            }
            if {$ok} { set set $arcs; break }
        }
        if {$set eq ""} { error "datasheet: $label $corner: no sta arc set has its delays" }
        foreach {io ds} $set {
            lassign $io ie oe
            set i [expr {$oe eq "rise" ? 0 : 1}]
            foreach what {delay transition} got [list [lindex $delay $i] [lindex $tran $i]] want $ds {
                if {[past "$label $corner $oe $what" $got [expr {$want * 1000.0}]]} {
                    error "datasheet: $label $corner $oe $what $got ps, sta [expr {$want * 1000.0}] ps"
                }
                incr n
            }
        }
    }
    return $n
}

proc multi_checks {cell info libs text} {
    set gs [fetsize::char::timing $info]
    check {[string first "## Beside the kit" $text] >= 0} "datasheet has '## Beside the kit'"
    foreach {o f} [fetsize::char::outputs $info] {
        check {[string first "`$o = $f`" $text] >= 0} "the function of $o, $f"
    }
    set kits [fetsize::views::kit_beside $cell $info $libs]
    foreach {k p l} $kits {
        check {[string first "| [string map {sky130_fd_sc_hd__ {}} $k] $p->" $text] >= 0} "datasheet sets $k beside the cell ([expr {$l eq "peer" ? "a peer" : "nearest in input capacitance of $l"}])"
    }
    set sta {}
    set kit {}
    foreach corner [fetsize::corners 1] {
        dict set sta $corner [sta_run $cell [dict get $libs $corner] $::work]
        dict set kit $corner [lindex [sta_figures $cell $corner [concat {*}[lmap {k p l} $kits {list $k $p}]]] 0]
    }
    set sim [lmap g $gs { if {[dict get $g default]} continue; set g }]
    set n [compare_multi $cell $info $text $sta]
    check {$n == 4 * [llength [rows $text]] && [llength [rows $text]] == [llength $sim] * [llength [fetsize::corners 1]]} \
        "all $n delays and transitions of the timing table (a row per group with a when and corner) equal sta's"
    set r [lindex [rows $text] 0]
    set d [lindex $r 2 0]
    set t [string map [list "| $d /" "| [format %.1f [expr {$d + 0.2}]] /"] $text]
    must_fail {datasheet: *} [list compare_multi $cell $info $t $sta] "a datasheet copy with [lindex $r 0] [lindex $r 1] rise delay $d -> [format %.1f [expr {$d + 0.2}]] ps"
    # one printed step (0.1 ps, twice the compare's half-digit limit) on each side
    foreach k {0.1 -0.1} {
        set t [string map [list "| $d /" "| [format %.1f [expr {$d + $k}]] /"] $text]
        must_fail {datasheet: *} [list compare_multi $cell $info $t $sta] "a datasheet copy with [lindex $r 0] [lindex $r 1] rise delay $d -> [format %.1f [expr {$d + $k}]] ps"
    }
    # the figure garbled into a word, and left out
    foreach x {x.y ""} {
        set t [string map [list "| $d /" "| $x /"] $text]
        must_fail {datasheet: *is not a number} [list compare_multi $cell $info $t $sta] "a datasheet copy with [lindex $r 0] [lindex $r 1] rise delay $d -> '$x'"
    }

    # beside the kit: kit cells' delays are sta's; the unit's is the sum of
    # its groups' under case analysis; ratios follow
    set ug [fetsize::views::unit_groups $info]
    set ks [lmap g $ug { lsearch -exact $gs $g }]
    set m 0
    foreach br [beside_rows $text] {
        lassign $br label corner delay energy area dpa epd
        if {[string match "$cell *" $label]} {
            set want {}
            foreach ie {rise fall} {
                set e $ie
                set sum 0
                foreach k $ks {
                    lassign [dict get $sta $corner case $k $e] e d
                    set sum [expr {$sum + $d}]
                }
                lappend want $sum
            }
            set head [regexp -inline "\\*\\*Unit delay \[^*\]*" $text]
            check {[string first "[format %.1f [expr {[lindex $want 0] * 1000}]] / [format %.1f [expr {[lindex $want 1] * 1000}]] ps at $corner" $head] >= 0} \
                "headline: unit delay at $corner [format %.1f [expr {[lindex $want 0] * 1000}]] / [format %.1f [expr {[lindex $want 1] * 1000}]] ps = sta's [join [lmap g $ug {string cat [dict get $g from] -> [dict get $g to]}] { + }] under case analysis"
        } else {
            set want [lmap e {rise fall} { lindex [dict get $kit $corner $label $e] 0 }]
        }
        foreach got $delay w $want {
            if {[past "$label $corner delay" $got [expr {$w * 1000.0}]]} { error "datasheet: $label $corner delay $got ps, sta [expr {$w * 1000.0}] ps" }
            incr m
        }
        set dm [expr {([lindex $want 0] + [lindex $want 1]) / 2 * 1000.0}]
        # printed to 0.01 ps/um2 and 0.001 fJ/ps from unrounded figures
        check {abs($dpa - $dm / $area) <= 0.005 + 0.001 * $dpa && abs($epd - ([lindex $energy 0] + [lindex $energy 1]) / 2 / $dm) <= 0.0005 + 0.002 * $epd} \
            "$label $corner: $dpa ps/um2 = [format %.1f $dm] ps / $area um2, $epd fJ/ps = energy / delay"
    }
    check {$m == 2 * [llength [fetsize::corners 1]] * (1 + [llength $kits] / 3)} "all $m delays beside the kit equal sta's"
}

each_cell cell {
    puts "== $cell"
    built $cell
    set info [fetsize::char::cell $cell]
    # a TDC bin's sheet (flop beside dfxtp_1, code density, tau) is
    # tests/02_cells/46_tdc_sheet.tcl's
    if {[dict exists $info ff]} { puts "ok: $cell: a TDC bin, its sheet is 46_tdc_sheet's"; continue }
    set W [fetsize::char::conds $info]
    set cdir [file join $::root cells $cell]
    set ds [file join $cdir $cell.datasheet.md]
    set libs {}
    foreach corner [fetsize::corners 1] { dict set libs $corner [file join $cdir $cell.$corner.lib] }
    set work [fetsize::build_dir $cell datasheet_check]
    file delete -force $work
    file mkdir $work

    set text [fetsize::read_file $ds]
    check {$text eq [fetsize::views::datasheet $cell $libs]} "$cell.datasheet.md is the writer's output from the committed Liberty"
    set n [llength [split [string trim $text] \n]]
    check {$n <= 60} "one page: $n lines"
    foreach s {"## Devices" "## Timing, energy, leakage"} {
        check {[string first $s $text] >= 0} "datasheet has '$s'"
    }
    if {[fetsize::char::multi $info]} {
        multi_checks $cell $info $libs $text
        continue
    }
    lassign [fetsize::views::nearest $cell $libs] near npin ncap
    check {[dict exists [dict get $info peers] $near]} "the kit cell of its function with the nearest input capacitance, $near ($npin [format %.2f [expr {$ncap * 1000}]] fF), is among its peers"
    set peers [dict get $info peers]
    foreach peer [dict keys $peers] {
        check {[string first "| [string map {sky130_fd_sc_hd__ {}} $peer] " $text] >= 0} "datasheet sets $peer beside the cell"
    }

    set sta {}
    set codes {}
    foreach corner [fetsize::corners 1] {
        lassign [sta_figures $cell $corner $peers] a c
        dict set sta $corner $a
        dict set codes $corner $c
    }
    set n [compare $text $sta]
    check {$n == 4 * [llength [rows $text]] && $n >= 4 * 2 * (1 + [dict size $peers])} \
        "all $n delays and transitions of the timing table equal sta's at [dict get $pt slew] ns, [dict get $pt load] pF"
    set r [lindex [rows $text] 0]
    set d [lindex $r 2 0]
    set t [string map [list "| $d /" "| [format %.1f [expr {$d + 0.2}]] /"] $text]
    must_fail {datasheet: *} [list compare $t $sta] "a datasheet copy with [lindex $r 0] [lindex $r 1] rise delay $d -> [format %.1f [expr {$d + 0.2}]] ps"
    # one printed step (0.1 ps, twice the compare's half-digit limit) on each side
    foreach k {0.1 -0.1} {
        set t [string map [list "| $d /" "| [format %.1f [expr {$d + $k}]] /"] $text]
        must_fail {datasheet: *} [list compare $t $sta] "a datasheet copy with [lindex $r 0] [lindex $r 1] rise delay $d -> [format %.1f [expr {$d + $k}]] ps"
    }
    # the figure garbled into a word, and left out
    foreach x {x.y ""} {
        set t [string map [list "| $d /" "| $x /"] $text]
        must_fail {datasheet: *is not a number} [list compare $t $sta] "a datasheet copy with [lindex $r 0] [lindex $r 1] rise delay $d -> '$x'"
    }

    if {[dict exists $info ring]} {
        set rg [dict get $info ring]
        set tb [spec codes trim_bench]
        check {[dict get $rg start] eq [dict get $tb start] && [dict get $rg stages] == [dict get $tb stages]} \
            "its ring ($rg) is spec's trim bench"
    }
    if {[llength $W]} {
        set cr [code_rows $text [fetsize::corners 1]]
        check {[dict size $cr] == (1 << [llength $W])} "codes table: [dict size $cr] codes"
        set m 0
        dict for {code byc} $cr {
            dict for {corner rf} $byc {
                foreach e {rise fall} got $rf {
                    set want [expr {[dict get $codes $corner $code $e] * 1000.0}]
                    if {[past "code $code $corner $e delay" $got $want]} { error "datasheet: code $code $corner $e delay $got ps, sta $want ps" }
                    incr m
                }
            }
        }
        check {$m == 2 * [llength [fetsize::corners 1]] * (1 << [llength $W])} "all $m code delays equal sta's with the code set by case analysis"
        set png [file join $cdir $cell.period.png]
        check {[file exists $png] && [png_size $png] ne ""} "the period plot $cell.period.png is a PNG ([png_size $png])"
        check {[string first "($cell.period.png)" $text] >= 0} "the datasheet shows the period plot"
    }
}
