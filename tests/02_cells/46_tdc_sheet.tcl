# The datasheet of each TDC bin (a cell with `ff` in its info): it is what
# the writer makes from the committed Liberty, the kit's Liberty, the
# cell's code density and tau as the build stage (02_cells/00_rebuild) ran
# them, and the kit bin's from its committed kit reference (checked by
# 47_kitref): the code-density and metastability tables within 1 %, a tau
# row's worst fit residual within the fit's own bound (a residual near
# the balance point does not reproduce to 1 %), every other line the
# same; it fits a page and has its sections; the kit bin (inv_1 +
# dfxtp_1) is two kit cells extracted from the kit's layout, its area
# their sum. Copies with a tau or an LSB changed by 2 % up or down fail
# the compare, 0.1 ps more or less passes; a residual just past its
# bound fails, just inside passes.
#
# tau again, by a bench of its own that shares no code with tcl/tau.tcl:
# its own deck and ngspice pipe, CLK moved against a fixed D edge (not D
# against CLK), the flop's outcome read from Q at a fixed late time, the
# balance point bisected to 1e-19 s, and tau from two points three decades
# apart, tau = (tcq(1e-17 s) - tcq(1e-14 s)) / ln(1000), not from a fit.
# The sheet's tau of the D rise must be within tau_tol of it at tt and ss;
# copies with the sheet's tau x2, x0.5 and just past the tolerance fail,
# just inside pass. The fit's own gate (a residual past tech/tdc_tau.tcl
# resid of tau) on synthetic points just past and just inside it.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests views.tcl]

set tau_tol 0.10
set ind_points {1e-14 1e-17}

# ---------------------------------------------------------------- sheet

# The numeric fields of a table row.
proc nums {line} {
    regexp -all -inline {[-+]?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?} $line
}

# Lines of the sheet that hold simulated figures (the density and tau tables).
proc simulated {line section} {
    expr {[string match |* $line] && $section in {density meta}}
}

# The committed sheet against a regenerated one: the same lines, those of
# the simulated tables with each number within rel (or 0.15 of its last
# printed digit). Returns the misses.
proc sheet_compare {a b rel} {
    set la [split $a \n]
    set lb [split $b \n]
    if {[llength $la] != [llength $lb]} { return [list "[llength $la] lines against [llength $lb]"] }
    set out {}
    set section ""
    foreach x $la y $lb {
        if {[string match "## Code density*" $x]} { set section density }
        if {[string match "## Metastability*" $x]} { set section meta }
        if {[string match "## *" $x] && ![string match "## Code density*" $x] && ![string match "## Metastability*" $x]} { set section "" }
        if {$x eq $y} continue
        if {![simulated $x $section]} { lappend out "line differs: '$x' against '$y'"; continue }
        set nx [nums $x]
        set ny [nums $y]
        if {[llength $nx] != [llength $ny] || [regsub -all {[-+]?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?} $x #] ne [regsub -all {[-+]?[0-9]+\.?[0-9]*(?:[eE][-+]?[0-9]+)?} $y #]} {
            lappend out "row differs: '$x' against '$y'"; continue
        }
        # a tau row's worst residuals (its fourth field) are the fit's
        # noise near the balance point, not a figure that reproduces to
        # 1 %: each is held to the fit's own bound (tech/tdc_tau.tcl resid
        # of that edge's tau) instead
        set skip {}
        if {$section eq "meta"} {
            set fx [split $x |]
            set taus [nums [lindex $fx 3]]
            set res [nums [lindex $fx 4]]
            set k0 [llength [nums [join [lrange $fx 0 3] |]]]
            for {set i 0} {$i < [llength $res]} {incr i} { lappend skip [expr {$k0 + $i}] }
            foreach t $taus r $res {
                if {$r > [fetsize::tau::data fit resid] * $t} { lappend out "'$x': residual $r ps past [fetsize::tau::data fit resid] of tau $t ps" }
            }
        }
        set i 0
        foreach u $nx v $ny {
            if {[incr i] - 1 in $skip} continue
            set digit [expr {[regexp {\.(\d+)} $u -> f] ? 10.0 ** -[string length $f] : 1.0}]
            if {abs($u - $v) > max($rel * abs($v), 0.15 * $digit)} { lappend out "'$x': $u against $v"; break }
        }
    }
    return $out
}

# A copy of text with the first number of column col (0-based after the
# corner) of the row `label | corner |` in section (its "## " title's
# start) scaled by k; edge: the row whose next column is that START edge
# (a code-density row), "" any.
proc scale_field {text section label corner col k {edge ""}} {
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[string match "## *" $line]} { set in [string match "## $section*" $line] }
        set f [split $line |]
        if {$in && [string trim [lindex $f 1]] eq $label && [string trim [lindex $f 2]] eq $corner
            && ($edge eq "" || [string trim [lindex $f 3]] eq $edge) && [regexp {^\s*[-+]?[0-9]} [lindex $f [expr {3 + $col}]]]} {
            set cell [lindex $f [expr {3 + $col}]]
            set v [lindex [nums $cell] 0]
            set new [format %.1f [expr {$v * $k}]]
            lset f [expr {3 + $col}] [regsub {[-+]?[0-9]+\.?[0-9]*} $cell $new]
            set line [join $f |]
        }
        lappend out $line
    }
    return [join $out \n]
}

# The sheet's tau (ps) of the D rise of a row.
proc sheet_tau {text label corner} {
    set in 0
    foreach line [split $text \n] {
        if {[string match "## Metastability*" $line]} { set in 1 }
        if {!$in} continue
        set f [split $line |]
        if {[string trim [lindex $f 1]] eq $label && [string trim [lindex $f 2]] eq $corner} {
            return [lindex [nums [lindex $f 3]] 0]
        }
    }
    error "no tau row $label $corner"
}

# ---------------------------------------------------------------- independent tau

# An ngspice of our own in pipe mode on a deck; lines in, a marker back.
proc ind_start {dir deck} {
    fetsize::write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset noaskquit\n"
    fetsize::write_file [file join $dir ind.sp] $deck
    set cwd [pwd]
    cd $dir
    set ch [open |[list ngspice -p ind.sp 2>@1] r+]
    cd $cwd
    fconfigure $ch -buffering line
    return $ch
}

proc ind_send {ch lines} {
    foreach l $lines { puts $ch $l }
    puts $ch "echo IND-DONE"
    flush $ch
}

# What one sent block gave back: {name value} of its `echo IND name value` lines.
proc ind_read {ch} {
    set r {}
    while {[gets $ch line] >= 0} {
        if {$line eq "IND-DONE"} { return $r }
        if {[regexp {^IND (\S+) (\S+)} $line -> k v]} { dict set r $k $v }
    }
    error "independent tau: ngspice ended"
}

# The deck: the cell's R+C netlist, D a fixed rise, CLK a PWL whose second
# rise is altered per run.
proc ind_deck {cell corner} {
    set c [dict get [fetsize::tech corners] $corner]
    set vdd [dict get $c vdd]
    set nl [fetsize::build_dir $cell $cell.$corner.rc.spice]
    set rp [expr {[fetsize::char::data datasheet slew] * 1e-9 / 0.6}]
    set ports [lindex [regexp -inline -line -nocase "^\\.subckt $cell (.*)\$" [fetsize::read_file $nl]] 1]
    set nets [lmap p $ports { dict get {D d CLK ck Q q Z z VGND 0 VNB 0 VPWR vdd VPB vdd} $p }]
    return "* independent tau bench\n[model_cards [dict get $c models]]\n.temp [dict get $c temp]\n.include $nl\n.options reltol=1e-5 method=gear\nVDD vdd 0 $vdd\nVD d 0 PWL(0 0 1.7n 0 [expr {1.7e-9 + $rp}] $vdd)\nVCK ck 0 PWL(0 0 1 0)\nX1 [join $nets] $cell\nCQ q 0 5f\nCZ z 0 5f\n.end\n"
}

# One run at CLK's 50 % c s after D's 50 %: Q's 50 % time after CLK's (s)
# when the flop took D's new value (Q falls), else "".
proc ind_runs {chs corners cs} {
    foreach ch $chs corner $corners c $cs {
        set vdd [dict get [fetsize::tech corners] $corner vdd]
        set rp [expr {[fetsize::char::data datasheet slew] * 1e-9 / 0.6}]
        set d50 [expr {1.7e-9 + $rp / 2}]
        set tc [expr {$d50 + $c}]
        set pts [list 0 0 0.2e-9 0 [expr {0.2e-9 + $rp}] $vdd 0.7e-9 $vdd [expr {0.7e-9 + $rp}] 0 \
                     [format %.17g [expr {$tc - $rp / 2}]] 0 [format %.17g [expr {$tc + $rp / 2}]] $vdd]
        set end [expr {$tc + 3.5e-9}]
        ind_send $ch [list "alter @vck\[pwl\] = \[ [join $pts] \]" "tran 1p [expr {$end + 20e-12}] 0 1p" \
            "meas tran qe find v(q) at=$end" "echo IND qe \$&qe" \
            "meas tran tq when v(q)=[expr {$vdd / 2}] fall=LAST" \
            "if length(tq) > 0" "let dq = tq - [format %.17g $tc]" "echo IND dq \$&dq" "end" "destroy all"]
    }
    set out {}
    foreach ch $chs corner $corners {
        set r [ind_read $ch]
        set vdd [dict get [fetsize::tech corners] $corner vdd]
        lappend out [expr {[dict get $r qe] < $vdd / 2 ? [dict get $r dq] : ""}]
    }
    return $out
}

# tau (s) at each corner at once, a session each. c: CLK's 50 % after D's;
# the flop takes D at c = +300 ps, not at -300 ps; bisected between the two
# (cap: a c that takes, miss: one that does not) to 1e-19 s, then CLK->Q at
# c0 + each of ind_points.
proc ind_tau {cell corners} {
    set chs {}
    foreach corner $corners {
        set dir [fetsize::run_dir $cell ind_tau_$corner]
        set ch [ind_start $dir [ind_deck $cell $corner]]
        ind_send $ch {}
        ind_read $ch
        lappend chs $ch
    }
    set n [llength $corners]
    set cap [lrepeat $n 300e-12]
    set miss [lrepeat $n -300e-12]
    foreach a [ind_runs $chs $corners $cap] b [ind_runs $chs $corners $miss] corner $corners {
        if {$a eq "" || $b ne ""} { error "independent tau $corner: the flop does not take D at c = +300 ps or takes it at -300 ps" }
    }
    for {set k 0} {$k < 64 && [lindex $cap 0] - [lindex $miss 0] > 1e-19} {incr k} {
        set mid [lmap a $cap b $miss { expr {($a + $b) / 2} }]
        foreach t [ind_runs $chs $corners $mid] m $mid i [lsearch -all $corners *] {
            if {$t ne ""} { lset cap $i $m } else { lset miss $i $m }
        }
    }
    set c0 [lmap a $cap b $miss { expr {($a + $b) / 2} }]
    lassign $::ind_points p1 p2
    set t1 [ind_runs $chs $corners [lmap c $c0 { expr {$c + $p1} }]]
    set t2 [ind_runs $chs $corners [lmap c $c0 { expr {$c + $p2} }]]
    foreach ch $chs { catch {puts $ch quit; flush $ch}; catch {close $ch} }
    set out {}
    foreach corner $corners a $t1 b $t2 {
        if {$a eq "" || $b eq ""} { error "independent tau $corner: no capture past the balance point" }
        dict set out $corner [expr {($b - $a) / log($p1 / $p2)}]
    }
    return $out
}

# The gate: the sheet's tau within tau_tol of the independent one.
proc tau_gate {text cell ind} {
    set out {}
    dict for {corner t} $ind {
        set s [expr {[sheet_tau $text "**$cell**" $corner] * 1e-12}]
        if {abs($s - $t) > $::tau_tol * $t} {
            lappend out "$corner: sheet tau [format %.1f [expr {$s * 1e12}]] ps, independent [format %.2f [expr {$t * 1e12}]] ps"
        }
    }
    return $out
}

# ---------------------------------------------------------------- the fit's gate

# Least squares of our own: {slope worst_residual} of ys on xs.
proc own_fit {xs ys} {
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set my [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set num 0.0; set den 0.0
    foreach x $xs y $ys { set num [expr {$num + ($x - $mx) * ($y - $my)}]; set den [expr {$den + ($x - $mx) ** 2}] }
    set a [expr {$num / $den}]
    set w 0.0
    foreach x $xs y $ys { set w [expr {max($w, abs($y - $my - $a * ($x - $mx)))}] }
    list $a $w
}

# Points on tcq = 200 ps + 50 ps ln(1e-12 / dt) at the offsets in the fit
# range, the middle one raised by b (s): {dt tcq ...}, and its worst
# residual over slope by our own fit.
proc bumped {b} {
    set f [fetsize::tau::data fit]
    set in [lmap dt [fetsize::tau::data offsets] {
        expr {$dt >= [dict get $f fit_min] * 0.999 && $dt <= [dict get $f fit_max] * 1.001 ? $dt : [continue]}
    }]
    set m [expr {[llength $in] / 2}]
    set pts {}
    set xs {}; set ys {}
    foreach dt $in i [lsearch -all $in *] {
        set t [expr {200e-12 + 50e-12 * log(1e-12 / $dt) + ($i == $m ? $b : 0)}]
        lappend pts $dt $t
        lappend xs [expr {log(1 / $dt)}]
        lappend ys $t
    }
    lassign [own_fit $xs $ys] a w
    list $pts [expr {$w / $a}]
}

# The bump whose worst residual is r times the slope, by bisection.
proc bump_for {r} {
    set lo 0.0; set hi 100e-12
    for {set k 0} {$k < 60} {incr k} {
        set b [expr {($lo + $hi) / 2}]
        if {[lindex [bumped $b] 1] < $r} { set lo $b } else { set hi $b }
    }
    return $lo
}

set lim [fetsize::tau::data fit resid]
foreach {k must} {1.01 fail 0.99 pass} {
    lassign [bumped [bump_for [expr {$lim * $k}]]] pts r
    set bad [catch {fetsize::tau::fit $pts case} msg]
    if {$bad && ![string match FE-0848* $msg]} { error "tau fit: wrong error: $msg" }
    verdict $must $bad $msg "tau's fit: a point off the line by [format %.3f $r] of tau (limit $lim) is refused" \
        "tau's fit: a point off the line by [format %.3f $r] of tau (limit $lim) passes"
}
lassign [fetsize::tau::fit [lindex [bumped 0] 0] case] t
check {abs($t - 50e-12) < 1e-18} "tau's fit of a straight line of slope 50 ps: [format %.4f [expr {$t * 1e12}]] ps"

# ---------------------------------------------------------------- run

set subjects [cells_with ff]
if {![llength $subjects]} { puts "ok: no cell with ff present: nothing to check" }
each_cell cell { if {$cell ni $subjects} continue
    puts "== $cell"
    built $cell
    set cdir [fetsize::cell_dir $cell]
    set libs {}
    foreach corner [fetsize::corners 1] { dict set libs $corner [file join $cdir $cell.$corner.lib] }
    set text [fetsize::read_file [file join $cdir $cell.datasheet.md]]
    foreach corner [dict keys $libs] {
        check {[file exists [fetsize::tau::cache_file $cell cell $corner]]} "$cell $corner: the build stage's tau, read (not run again)"
    }
    set t0 [clock milliseconds]
    set regen [fetsize::views::datasheet $cell $libs]
    set miss [sheet_compare $text $regen 0.01]
    check {![llength $miss]} "$cell.datasheet.md is the writer's output (simulated tables within 1 %) ([format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s)[expr {[llength $miss] ? ": [lindex $miss 0]" : ""}]"
    set n [llength [split [string trim $text] \n]]
    check {$n <= 60} "one page: $n lines"
    foreach s {"## Devices" "## Timing and energy beside dfxtp_1" "## Code density" "## Metastability"} {
        check {[string first $s $text] >= 0} "datasheet has '$s'"
    }
    set first [lindex [fetsize::corners 1] 0]
    set st [fetsize::views::kit::bin $cell $first]
    set want 0
    foreach {kc m} [dict get $st cells] {
        check {[file exists [file join [fetsize::build_dir kit $kc $first] $kc.mag]]} "kit bin: $kc extracted from a copy of the kit's layout"
        set want [expr {$want + [fetsize::views::lib::attr [fetsize::views::lib::kit_cell [fetsize::views::kit::lib $first] $kc] area]}]
    }
    check {abs([dict get $st area] - $want) < 1e-9 && [regexp "\\| [format %.2f $want] (um2 )?\\|" $text]} "kit bin area [format %.2f $want] um2, the kit cells' sum, on the sheet"
    check {[dict get $st ports] eq {D CLK Z Q VGND VNB VPB VPWR}} "kit bin pins [dict get $st ports]"
    # planted: a tau and each START edge's LSB 2 % off, above and below
    foreach corner [dict keys $libs] {
        foreach {sec what col edge} {Metastability tau 0 "" "Code density" "rising START's LSB" 1 rising "Code density" "falling START's LSB" 1 falling} {
            set t [scale_field $text $sec "**$cell**" $corner $col 1.02 $edge]
            check {$t ne $text} "$cell.datasheet.md has a $what row at $corner"
            caught [sheet_compare $t $regen 0.01] "a copy with $cell's $what at $corner x1.02"
            set t [scale_field $text $sec "**$cell**" $corner $col 0.98 $edge]
            caught [sheet_compare $t $regen 0.01] "a copy with $cell's $what at $corner x0.98"
            # just inside: a tenth of a ps more and less (printed to 0.1 ps), under 1 %
            set pat "| \*\*$cell\*\* | $corner |[expr {$edge eq {} ? {} : " $edge |"}]*"
            set v [lindex [nums [lindex [split [lsearch -inline [split [string range $text [string first "## $sec" $text] end] \n] $pat] |] [expr {3 + $col}]]] 0]
            foreach {d how} {0.1 more -0.1 less} {
                set t [scale_field $text $sec "**$cell**" $corner $col [expr {1 + $d / $v}] $edge]
                set m [sheet_compare $t $regen 0.01]
                check {![llength $m]} "a copy with $cell's $what at $corner 0.1 ps $how (within 1 %) passes"
            }
        }
    }
    # the sheet never shows a pending or "not run" row: a missing or
    # skipped code density and a flop read too early are numbered errors;
    # tau is never measured on a netlist that is not a layout's R+C
    set dens [fetsize::views::tdc_density $cell $libs]
    must_fail {FE-0854:*} {fetsize::views::density_lines $cell $libs {} kit 1.0 1.0} "a sheet without code-density figures"
    set c1 [lindex [dict keys $libs] 0]
    must_fail {FE-0854:*} {fetsize::views::density_lines $cell $libs [dict replace $dens kit [dict replace [dict get $dens kit] $c1 {skip {not run}}]] kit 1.0 1.0} \
        "a sheet whose kit bin at $c1 was not run"
    must_fail {FE-0854:*} {fetsize::views::density_lines $cell $libs [dict replace $dens cell [dict replace [dict get $dens cell] $c1 [dict remove [dict get $dens cell $c1] fall]]] kit 1.0 1.0} \
        "a sheet whose cell at $c1 has no falling START"
    must_fail {FE-0854:*} {fetsize::views::density_lines $cell $libs [dict replace $dens kit [dict replace [dict get $dens kit] $c1 [dict remove [dict get $dens kit $c1] rise]]] kit 1.0 1.0} \
        "a sheet whose kit bin at $c1 has no rising START"
    set keep [fetsize::tdc::data q_read]
    dict set ::fetsize::tdc::data q_read 1e-12
    set bad [catch {fetsize::views::tdc_density $cell $libs} msg]
    dict set ::fetsize::tdc::data q_read $keep
    check {$bad && [string match FE-0853:* $msg]} "caught: a code density whose Q read comes before the flop's CLK->Q (FE-0853)"
    must_fail {FE-0841:*} {fetsize::tau::netlist fe_nosuch_1 $c1} "tau of a cell with no layout (never on a schematic)"

    # a tau row's residual just past and just inside its bound
    foreach corner [dict keys $libs] {
        set line [lsearch -inline [lrange [split $text \n] [lsearch [split $text \n] "## Metastability*"] end] "| \*\*$cell\*\* | $corner |*"]
        set f [split $line |]
        set t [lindex [nums [lindex $f 3]] 0]
        set r [lindex [nums [lindex $f 4]] 0]
        set bound [expr {[fetsize::tau::data fit resid] * $t}]
        foreach {k must} {1.02 fail 0.98 pass} {
            set f2 $f
            lset f2 4 [regsub {[0-9]+\.?[0-9]*} [lindex $f 4] [format %.2f [expr {$bound * $k}]]]
            set t2 [string map [list $line [join $f2 |]] $text]
            set m [sheet_compare $t2 $regen 0.01]
            verdict $must [llength $m] [lindex $m 0] "a copy with $cell's D rise residual at $corner [format %.2f [expr {$bound * $k}]] ps, past [fetsize::tau::data fit resid] of tau" \
                "a copy with $cell's D rise residual at $corner [format %.2f [expr {$bound * $k}]] ps, inside [fetsize::tau::data fit resid] of tau, passes"
        }
    }
    # tau by the independent bench
    set t0 [clock milliseconds]
    set ind [ind_tau $cell [dict keys $libs]]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set bad [tau_gate $text $cell $ind]
    check {![llength $bad]} "the sheet's tau (D rise) within [expr {$tau_tol * 100}] % of the independent bench's: [join [lmap {c t} $ind {string cat $c " " [format %.2f [expr {$t * 1e12}]] " ps"}] {, }] ([format %.0f $secs] s)[expr {[llength $bad] ? ": [lindex $bad 0]" : ""}]"
    foreach corner [dict keys $libs] {
        set s [sheet_tau $text "**$cell**" $corner]
        set i [expr {[dict get $ind $corner] * 1e12}]
        foreach {k must} [list 2.0 fail 0.5 fail [expr {$i * (1 + $tau_tol + 0.01) / $s}] fail [expr {$i * (1 - $tau_tol - 0.01) / $s}] fail \
                                [expr {$i * (1 + $tau_tol - 0.01) / $s}] pass [expr {$i * (1 - $tau_tol + 0.01) / $s}] pass] {
            set t [scale_field $text Metastability "**$cell**" $corner 0 $k]
            set g [tau_gate $t $cell [dict create $corner [dict get $ind $corner]]]
            set what "a sheet with $cell's tau at $corner [format %.1f [sheet_tau $t "**$cell**" $corner]] ps (x[format %.3g $k]; independent [format %.2f $i] ps)"
            verdict $must [llength $g] [lindex $g 0] $what "$what passes"
        }
    }
}
