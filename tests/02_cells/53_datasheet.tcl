# Datasheet figures against the independent bench (tests/benches): each
# figure of the cell's rows (delay, transition, energy, input capacitance,
# leakage at tt and ss, for A->Y and EN->Y) against a simulation at the
# datasheet's own stated point; the area and size against the layout's
# boundary; the device table against the extracted netlist; the kit peers'
# rows against the kit's Liberty, read and interpolated by the bench's own
# reader. Tolerances: tests/benches/tolerances.tcl. Copies in build/ with one
# figure just past its tolerance on each side fail, just inside pass; a
# factor of 2, a swapped edge and min for max are caught.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]

set cell fe_dcoen_1
set corners {tt_025C_1v80 ss_100C_1v60}
set inputs {A EN}
set states {{0 0} {0 1} {1 0} {1 1}}
set ds_file [bench::need [file join $::root cells $cell $cell.datasheet.md] datasheet]

# --- reading the datasheet -------------------------------------------------------

# Figures of a table row: column -> kind, value key, and the datasheet's unit.
set columns {
    delay       {delay {cell_rise cell_fall}}
    transition  {transition {rise_transition fall_transition}}
    energy      {energy {rise_energy fall_energy}}
    {C in}      {capacitance cin}
    leakage     {leakage leakage}
    area        {area area}
}
set units {ps 1e-12 fJ 1e-15 fF 1e-15 pW 1e-12 um2 1}

proc cells_of {line} { lmap x [split [string trim [string trim $line] |] |] {string trim $x} }

# The markdown table whose header starts with first: {header rows}.
proc md_table {text first} {
    set lines [split $text \n]
    set k [lsearch -glob $lines "| $first *"]
    if {$k < 0} { error "datasheet: no table starting '$first'" }
    set rows {}
    foreach line [lrange $lines $k+2 end] {
        if {![string match |* $line]} break
        lappend rows [cells_of $line]
    }
    list [cells_of [lindex $lines $k]] $rows
}

# Rows of the timing table: {label corner} -> {key value(SI) kind}.
proc figures_of {text} {
    lassign [md_table $text "cell / arc"] head rows
    set out {}
    foreach r $rows {
        set label [string map {** ""} [lindex $r 0]]
        set corner [lindex $r 1]
        foreach h [lrange $head 2 end] v [lrange $r 2 end] {
            set unit [lindex $h end]
            set col [lsearch -inline [dict keys $::columns] [lindex [split $h] 0]*]
            if {$col eq "" || ![dict exists $::units $unit]} { error "datasheet: column '$h'" }
            lassign [dict get $::columns $col] kind keys
            foreach key $keys x [split $v /] {
                if {![string is double -strict [string trim $x]]} { error "datasheet: '$v' in $label $corner" }
                dict set out [list $label $corner] $key [list [expr {[string trim $x] * [dict get $::units $unit]}] $kind]
            }
        }
    }
    return $out
}

# The datasheet's point: input transition (s) and load (F).
proc point_of {text} {
    if {![regexp {input transition ([0-9.]+) ps[^.]*load ([0-9.]+) fF} $text -> s l]} {
        error "datasheet: no stated point"
    }
    list [expr {$s * 1e-12}] [expr {$l * 1e-15}]
}

# --- references ---------------------------------------------------------------------

# Layout boundary (um): Magic's FIXED_BBOX in the rebuilt .mag, scaled by the
# .mag's magscale and the kit tech's GDS scalefactor (nm per lambda).
proc boundary {cell} {
    set mag [bench::slurp [file join [built $cell] $cell.mag]]
    if {![regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $mag -> x0 y0 x1 y1]} {
        error "layout: no FIXED_BBOX"
    }
    regexp -line {^magscale (\d+) (\d+)} $mag -> m1 m2
    set tech [bench::slurp [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    if {![regexp {cifoutput.*?scalefactor\s+(\d+)\s} $tech -> nm]} { error "tech: no cifoutput scalefactor" }
    set u [expr {$nm * 1e-3 * $m1 / double($m2)}]
    list [expr {($x1 - $x0) * $u}] [expr {($y1 - $y0) * $u}]
}

# Reference figures of the cell's rows from the bench results of a corner.
proc cell_refs {r cases vdd load} {
    set out {}
    set leak {}
    foreach c $cases {
        if {[dict get $c kind] eq "static"} {
            lappend leak [dict get [bench::static_figures $r $c $vdd] leakage]
        }
    }
    set half [expr {$load * $vdd * $vdd / 2}]
    foreach c $cases {
        if {[dict get $c kind] ne "arc"} continue
        set f [bench::arc_figures $r $c $vdd]
        set ref [dict create]
        foreach k {cell_rise cell_fall rise_transition fall_transition} { dict set ref $k [dict get $f $k] }
        dict set ref rise_energy [expr {[dict get $f rise_energy] - $half}]
        dict set ref fall_energy [expr {[dict get $f fall_energy] - $half}]
        dict set ref cin [expr {([dict get $f cin_rise] + [dict get $f cin_fall]) / 2}]
        dict set ref leakage [expr {[tcl::mathop::+ {*}$leak] / [llength $leak]}]
        dict set ref area [expr {[tcl::mathop::* {*}[boundary $::cell]]}]
        dict set out "[dict get $c pin]->Y" $ref
    }
    return $out
}

# A kit peer's figures from the kit's Liberty at the point (what it states).
proc kit_refs {corner peer arc slew load} {
    set file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [spec corners $corner kit_lib]]
    set name sky130_fd_sc_hd__$peer
    set L [lib::load_cell $file $name]
    set u [lib::units $L]
    lassign [split $arc >] in out
    set in [string trimright $in -]
    set t [lib::timing $L $name $out $in]
    set p [lib::power $L $name $out $in]
    set ref [dict create]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        dict set ref $k [expr {[lib::interp [lib::table $L $t $k] $slew $load] * [dict get $u time]}]
    }
    foreach k {rise fall} {
        dict set ref ${k}_energy [expr {[lib::interp [lib::table $L $p ${k}_power] $slew $load] * [dict get $u energy]}]
    }
    dict set ref cin [expr {[lib::attr [lib::pin $L $name $in] capacitance] * [dict get $u cap]}]
    set lk [lmap g [lib::groups [lib::cell $L $name] leakage_power] {lib::attr $g value}]
    dict set ref leakage [expr {[tcl::mathop::+ {*}$lk] / [llength $lk] * [dict get $u leak]}]
    dict set ref area [lib::attr [lib::cell $L $name] area]
    return $ref
}

# --- the gate ------------------------------------------------------------------------

# Every figure of the datasheet text against the references; error listing
# the misses, else the ok lines.
proc gate {text refs} {
    set figs [figures_of $text]
    set ok {}
    set bad {}
    foreach key [dict keys $refs] {
        if {![dict exists $figs $key]} { lappend bad "row [join $key { }] missing"; continue }
    }
    dict for {key row} $figs {
        lassign $key label corner
        set arc [lindex $label end]
        if {![dict exists $refs $key]} { lappend bad "row [join $key { }] has no reference"; continue }
        dict for {k vk} $row {
            lassign $vk v kind
            set ref [dict get $refs $key $k]
            set msg "$label $corner $k: datasheet [bench::fmt $kind $v], [dict get $refs $key source] [bench::fmt $kind $ref]"
            if {[bench::within $kind $v $ref]} { lappend ok $msg } else { lappend bad $msg }
        }
    }
    if {[llength $bad]} { error "mismatch: [join $bad {; }]" }
    return $ok
}

# The device table against the extracted netlist: per type and gate, the
# fingers' count, W, L and the terminals (a node that is no pin is "(inner)").
proc device_checks {text cell} {
    set net [bench::slurp [bench::netlist $cell tt_025C_1v80]]
    set pins [bench::pins $net $cell]
    set devs {}
    foreach line [split $net \n] {
        set w [regexp -inline -all {\S+} $line]
        if {![string match -nocase x* [lindex $w 0]] || [llength $w] < 6} continue
        regexp {__(\w+)_01v8$} [lindex $w 5] -> type
        set terms [lsort [lmap t [list [lindex $w 1] [lindex $w 3]] {
            set b [bench::base $t]
            expr {$b in $pins ? $b : "(inner)"}
        }]]
        array set kv {}
        foreach p [lrange $w 6 end] { lassign [split $p =] k v; set kv($k) $v }
        dict lappend devs [list $type [bench::base [lindex $w 2]] $terms] [list $kv(w) $kv(l)]
    }
    lassign [md_table $text "type | gate"] head rows
    set out {}
    foreach r $rows {
        lassign $r type gate terms wf l bottom top
        set key [list $type $gate [lsort [lmap t [split $terms ,] {string trim $t}]]]
        if {![dict exists $devs $key]} { error "devices: no $key in the extracted netlist" }
        set got [dict get $devs $key]
        set n [expr {$bottom + $top}]
        if {[llength $got] != $n} { error "devices: $key has [llength $got] fingers, datasheet $n" }
        foreach d $got {
            lassign $d dw dl
            if {abs($dw - [lindex $wf 0]) > 1e-6 || abs($dl - $l) > 1e-6} {
                error "devices: $key finger W $dw L $dl, datasheet W [lindex $wf 0] L $l"
            }
        }
        lappend out "devices $type $gate ($terms): $n fingers of W [lindex $wf 0] L $l as extracted"
        dict unset devs $key
    }
    if {[dict size $devs]} { error "devices: extracted but not in the datasheet: [dict keys $devs]" }
    return $out
}

# --- run -------------------------------------------------------------------------------

set text [bench::slurp $ds_file]
lassign [point_of $text] slew load
set jobs {}
foreach corner $corners {
    set net [bench::slurp [bench::netlist $cell $corner]]
    set cases {}
    foreach pin $inputs { lappend cases [bench::arc d$pin $cell $pin $slew $load] }
    foreach st $states { lappend cases [bench::static s[join $st ""] $cell $st] }
    set d [bench::run_dir $cell bench_datasheet/$corner]
    dict set jobs $corner [list $d [bench::deck $corner [dict create $cell $net] $cases]]
    dict set all $corner $cases
}
set res [bench::run $jobs]

set refs {}
foreach corner $corners {
    set vdd [dict get [bench::corner $corner] vdd]
    dict for {arc ref} [cell_refs [dict get $res $corner] [dict get $all $corner] $vdd $load] {
        dict set refs [list "$cell $arc" $corner] [dict merge $ref {source bench}]
    }
}
# Kit peer rows: every row of the table that is not the cell's.
dict for {key row} [figures_of $text] {
    lassign $key label corner
    if {[lindex $label 0] eq $cell} continue
    dict set refs $key [dict merge [kit_refs $corner {*}$label $slew $load] {source "kit Liberty"}]
}

puts [format "ok: datasheet point: input transition %.4g ps, load %.4g fF" [expr {$slew * 1e12}] [expr {$load * 1e15}]]
foreach line [gate $text $refs] { puts "ok: $line" }
foreach line [device_checks $text $cell] { puts "ok: $line" }
lassign [boundary $cell] w h
if {![regexp {([0-9.]+) x ([0-9.]+) um} $text -> dw dh] || abs($dw - $w) > 1e-6 || abs($dh - $h) > 1e-6} {
    error "datasheet size does not match the layout boundary [format %.3f $w] x [format %.3f $h] um"
}
puts "ok: size $dw x $dh um equals the layout boundary"

# --- copies in build/: just past, planted -------------------------------------------------

# The text with one figure of a row replaced (side 0/1 of "r / f" fields).
proc patch {text label corner col side value} {
    set out {}
    set hit 0
    lassign [md_table $text "cell / arc"] head
    set c [lsearch -glob $head "$col*"]
    foreach line [split $text \n] {
        set f [cells_of $line]
        if {[string match |* $line] && [string map {** ""} [lindex $f 0]] eq $label && [lindex $f 1] eq $corner} {
            set parts [split [lindex $f $c] /]
            lset parts [expr {[llength $parts] > 1 ? $side : 0}] " $value "
            lset f $c [string trim [join $parts /]]
            set line "| [join $f { | }] |"
            set hit 1
        }
        lappend out $line
    }
    if {!$hit} { error "patch: no row $label $corner" }
    join $out \n
}

proc cell_of {text label corner col side} {
    lassign [md_table $text "cell / arc"] head rows
    set c [lsearch -glob $head "$col*"]
    foreach r $rows {
        if {[string map {** ""} [lindex $r 0]] eq $label && [lindex $r 1] eq $corner} {
            set parts [split [lindex $r $c] /]
            return [string trim [lindex $parts [expr {[llength $parts] > 1 ? $side : 0}]]]
        }
    }
}

set dir [file join $::root build $cell run bench_datasheet copies]
file mkdir $dir
set n 0
proc judge {name text must} {
    lib::write_text [file join $::dir copy[incr ::n].md] $text
    set bad [catch {gate $text $::refs} msg]
    set why [lindex [split [string range $msg 10 end] \;] 0]
    verdict $must $bad $msg "datasheet copy, $name: $why" "datasheet copy, $name passes"
}

# Just past each kind's tolerance, both sides, on the A->Y tt row.
set row [list "$cell A->Y" tt_025C_1v80]
foreach {col side key kind} {delay 0 cell_rise delay delay 1 cell_fall delay
        transition 0 rise_transition transition transition 1 fall_transition transition
        energy 0 rise_energy energy energy 1 fall_energy energy
        {C in} 0 cin capacitance leakage 0 leakage leakage area 0 area area} {
    set ref [dict get $refs $row $key]
    set unit [dict get $units [lindex [lsearch -inline [lindex [md_table $text "cell / arc"] 0] "$col*"] end]]
    foreach v [bench::just_past $kind $ref] must {fail fail pass pass} side_ {hi lo hi lo} {
        judge "$key just [expr {$must eq "fail" ? "past" : "inside"}] $side_ ([bench::fmt $kind $v], reference [bench::fmt $kind $ref])" \
            [patch $text {*}$row $col $side [format %.6g [expr {$v / $unit}]]] $must
    }
}

# Planted: a factor of 2, swapped edges, A and EN exchanged, min for max.
foreach {col side} {delay 0 transition 1 energy 0 {C in} 0 leakage 0 area 0} {
    set v [cell_of $text {*}$row $col $side]
    judge "$col [expr {$side ? "fall" : "rise"}] x2" [patch $text {*}$row $col $side [expr {$v * 2}]] fail
    judge "$col [expr {$side ? "fall" : "rise"}] x0.5" [patch $text {*}$row $col $side [expr {$v * 0.5}]] fail
}
foreach col {delay transition energy} {
    set r [cell_of $text {*}$row $col 0]
    set f [cell_of $text {*}$row $col 1]
    judge "$col rise and fall swapped" [patch [patch $text {*}$row $col 0 $f] {*}$row $col 1 $r] fail
}
set t2 $text
foreach col {delay transition} side {0 0} {
    set t2 [patch $t2 "$cell EN->Y" tt_025C_1v80 $col $side [cell_of $text {*}$row $col $side]]
}
judge "min for max: EN->Y given A->Y's rise delay and transition" $t2 fail
set lmin [tcl::mathfunc::min {*}[lmap c [dict get $all tt_025C_1v80] {
    if {[dict get $c kind] ne "static"} continue
    dict get [bench::static_figures [dict get $res tt_025C_1v80] $c 1.8] leakage
}]]
judge "min for max: leakage of the least leaky state for the mean" \
    [patch $text {*}$row leakage 0 [format %.4g [expr {$lmin / 1e-12}]]] fail
