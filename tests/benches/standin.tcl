# A stand-in for fe_dcotrim4_1 while the cell is drawn on another branch:
# hand-written netlists in the style of Magic's R+C extraction (device lines
# X<n> d g s b model ..., pin nodes split as <pin>.t<n> by resistors, caps to
# VNB), its Verilog model, and Liberty, datasheet and ring figures written
# from the benches' own runs (so they test the gates' reading and their
# planted copies, not the characteriser). Written into build/standin/, never
# into cells/. Run:  tclsh tests/benches/standin.tcl
# then the benches with FETSIZE_BENCH_CELLS=build/standin.
# Delete this file when the cell lands in main.
#
# The circuit: a main inverter (4 fingers) and four tristate units of 1, 2,
# 4, 8 fingers: nMOS Y - A - x - Tk - VGND, pMOS VPWR - TkB - x - A - Y, with
# TkB = !Tk from a small inverter per bit.
source [file join [file dirname [info script]] .. lib.tcl]
source [file join $::root tests benches bench.tcl]
source [file join $::root tests benches ring.tcl]

namespace eval standin {
    variable cell fe_dcotrim4_1
    variable out [file join $::root build standin fe_dcotrim4_1]
    variable n 0
    variable lines {}
    variable pins {A T0 T1 T2 T3 VGND VNB VPB VPWR Y}
}

# A device: terminals are {node kind}: pin terminals become <pin>.tN with a
# resistor to the pin, inner ones <node>.tN with a resistor to <node>.t0.
proc standin::dev {type d g s w {rs 1.0} {cs 1.0}} {
    variable n
    variable lines
    variable pins
    set b [expr {$type eq "n" ? "VNB" : "VPB"}]
    set terms {}
    foreach {node r c} [list $d 8 0.02 $g 60 0.04 $s 8 0.02 $b 100 0.01] {
        set t $node.t[incr ::standin::tn($node)]
        lappend lines [format "R%s %s %s %.4g" [incr ::standin::rn] $node $t [expr {$r * $rs}]]
        lappend lines [format "C%s %s VNB %.4gf" [incr ::standin::cn] $t [expr {$c * $cs}]]
        lappend terms $t
    }
    set m [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set a [format %.5g [expr {0.26 * $w}]]
    lappend lines [format "X%d %s %s %s %s %s ad=%s pd=%.4g as=%s ps=%.4g w=%s l=0.15" \
        $n [lindex $terms 0] [lindex $terms 1] [lindex $terms 2] [lindex $terms 3] $m \
        $a [expr {2 * $w + 0.52}] $a [expr {2 * $w + 0.52}] $w]
    incr n
}

proc standin::netlist {corner} {
    variable cell
    variable lines {}
    variable n 0
    array unset ::standin::tn
    set ::standin::rn 0
    set ::standin::cn 0
    set k [expr {[string match ss* $corner] ? 1.1 : 1.0}]
    # main inverter: four fingers
    for {set f 0} {$f < 4} {incr f} {
        dev n Y A VGND 0.65 $k $k
        dev p Y A VPWR 0.68 $k $k
    }
    # units: 2^b fingers, each finger its own stack
    for {set b 0} {$b < 4} {incr b} {
        set tb a_tb$b
        dev n $tb T$b VGND 0.42 $k $k
        dev p $tb T$b VPWR 0.42 $k $k
        for {set f 0} {$f < (1 << $b)} {incr f} {
            dev n Y A a_n${b}_$f 0.42 $k $k
            dev n a_n${b}_$f T$b VGND 0.42 $k $k
            dev p Y A a_p${b}_$f 0.42 $k $k
            dev p a_p${b}_$f $tb VPWR 0.42 $k $k
        }
    }
    set out [list "* stand-in for $cell (tests/benches/standin.tcl), not extracted" "" \
                 ".subckt $cell A T0 T1 T2 T3 VGND VNB VPB VPWR Y"]
    # devices first, as Magic writes them
    lappend out {*}[lsearch -all -inline $lines X*] {*}[lsearch -all -inline $lines R*] \
        {*}[lsearch -all -inline $lines C*]
    # wiring caps of the pins
    foreach {a b c} {Y VNB 1.2 Y VPWR 0.4 Y VGND 0.3 A VNB 0.8 A Y 0.3 T0 VNB 0.3 T1 VNB 0.3
                     T2 VNB 0.4 T3 VNB 0.5 VPWR VNB 1.0 VGND VNB 1.5 VPB VNB 1.5} {
        lappend out [format "C%s %s %s %.4gf" [incr ::standin::cn] $a $b [expr {$c * $k}]]
    }
    lappend out ".ends" ""
    return [join $out \n]
}

# --- the Verilog model ---------------------------------------------------------

proc standin::when {code} {
    join [lmap b {3 2 1 0} { expr {($code >> $b) & 1 ? "T$b" : "!T$b"} }] &
}
proc standin::sdf {code} {
    join [lmap b {3 2 1 0} { format "T%d == 1'b%d" $b [expr {($code >> $b) & 1}] }] " && "
}

proc standin::verilog {dly} {
    variable cell
    set o [list "// $cell: !A (Liberty function); stand-in (tests/benches/standin.tcl)." \
        "`timescale 1ns / 1ps" "`celldefine" "module $cell (" "    Y," "    A," "    T0," "    T1," "    T2," "    T3" \
        "`ifdef USE_POWER_PINS" "    , VPWR, VGND, VPB, VNB" "`endif" ");" \
        "    output Y;" "    input  A;" "    input  T0;" "    input  T1;" "    input  T2;" "    input  T3;" \
        "`ifdef USE_POWER_PINS" "    input  VPWR;" "    input  VGND;" "    input  VPB;" "    input  VNB;" "`else" \
        "    supply1 VPWR;" "    supply0 VGND;" "    supply1 VPB;" "    supply0 VNB;" "`endif" \
        "    not not0 (Y, A);" "    specify"]
    dict for {code rf} $dly {
        lassign $rf r f
        set c [expr {$code eq "dflt" ? "ifnone" : "if ([string map {& " && "} [when $code]])"}]
        lappend o [format "        %s (A -=> Y) = (%.4f, %.4f);" $c [expr {$r * 1e9}] [expr {$f * 1e9}]]
    }
    lappend o "    endspecify" "endmodule" "`endcelldefine" ""
    join $o \n
}

# --- characterisation by the benches' own runs --------------------------------

proc standin::model {} {
    variable cell
    dict create cell $cell inputs {A T0 T1 T2 T3} output Y pg {VGND 0 VNB 0 VPB p VPWR p} \
        function "!A" code {T0 T1 T2 T3}
}

# Table axes (SI) from fe_dcoen_1's Liberty: the project's template.
proc standin::axes {} {
    set L [lib::load [file join $::root cells fe_dcoen_1 fe_dcoen_1.tt_025C_1v80.lib]]
    set t [lib::table $L [lib::timing $L fe_dcoen_1 Y A] cell_rise]
    list [dict get $t slew] [dict get $t load]
}

variable standin::points {{0 0} {1 1} {2 2} {3 3} {4 4} {5 5} {6 6} {2 0}}
variable standin::ds {50e-12 5e-15}

proc standin::cases {} {
    variable cell
    variable points
    variable ds
    lassign [axes] slews loads
    set m [model]
    set out {}
    for {set code 0} {$code < 16} {incr code} {
        set h [bench::code_state {T0 T1 T2 T3} $code]
        foreach pt $points {
            lassign $pt i j
            lappend out [bench::arc c${code}_$i$j $cell A [lindex $slews $i] [lindex $loads $j] $h]
        }
        lappend out [bench::arc ds$code $cell A {*}$ds $h]
    }
    foreach pin {T0 T1 T2 T3} {
        foreach a {0 1} {
            set h [dict create A $a]
            foreach q {T0 T1 T2 T3} { if {$q ne $pin} { dict set h $q 0 } }
            lappend out [bench::arc cap_${pin}_$a $cell $pin [lindex $slews 2] [lindex $loads 0] $h 0]
        }
    }
    foreach st [bench::states {A T0 T1 T2 T3}] { lappend out [bench::static s[bench::sid $st] $cell $st] }
    return $out
}

proc standin::characterise {} {
    variable cell
    variable out
    set jobs {}
    set cases [cases]
    foreach corner [bench::corners] {
        set net [bench::slurp [bench::netlist $cell $corner]]
        set jobs [dict merge $jobs [bench::jobs $cell standin $corner [model] [dict create $cell $net] $cases]]
    }
    set res [bench::by_corner [bench::run $jobs]]
    set figs {}
    foreach corner [bench::corners] {
        set r [dict get $res $cell/$corner]
        set vdd [bench::vdd $corner]
        foreach c $cases {
            set id [dict get $c id]
            if {[dict get $c kind] eq "arc"} {
                set f [bench::arc_figures $r $c $vdd]
                dict set f load [dict get $c load]
                dict set figs $corner $id $f
            } else {
                dict set figs $corner $id [bench::static_figures $r $c $vdd]
            }
        }
    }
    return $figs
}

# --- Liberty ----------------------------------------------------------------------

# Least-squares plane v = a + b*s + c*l through the simulated points, for the
# table entries nobody simulated (nothing checks those).
proc standin::plane {pts} {
    set n [llength $pts]
    foreach k {ss sl ll s l v sv lv} { set $k 0.0 }
    foreach p $pts {
        lassign $p x y z
        set ss [expr {$ss + $x*$x}]; set sl [expr {$sl + $x*$y}]; set ll [expr {$ll + $y*$y}]
        set s [expr {$s + $x}]; set l [expr {$l + $y}]; set v [expr {$v + $z}]
        set sv [expr {$sv + $x*$z}]; set lv [expr {$lv + $y*$z}]
    }
    # normal equations [n s l; s ss sl; l sl ll] [a b c] = [v sv lv]
    set A [list [list $n $s $l $v] [list $s $ss $sl $sv] [list $l $sl $ll $lv]]
    for {set i 0} {$i < 3} {incr i} {
        for {set k [expr {$i + 1}]} {$k < 3} {incr k} {
            set f [expr {[lindex $A $k $i] / [lindex $A $i $i]}]
            for {set j $i} {$j < 4} {incr j} {
                lset A $k $j [expr {[lindex $A $k $j] - $f * [lindex $A $i $j]}]
            }
        }
    }
    set x {0 0 0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set t [lindex $A $i 3]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} { set t [expr {$t - [lindex $A $i $j] * [lindex $x $j]}] }
        lset x $i [expr {$t / [lindex $A $i $i]}]
    }
    return $x
}

proc standin::fmt_idx {xs unit} { join [lmap x $xs {format %.10f [expr {$x / $unit}]}] ", " }

# A 7x7 table of one figure key of a code (unit: ns or pJ).
proc standin::table {name tmpl figs code key unit {half 0}} {
    variable points
    lassign [axes] slews loads
    set pts {}
    foreach pt $points {
        lassign $pt i j
        set f [dict get $figs c${code}_$i$j]
        set v [dict get $f $key]
        if {$half} { set v [expr {$v - [dict get $f load] * $half / 2}] }
        dict set exact $i,$j $v
        lappend pts [list [lindex $slews $i] [lindex $loads $j] $v]
    }
    lassign [plane $pts] a b c
    set rows {}
    for {set i 0} {$i < 7} {incr i} {
        set r {}
        for {set j 0} {$j < 7} {incr j} {
            set v [expr {[dict exists $exact $i,$j] ? [dict get $exact $i,$j]
                         : $a + $b * [lindex $slews $i] + $c * [lindex $loads $j]}]
            lappend r [format %.10f [expr {$v / $unit}]]
        }
        lappend rows "\"[join $r {, }]\""
    }
    set ind "                "
    return [list "$ind$name (\"$tmpl\") \{" \
        "$ind    index_1(\"[fmt_idx $slews 1e-9]\");" "$ind    index_2(\"[fmt_idx $loads 1e-12]\");" \
        "$ind    values([join $rows ", \\\n$ind        "]);" "$ind\}"]
}

proc standin::slowest {figs} {
    set worst 0
    set slow 0
    for {set code 0} {$code < 16} {incr code} {
        set f [dict get $figs c${code}_33]
        set d [expr {[dict get $f cell_rise] + [dict get $f cell_fall]}]
        if {$d > $worst} { set worst $d; set slow $code }
    }
    return $slow
}

proc standin::liberty {corner figs} {
    variable cell
    set c [bench::corner $corner]
    set vdd [dict get $c vdd]
    set e2 [expr {$vdd * $vdd}]
    set L [list "library (\"${cell}__$corner\") \{" "    technology(\"cmos\");" "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" "    leakage_power_unit : \"1nW\";" \
        "    current_unit : \"1mA\";" "    capacitive_load_unit(1.0000000000, \"pf\");" \
        "    power_lut_template (\"power_outputs_1\") \{" "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" "    \}" \
        "    lu_table_template (\"del_1_7_7\") \{" "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" "        index_1(\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2(\"1, 2, 3, 4, 5, 6, 7\");" "    \}"]
    foreach a {input_threshold_pct output_threshold_pct} { foreach e {fall rise} { lappend L "    ${a}_$e : 50.0;" } }
    foreach e {fall rise} { lappend L "    slew_lower_threshold_pct_$e : 20.0;" "    slew_upper_threshold_pct_$e : 80.0;" }
    lappend L "    slew_derate_from_library : 1.0;" "" "    cell (\"$cell\") \{"
    set leaks {}
    foreach st [bench::states {A T0 T1 T2 T3}] {
        set w [join [lmap {p v} $st {expr {$v ? $p : "!$p"}}] &]
        set lk [dict get $figs s[bench::sid $st] leakage]
        lappend leaks $lk
        lappend L "        leakage_power () \{" [format "            value : %.10f;" [expr {$lk / 1e-9}]] \
            "            when : \"$w\";" "        \}"
    }
    lappend L "        area : [area];" [format "        cell_leakage_power : %.10f;" [expr {[tcl::mathop::+ {*}$leaks] / [llength $leaks] / 1e-9}]]
    foreach {p t} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend L "        pg_pin (\"$p\") \{" "            pg_type : \"$t\";" "            voltage_name : \"$p\";" "        \}"
    }
    # A: capacitance at code 0 (the cap point); T pins: mean over A = 0, 1
    set f [dict get $figs c0_20]
    set caps [dict create A [list [dict get $f cin_rise] [dict get $f cin_fall]]]
    foreach pin {T0 T1 T2 T3} {
        set r 0; set fl 0
        foreach a {0 1} {
            set r [expr {$r + [dict get $figs cap_${pin}_$a cin_rise] / 2}]
            set fl [expr {$fl + [dict get $figs cap_${pin}_$a cin_fall] / 2}]
        }
        dict set caps $pin [list $r $fl]
    }
    dict for {pin rf} $caps {
        lassign $rf r fl
        lappend L "        pin (\"$pin\") \{" [format "            capacitance : %.10f;" [expr {($r + $fl) / 2 / 1e-12}]] \
            "            direction : \"input\";" [format "            fall_capacitance : %.10f;" [expr {$fl / 1e-12}]] \
            [format "            rise_capacitance : %.10f;" [expr {$r / 1e-12}]] "            max_transition : 1.5;" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" "        \}"
    }
    lassign [axes] slews loads
    set worst 0
    for {set code 0} {$code < 16} {incr code} {
        set f [dict get $figs c${code}_66]
        set worst [expr {max($worst, [dict get $f rise_transition], [dict get $f fall_transition])}]
    }
    lappend L "        pin (\"Y\") \{" "            direction : \"output\";" "            function : \"!A\";" \
        [format "            max_capacitance : %.10f;" [expr {[lindex $loads end] / 1e-12}]] \
        [format "            max_transition : %.10f;" [expr {$worst / 1e-9}]] \
        "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    set slow [slowest $figs]
    foreach code [list {*}[lsearch -all [lrepeat 16 x] x] dflt] {
        set k [expr {$code eq "dflt" ? $slow : $code}]
        set cond [expr {$code eq "dflt" ? {} : [list "                when : \"[when $code]\";"]}]
        lappend L "            internal_power () \{" \
            {*}[table fall_power power_outputs_1 $figs $k fall_energy 1e-12 $e2] \
            "                related_pin : \"A\";" \
            {*}[table rise_power power_outputs_1 $figs $k rise_energy 1e-12 $e2] \
            {*}$cond "            \}"
    }
    foreach code [list {*}[lsearch -all [lrepeat 16 x] x] dflt] {
        set k [expr {$code eq "dflt" ? $slow : $code}]
        set cond [expr {$code eq "dflt" ? {} : [list "                sdf_cond : \"[sdf $code]\";" "                when : \"[when $code]\";"]}]
        lappend L "            timing () \{" \
            {*}[table cell_fall del_1_7_7 $figs $k cell_fall 1e-9] \
            {*}[table cell_rise del_1_7_7 $figs $k cell_rise 1e-9] \
            {*}[table fall_transition del_1_7_7 $figs $k fall_transition 1e-9] \
            "                related_pin : \"A\";" \
            {*}[table rise_transition del_1_7_7 $figs $k rise_transition 1e-9] \
            {*}$cond "                timing_sense : \"negative_unate\";" "                timing_type : \"combinational\";" \
            "            \}"
    }
    lappend L "        \}" "    \}" "\}" ""
    join $L \n
}

# A layout stub: the boundary the datasheet states (20.02 um2, 3.68 x 5.44).
proc standin::mag {} {
    return "magic\ntech sky130A\nmagscale 1 2\nstring FIXED_BBOX 0 0 736 1088\n<< end >>\n"
}

# --- datasheet ------------------------------------------------------------------

# The device table: extracted devices grouped by type, gate (a pin, else
# "(inner)") and terminals, all counted in the bottom row.
proc standin::devices {net} {
    set pins {A T0 T1 T2 T3 VGND VNB VPB VPWR Y}
    set devs {}
    foreach line [split $net \n] {
        set w [regexp -inline -all {\S+} $line]
        if {![string match X* [lindex $w 0]]} continue
        regexp {__(\w+)_01v8$} [lindex $w 5] -> type
        set g [bench::base [lindex $w 2]]
        set terms [join [lsort [lmap t [list [lindex $w 1] [lindex $w 3]] {
            set b [bench::base $t]; expr {$b in $pins ? $b : "(inner)"}
        }]] ", "]
        regexp {w=(\S+)} $line -> wd
        dict lappend devs [list $type [expr {$g in $pins ? $g : "(inner)"}] $terms] $wd
    }
    set out {}
    dict for {k ws} $devs {
        lassign $k type g terms
        foreach wd [lsort -unique $ws] {
            set n [llength [lsearch -all $ws $wd]]
            lappend out "| $type | $g | $terms | $wd | 0.15 | $n | 0 |"
        }
    }
    return $out
}

# The layout's area (um2) and size, as the benches read the boundary.
proc standin::area {} { format %.4f [tcl::mathop::* {*}[bench::boundary $standin::cell]] }
proc standin::size {} { join [lmap x [bench::boundary $standin::cell] {format %.2f $x}] " x " }

# The datasheet in the layout the views' writer gives a cell with codes: the
# cell's row (its default arc: the slowest code), then a codes table (delay
# per code at each corner, energy at the first, ring period per corner, the
# kit stage's "-") and the summary line.
proc standin::datasheet {figs ring} {
    variable cell
    variable ds
    set corners [bench::corners]
    set first [lindex $corners 0]
    set net [bench::slurp [bench::netlist $cell $first]]
    set o [list "# $cell (stand-in)" "" "DCO ring inverter with a 4-bit binary-weighted tristate trim (stand-in views, tests/benches/standin.tcl)." "" \
        "Function `Y = !A`. Double-height cell, [size] um (two 2.72 um rows, own SITE), area [format %.2f [area]] um2." "" \
        "## Devices" "" "| type | gate | terminals | W per finger um | L | bottom row | top row |" \
        "| --- | --- | --- | --- | --- | --- | --- |" {*}[devices $net] "" \
        "## Timing, energy, leakage" "" \
        [format "At input transition %.1f ps (20-80) and load %.1f fF. This cell's row is its default arc (the slowest code); every code is below." [expr {[lindex $ds 0] * 1e12}] [expr {[lindex $ds 1] * 1e15}]] "" \
        "| cell / arc | corner | delay rise / fall ps | transition rise / fall ps | energy rise / fall fJ | C in fF | leakage pW | area um2 |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    foreach corner $corners {
        set f [dict get $figs $corner]
        set vdd [bench::vdd $corner]
        set half [expr {[lindex $ds 1] * $vdd * $vdd / 2}]
        set leaks [lmap st [bench::states {A T0 T1 T2 T3}] {dict get $f s[bench::sid $st] leakage}]
        set lk [expr {[tcl::mathop::+ {*}$leaks] / [llength $leaks]}]
        set a [dict get $f ds[slowest_ds $f]]
        lappend o [format "| **%s** A->Y | %s | %.1f / %.1f | %.1f / %.1f | %.2f / %.2f | %.2f | %.1f | %.2f |" \
            $cell $corner [expr {[dict get $a cell_rise] * 1e12}] [expr {[dict get $a cell_fall] * 1e12}] \
            [expr {[dict get $a rise_transition] * 1e12}] [expr {[dict get $a fall_transition] * 1e12}] \
            [expr {([dict get $a rise_energy] - $half) * 1e15}] [expr {([dict get $a fall_energy] - $half) * 1e15}] \
            [expr {([dict get $a cin_rise] + [dict get $a cin_fall]) / 2 * 1e15}] [expr {$lk * 1e12}] [area]]
    }
    lappend o "" "## Codes" "" "Code k = T3T2T1T0. Ring period: a ring of fe_dcoen_1 and 4 stages at the same code (the benches' ring)." "" \
        "| code | T3T2T1T0 | [join [lmap c $corners {string cat "delay $c rise / fall ps"}] { | }] | energy $first rise / fall fJ | [join [lmap c $corners {string cat "period $c ns cell / kit stage"}] { | }] |" \
        "| --- | --- | [join [lrepeat [llength $corners] ---] { | }] | --- | [join [lrepeat [llength $corners] ---] { | }] |"
    set vdd [bench::vdd $first]
    set half [expr {[lindex $ds 1] * $vdd * $vdd / 2}]
    for {set code 0} {$code < 16} {incr code} {
        set bits [join [lmap b {3 2 1 0} {expr {($code >> $b) & 1}}] ""]
        set row "| $code | $bits |"
        foreach corner $corners {
            set a [dict get $figs $corner ds$code]
            append row [format " %.1f / %.1f |" [expr {[dict get $a cell_rise] * 1e12}] [expr {[dict get $a cell_fall] * 1e12}]]
        }
        set a [dict get $figs $first ds$code]
        append row [format " %.2f / %.2f |" [expr {([dict get $a rise_energy] - $half) * 1e15}] [expr {([dict get $a fall_energy] - $half) * 1e15}]]
        foreach corner $corners {
            append row [format " %.4f / - |" [expr {[dict get $ring $corner $code period] * 1e9}]]
        }
        lappend o $row
    }
    set lsbs {}; set dnls {}
    foreach corner $corners {
        lassign [bench::lsb_dnl [dict map {k v} [dict get $ring $corner] {dict get $v period}]] lsb dnl
        lappend lsbs [format "%s %.1f / -" $corner [expr {$lsb * 1e12}]]
        lappend dnls [format "%s %.2f / -" $corner [tcl::mathfunc::max {*}[lmap x [dict values $dnl] {expr {abs($x)}}]]]
    }
    lappend o "" "Cell / kit stage: LSB ps [join $lsbs {, }]; DNL max LSB [join $dnls {, }]; area um2 [format %.2f [area]] / -." "" \
        "Written by tests/benches/standin.tcl from the benches' own runs; a stand-in, not the views." ""
    join $o \n
}

# The slowest code at the datasheet point (largest mean delay).
proc standin::slowest_ds {f} {
    set worst -1
    for {set code 0} {$code < 16} {incr code} {
        set a [dict get $f ds$code]
        set d [expr {[dict get $a cell_rise] + [dict get $a cell_fall]}]
        if {$d > $worst} { set worst $d; set slow $code }
    }
    return $slow
}

# Ring figures by the benches' own ring (ring.tcl), for the stand-in report.
proc standin::ring {} {
    variable cell
    set codes [lsearch -all [lrepeat 16 x] x]
    set jobs {}
    foreach corner [bench::corners] {
        set d [bench::run_dir $cell standin_ring/$corner]
        dict set jobs $corner [list $d [bench::ring_deck $corner $cell $codes 8e-9 5e-12]]
    }
    set res [bench::run $jobs]
    dict map {corner r} $res { bench::ring_figures $r $codes 1 [bench::vdd $corner] }
}

# tclsh standin.tcl        (netlists,) characterisation, Liberty, Verilog, ring, datasheet
# tclsh standin.tcl ring   the ring and the datasheet again from the saved figures
# tclsh standin.tcl datasheet   the datasheet again from the saved figures and ring
# With the cell drawn (cells/fe_dcotrim4_1/), its extracted netlist is used
# and only the views are written.
if {[info script] eq $::argv0} {
    file mkdir $standin::out
    set o $standin::out
    set c $standin::cell
    set ::env(FETSIZE_BENCH_CELLS) [file dirname $o]
    set drawn [file exists [file join $::root cells $c $c.tcl]]
    if {[lindex $argv 0] ni {ring datasheet}} {
        foreach corner [bench::corners] {
            set f [file join $o $c.$corner.rc.spice]
            if {$drawn} { file delete $f } else { bench::spit $f [standin::netlist $corner] }
        }
        if {$drawn} { file delete [file join $o $c.mag] } else { bench::spit [file join $o $c.mag] [standin::mag] }
        set figs [standin::characterise]
        foreach corner [bench::corners] {
            bench::spit [file join $o $c.$corner.lib] [standin::liberty $corner [dict get $figs $corner]]
        }
        set tt [dict get $figs [lindex [bench::corners] 0]]
        set dly {}
        for {set code 0} {$code < 16} {incr code} {
            dict set dly $code [list [dict get $tt ds$code cell_rise] [dict get $tt ds$code cell_fall]]
        }
        dict set dly dflt [dict get $dly [standin::slowest $tt]]
        bench::spit [file join $o $c.v] [standin::verilog $dly]
        bench::spit [file join $o figures.tcl] [list set figs $figs]
    }
    source [file join $o figures.tcl]
    if {[lindex $argv 0] eq "datasheet"} {
        source [file join $o ring.tcl]
    } else {
        set ring [standin::ring]
        bench::spit [file join $o ring.tcl] [list set ring $ring]
    }
    bench::spit [file join $o $c.datasheet.md] [standin::datasheet $figs $ring]
    puts "wrote $o"
}
