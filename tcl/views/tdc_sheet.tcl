# The one-page datasheet of a TDC bin (a cell with `ff` in its info: an
# inverting delay element and a flop sampling its output): the element's
# delay and the flop's CLK->Q, setup, hold, pulse widths and energy per
# sample from the cell's own Liberty beside sky130_fd_sc_hd__dfxtp_1's from
# the kit's; the code density of a line of bins beside a line of kit-built
# bins (tcl/views/kit.tcl bin: inv_1 + dfxtp_1, extracted from the kit's
# layout) in the same bench; the flop's metastability time constant
# (tcl/tau.tcl) beside the kit bin's.

namespace eval fetsize::views {}

# A 1-D table's value at x (index_1 only), linear, extrapolated as STA.
proc fetsize::views::at1 {t x} {
    lassign [lib::seg [dict get $t index_1] $x] i u
    set V [lindex [dict get $t values] 0]
    expr {(1 - $u) * [lindex $V $i] + $u * [lindex $V $i+1]}
}

# A table (1-D or 2-D) at x (and y).
proc fetsize::views::at_any {t x y} {
    expr {[dict exists $t index_2] ? [lib::at $t $x $y] : [at1 $t $x]}
}

# The timing group of pin related to clk of a timing_type.
proc fetsize::views::constraint_of {c pin clk type} {
    foreach t [lib::groups [lib::group $c pin $pin] timing] {
        if {[lib::attr $t timing_type ""] eq $type && [lib::attr $t related_pin ""] eq $clk} { return $t }
    }
    ::fetsize::fail 0855 "Liberty: no $type on $pin related to $clk in [lindex $c 2]"
}

# A flop's figures from a Liberty cell at (slew ns, load pF), in the
# Liberty's units (ns, pJ, pF, um2): CLK->Q each edge, setup and hold of
# d each data edge (CLK and the data at the same transition), the minimum
# CLK pulse high and low, energy per sample (the CLK pin's internal energy
# of a rise and a fall, Q unchanged: the groups without `when`, else their
# mean), the pins' capacitance, area.
proc fetsize::views::flop_figures {c d clk q slew load} {
    set f [dict create]
    set t [lib::timing_of $c $clk "" $q]
    foreach e {rise fall} { dict set f clkq_$e [lib::at [lib::table [lib::group $t cell_$e]] $slew $load] }
    foreach {k type} {setup setup_rising hold hold_rising} {
        set g [constraint_of $c $d $clk $type]
        foreach e {rise fall} { dict set f ${k}_$e [at_any [lib::table [lib::group $g ${e}_constraint]] $slew $slew] }
    }
    set g [constraint_of $c $clk $clk min_pulse_width]
    dict set f mpw_high [at_any [lib::table [lib::group $g rise_constraint]] $slew $slew]
    dict set f mpw_low  [at_any [lib::table [lib::group $g fall_constraint]] $slew $slew]
    set pws [lib::groups [lib::group $c pin $clk] internal_power]
    set plain [lmap g $pws { if {[lib::attr $g when ""] ne ""} continue; set g }]
    if {[llength $plain]} { set pws $plain }
    if {![llength $pws]} { ::fetsize::fail 0856 "Liberty: no internal_power on $clk in [lindex $c 2]" }
    set e 0.0
    foreach g $pws {
        set e [expr {$e + [at1 [lib::table [lib::group $g rise_power]] $slew] + [at1 [lib::table [lib::group $g fall_power]] $slew]}]
    }
    dict set f e_sample [expr {$e / [llength $pws]}]
    dict set f cap_d [lib::attr [lib::group $c pin $d] capacitance]
    dict set f cap_clk [lib::attr [lib::group $c pin $clk] capacitance]
    dict set f area [lib::attr $c area]
    return $f
}

# One row of the timing table: D->Z {rise fall} (ns, or {} for none).
proc fetsize::views::flop_row {label corner dz f} {
    set z [expr {[llength $dz] ? "[ps [lindex $dz 0]] / [ps [lindex $dz 1]]" : "-"}]
    return "| $label | $corner | $z | [ps [dict get $f clkq_rise]] / [ps [dict get $f clkq_fall]] |\
        [ps [dict get $f setup_rise]] / [ps [dict get $f setup_fall]] | [ps [dict get $f hold_rise]] / [ps [dict get $f hold_fall]] |\
        [ps [dict get $f mpw_high]] / [ps [dict get $f mpw_low]] | [fj [dict get $f e_sample]] |\
        [ff [dict get $f cap_d]] / [ff [dict get $f cap_clk]] | [format %.2f [dict get $f area]] |"
}

# The code density of a line of bins of the cell (tcl/density.tcl, which
# caches its runs) and of the kit-built bin (its committed kit reference,
# tcl/views/kitref.tcl): {cell {corner {rise f fall f}} kit {corner {rise
# f fall f}}}, each START edge's figures. A
# bin whose flop's CLK->Q (its Liberty, at the bench's ramp and the
# lightest load) is not shorter than the bench's q_read would be read
# before Q moves (its sweep never reaches the last code): a numbered
# error, never a row that says it was not run.
proc fetsize::views::tdc_density {name libs} {
    set out {}
    foreach corner [dict keys $libs] {
        set why [q_read_short [lib::read [dict get $libs $corner] $name] $corner]
        if {$why ne ""} { ::fetsize::fail 0853 "$name at $corner: the code-density bench cannot read its flop: $why" }
    }
    dict set out cell [::fetsize::density::cell $name]
    set kit [::fetsize::kitref::figures $name density]
    foreach corner [dict keys $libs] { dict set out kit $corner [dict get $kit $corner] }
    return $out
}

# The kit bin's flop: its kit cell with a CLK.
proc fetsize::views::kit_flop {} {
    foreach {kc m} [::fetsize::tau::data kit_bin] { if {"CLK" in [dict values $m]} { return $kc } }
    ::fetsize::fail 0857 "tech/tdc_tau.tcl kit_bin has no cell on CLK"
}

# Why a flop (Liberty cell c) is read too early by the density bench at a
# corner: its CLK->Q at the bench's ramp and the lightest load against
# q_read; "" when it is not.
proc fetsize::views::q_read_short {c corner} {
    set t [lib::timing_of $c CLK "" Q]
    set slew [expr {[::fetsize::tdc::data ramp] * 1e9}]
    set load [lindex [D loads] 0]
    set d [tcl::mathfunc::max {*}[lmap e {cell_rise cell_fall} { lib::at [lib::table [lib::group $t $e]] $slew $load }]]
    set q [expr {[::fetsize::tdc::data q_read] * 1e9}]
    if {$d < $q} { return "" }
    return [format "not run: CLK->Q %.0f ps (Liberty, %.1f fF) is not shorter than the bench's Q read, %.0f ps after STOP (tech/tdc.tcl q_read)" \
        [expr {$d * 1e3}] [expr {$load * 1e3}] [expr {$q * 1e3}]]
}

# A time in s as ps, 0.1 ps.
proc fetsize::views::s_ps {x} { format %.1f [expr {$x * 1e12}] }

# The datasheet of a TDC bin; libs {corner path}. density: tdc_density's
# ({} for none yet; `auto` runs or reads it), tau: {cell {corner ..} kit
# {corner ..}} (`auto`: the cell's from fetsize::tau::figures, the kit
# bin's from the cell's kit reference).
proc fetsize::views::datasheet_tdc {name libs {density auto} {tau auto}} {
    set info [::fetsize::char::cell $name]
    set ff [dict get $info ff]
    set clk [dict get $ff clocked_on]
    lassign [::fetsize::char::outputs $info] z fz q fq
    if {$density eq "auto"} { set density [tdc_density $name $libs] }
    if {$tau eq "auto"} {
        set tau {}
        dict set tau cell [::fetsize::tau::figures $name cell [dict keys $libs]]
        set kit [::fetsize::kitref::figures $name tau]
        foreach corner [dict keys $libs] { dict set tau kit $corner [dict get $kit $corner] }
    }
    set kname [join [lmap {k m} [::fetsize::tau::data kit_bin] {string map {sky130_fd_sc_hd__ {}} $k}] " + "]
    set area [area $name]
    # the header's sentences up to its last full stop (a colon may follow)
    regexp {^(.*\.)} [title_of [::fetsize::extract::load_cell $name]] -> title
    set L [list "# $name" "" $title "" "**[tdc_headline $libs $density $tau]**" ""]
    lappend L "Functions `$z = $fz`, `$q = $fq` with $fq taking `[dict get $ff next_state]` at each rising $clk\
        (ff ([join [dict get $ff state] {, }])). The delay element inverts and the flop samples its output:\
        in a line the bins see alternate edges, so the block corrects the polarity of alternate bins' $q.\
        Static master-slave flop: it holds with $clk stopped high or low.\
        Double-height cell, [::fetsize::extract::width $name] x [dict get [::fetsize::tech template] cell_height] um\
        (two 2.72 um rows, own SITE), area [format %.2f $area] um2. Pins on li1: inputs [join [dict get $info inputs] {, }],\
        outputs [join [dict get $info output] {, }]; VPWR (middle rail), VGND (both outer rails), VPB (n-well), VNB (p-well)." "" \
        "## Devices" "" \
        "Devices of the extracted layout by gate net (unlabelled inner nets as one): W per finger (um)\
         with its count of fingers, per type." "" \
        "| gate | nfet W x fingers | pfet W x fingers | L |" "| --- | --- | --- | --- |" {*}[device_gates $name]
    lappend L {*}[flop_lines $name $info $libs]
    lappend L {*}[density_lines $name $libs $density $kname $area \
                      [dict get [kit::bin $name [lindex [dict keys $libs] 0]] area]]
    lappend L {*}[tau_lines $libs $tau $name $kname]
    lappend L "" "Written by `tclsh tcl/main.tcl views -cell $name` from $name.<corner>.lib, the code-density bench and tcl/tau.tcl; do not edit."
    return "[join $L \n]\n"
}

# The headline: the cell's bin per corner at the START edge with the
# larger LSB (the one judged), the other edge's beside it, and the worst
# DNL of both (when every corner has them), its tau per corner.
proc fetsize::views::tdc_headline {libs density tau} {
    set cs [dict keys $libs]
    set head {}
    set measured [dict size $density]
    set es [::fetsize::density::edges]
    foreach c $cs {
        foreach e $es {
            if {$measured && (![dict exists $density cell $c $e lsb] || [dict get $density cell $c $e lsb] <= 0)} { set measured 0 }
        }
    }
    if {$measured} {
        set bins {}
        foreach c $cs {
            set cf [dict get $density cell $c]
            set w [::fetsize::density::worse $cf]
            set o [lindex [lsearch -all -inline -not $es $w] 0]
            lappend bins "[s_ps [dict get $cf $w lsb]] ps at $c ([::fetsize::density::edge_name $w] START; [::fetsize::density::edge_name $o] [s_ps [dict get $cf $o lsb]])"
        }
        lappend head "bin [join $bins {, }]\
            (|DNL| [join [lmap c $cs {format %.2f [tcl::mathfunc::max {*}[lmap e $es {dict get $density cell $c $e worst_dnl}]]}] { / }] LSB)"
    }
    lappend head "tau [join [lmap c $cs {string cat [s_ps [dict get $tau cell $c tau]] " ps at " $c}] {, }]"
    return [join $head {; }]
}

# The timing table: the cell's and its kit peer's flop at the datasheet
# point, per corner.
proc fetsize::views::flop_lines {name info libs} {
    set pt [D datasheet]
    set slew [dict get $pt slew]
    set load [dict get $pt load]
    set clk [dict get $info ff clocked_on]
    lassign [::fetsize::char::outputs $info] z - q -
    set d [lindex [lmap i [dict get $info inputs] { if {$i eq $clk} continue; set i }] 0]
    set peer [lindex [dict get $info peers] 0]
    set kpeer [string map {sky130_fd_sc_hd__ {}} $peer]
    set L [list "" "## Timing and energy beside $kpeer" "" \
        "At input transition [expr {$slew * 1000}] ps (20-80, on $d and $clk alike) and load [expr {$load * 1000}] fF, from the\
         Liberty tables (this cell: its own from ngspice on the R+C extracted layout; $kpeer: the kit's).\
         Delays 50-50 %; setup and hold of $d against $clk's rise for each $d edge (this cell's through its\
         element, $kpeer's at its own D); minimum $clk pulse high / low; energy per sample: the $clk pin's\
         internal energy for a rise and a fall with $q unchanged. $d->$z is the element's arc ($clk low)." "" \
        "| cell | corner | $d->$z r / f ps | $clk->$q r / f ps | setup $d r / f ps | hold $d r / f ps | min pulse $clk high / low ps | energy per sample fJ | C $d / $clk fF | area um2 |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    foreach corner [dict keys $libs] {
        set c [lib::read [dict get $libs $corner] $name]
        set zf [lib::figures $c $d $slew $load $z]
        lappend L [flop_row "**$name**" $corner [list [dict get $zf cell_rise] [dict get $zf cell_fall]] \
            [flop_figures $c $d $clk $q $slew $load]]
        lappend L [flop_row $kpeer $corner {} [flop_figures [lib::kit_cell [kit::lib $corner] $peer] [dict get $info peers $peer] CLK Q $slew $load]]
    }
    return $L
}

# The code-density section: per corner and START edge the bin (LSB), code
# widths, DNL and INL of the cell's line and of the kit bin's, with the
# areas.
proc fetsize::views::density_lines {name libs density kname area karea} {
    set L [list "" "## Code density beside a bin of kit cells" ""]
    if {![dict size $density]} { ::fetsize::fail 0854 "$name: no code-density figures for its datasheet" }
    lappend L "A line of [::fetsize::tdc::data density_bins] bins read behind one that drives it, START into that one (rising, then falling;\
        it inverts START, so a rising START reaches the first bin read falling), STOP on every CLK, the\
        START-STOP interval swept in steps of [expr {[::fetsize::tdc::data step_frac] * 100}] % of a bin and each code edge then\
        bisected [::fetsize::tdc::data bisect] times, one ngspice session per corner for both edges (tcl/density.tcl; the set-up in\
        $name.density.md); the widths of codes 1 to [expr {[::fetsize::tdc::data density_bins] - 1}] between the refined edges,\
        the LSB their mean, the DNL and INL per code in LSB. Kit bin: $kname, each extracted R+C from the\
        kit's layout, in the same bench; its area the kit cells' sum." "" \
        "| bin | corner | START | LSB ps | code widths ps | DNL LSB | INL LSB | worst DNL LSB | worst INL LSB | area um2 |" \
        "|[string repeat { --- |} 10]"
    foreach corner [dict keys $libs] {
        foreach who {cell kit} label [list "**$name**" $kname] a [list $area $karea] {
            set cf [dict get $density $who $corner]
            foreach e [::fetsize::density::edges] {
                if {[dict exists $cf skip] || ![dict exists $cf $e]} {
                    ::fetsize::fail 0854 "$label at $corner: no code widths for the datasheet ([expr {[dict exists $cf skip] ? [dict get $cf skip] : "no [::fetsize::density::edge_name $e] START"}])"
                }
                set f [dict get $cf $e]
                if {[dict get $f lsb] <= 0} {
                    ::fetsize::fail 0854 "$label at $corner, [::fetsize::density::edge_name $e] START: no code widths for the datasheet (the sweep went from code [dict get $f first] to [dict get $f final])"
                }
                lappend L "| $label | $corner | [::fetsize::density::edge_name $e] | [s_ps [dict get $f lsb]] | [join [lmap w [dict get $f widths] {s_ps $w}] { }] |\
                    [join [lmap d [dict get $f dnl] {format %+.3f $d}] { }] | [join [lmap d [dict get $f inl] {format %+.3f $d}] { }] |\
                    [format %.3f [dict get $f worst_dnl]] | [format %.3f [dict get $f worst_inl]] | [format %.2f $a] |"
            }
        }
    }
    return $L
}

# The metastability section: tau per corner, each data edge, the fit.
proc fetsize::views::tau_lines {libs tau name kname} {
    set fit [::fetsize::tau::data fit]
    set L [list "" "## Metastability" "" \
        "D's edge bisected against CLK's rise (slew as above, Q and Z loaded [expr {[::fetsize::tau::data bench load] * 1e15}] fF) to\
         the balance point s0 within [expr {[::fetsize::tau::data bisect tol] * 1e18}] as; then CLK->Q at offsets dt past it\
         ([join [::fetsize::tau::data offsets] {, }] s); tcq = t0 + tau ln(1/dt), tau the least-squares slope over dt from\
         [dict get $fit fit_min] to [dict get $fit fit_max] s (the straight part). One ngspice session per corner, both D edges in it\
         (tcl/tau.tcl); the larger edge's tau is the headline's. The kit bin's flop is dfxtp_1 behind inv_1, as in its line." "" \
        "| bin | corner | tau ps D rise / fall | worst residual ps | CLK->Q at dt = [dict get $fit fit_max] s, ps | netlist |" \
        "| --- | --- | --- | --- | --- | --- |"]
    foreach corner [dict keys $libs] {
        foreach who {cell kit} label [list "**$name**" $kname] {
            set r [dict get $tau $who $corner]
            set es [::fetsize::tau::data edges]
            lappend L "| $label | $corner | [join [lmap e $es {format %.1f [expr {[dict get $r $e tau] * 1e12}]}] { / }] |\
                [join [lmap e $es {format %.2f [expr {[dict get $r $e resid] * 1e12}]}] { / }] |\
                [join [lmap e $es {format %.1f [expr {[tcq_at [dict get $r $e points] [dict get $fit fit_max]] * 1e12}]}] { / }] |\
                [dict get $r what] |"
        }
    }
    return $L
}

# CLK->Q at the offset nearest dt among a run's points.
proc fetsize::views::tcq_at {pts dt} {
    set best {}
    foreach {x t} $pts {
        if {![llength $best] || abs(log($x / $dt)) < [lindex $best 0]} { set best [list [expr {abs(log($x / $dt))}] $t] }
    }
    return [lindex $best 1]
}
