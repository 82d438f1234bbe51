# Views of a cell from its characterisation: the Liberty writer, a small
# Liberty reader (for the Verilog writer, the datasheet, the kit's peers and
# the regeneration compare), the Verilog model and the one-page datasheet.
#
#   tclsh tcl/main.tcl views -cell C ?-force 1? ?-dir D?
# regenerates the Liberty of each phase-1 corner (cached in build/C/char/),
# copies it into cells/C/ (or D), writes C.v and C.datasheet.md from the
# copied Liberty, and the LEF when fetsize::lef::write exists.

namespace eval fetsize::views {}
namespace eval fetsize::views::lib {
    variable kit_text {}
}

proc fetsize::views::D {args} { ::fetsize::char::data {*}$args }
proc fetsize::views::fmt {x} { format [D number_format] $x }

# ---------------------------------------------------------------- writer

proc fetsize::views::q {s} { return "\"$s\"" }
proc fetsize::views::indices {l} { q [join [lmap x $l {fmt $x}] ", "] }

# One NLDM or power table group, kit style.
proc fetsize::views::table {ind name template rows} {
    set L [list "$ind$name ([q $template]) \{"]
    lappend L "$ind    index_1([indices [D slews]]);" "$ind    index_2([indices [D loads]]);"
    set vals [lmap r $rows { indices $r }]
    lappend L "$ind    values([join $vals ", \\\n$ind        "]);" "$ind\}"
    return $L
}

proc fetsize::views::header {name r} {
    set corner [dict get $r corner]
    set vdd [dict get $r vdd]
    set u [D units]
    set th [D thresholds]
    set n1 [llength [D slews]]
    set n2 [llength [D loads]]
    set L [list "library ([q ${name}__$corner]) \{" \
        "    technology(\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : [q [dict get $u time]];" \
        "    voltage_unit : [q [dict get $u voltage]];" \
        "    leakage_power_unit : [q [dict get $u leakage]];" \
        "    current_unit : [q [dict get $u current]];" \
        "    pulling_resistance_unit : [q [dict get $u resistance]];" \
        "    capacitive_load_unit([fmt 1], [q [dict get $u cap]]);" \
        "    default_cell_leakage_power : [fmt 0];" \
        "    default_fanout_load : [fmt 1];" \
        "    default_inout_pin_cap : [fmt 0];" \
        "    default_input_pin_cap : [fmt 0];" \
        "    default_max_transition : [fmt [D default_max_transition]];" \
        "    default_output_pin_cap : [fmt 0];" \
        "    default_operating_conditions : [q $corner];" \
        "    operating_conditions ([q $corner]) \{" \
        "        voltage : [fmt $vdd];" \
        "        process : [fmt 1];" \
        "        temperature : [fmt [dict get $r temp]];" \
        "        tree_type : \"balanced_tree\";" \
        "    \}"]
    set i1 [q [join [lmap x [D slews] {incr j1}] ", "]]
    set i2 [q [join [lmap x [D loads] {incr j2}] ", "]]
    lappend L "    power_lut_template (\"power_outputs_1\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1($i1);" "        index_2($i2);" "    \}" \
        "    lu_table_template (\"del_1_${n1}_${n2}\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1($i1);" "        index_2($i2);" "    \}"
    dict for {pg p} [D pg_pins] {
        set v [expr {[dict get $p net] eq "vdd" ? $vdd : 0}]
        lappend L "    voltage_map([q $pg], [fmt $v]);"
    }
    foreach {k t} [list input_threshold_pct_fall input input_threshold_pct_rise input] {
        lappend L "    $k : [fmt [dict get $th $t]];"
    }
    lappend L "    nom_process : [fmt 1];" \
        "    nom_temperature : [fmt [dict get $r temp]];" \
        "    nom_voltage : [fmt $vdd];"
    foreach {k t} {output_threshold_pct_fall output output_threshold_pct_rise output} {
        lappend L "    $k : [fmt [dict get $th $t]];"
    }
    lappend L "    slew_derate_from_library : [fmt [D slew_derate]];"
    foreach {k t} {slew_lower_threshold_pct_fall slew_lower slew_lower_threshold_pct_rise slew_lower
                   slew_upper_threshold_pct_fall slew_upper slew_upper_threshold_pct_rise slew_upper} {
        lappend L "    $k : [fmt [dict get $th $t]];"
    }
    return $L
}

# The cell's area: its floorplan width by the template height.
proc fetsize::views::area {name} {
    ::fetsize::extract::load_cell $name
    set w [::fetsize::extract::width $name]
    return [expr {$w * [dict get [::fetsize::tech template] cell_height]}]
}

# Liberty text of one corner from fetsize::char::corner's result.
proc fetsize::views::liberty {name r} {
    set info [::fetsize::char::cell $name]
    set L [header $name $r]
    set n1 [llength [D slews]]
    set n2 [llength [D loads]]
    lappend L "" "    cell ([q $name]) \{"
    set leak [dict get $r leakage]
    dict for {when v} $leak {
        lappend L "        leakage_power () \{" "            value : [fmt $v];" \
            "            when : [q $when];" "        \}"
    }
    set avg [expr {[tcl::mathop::+ {*}[dict values $leak]] / [dict size $leak]}]
    lappend L "        area : [fmt [area $name]];" "        cell_leakage_power : [fmt $avg];"
    dict for {pg p} [D pg_pins] {
        lappend L "        pg_pin ([q $pg]) \{" "            pg_type : [q [dict get $p type]];"
        if {[dict exists $p bias]} {
            lappend L "            related_bias_pin : [q [dict get $p bias]];"
        } else {
            lappend L "            physical_connection : \"device_layer\";"
        }
        lappend L "            voltage_name : [q $pg];" "        \}"
    }
    foreach pin [dict get $info inputs] {
        set c [dict get $r caps $pin]
        set mean [expr {([dict get $c rise] + [dict get $c fall]) / 2.0}]
        lappend L "        pin ([q $pin]) \{" "            capacitance : [fmt $mean];" \
            "            clock : \"false\";" "            direction : \"input\";" \
            "            fall_capacitance : [fmt [dict get $c fall]];" \
            "            max_transition : [fmt [lindex [D slews] end]];" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" \
            "            rise_capacitance : [fmt [dict get $c rise]];" "        \}"
    }
    set out [dict get $info output]
    lappend L "        pin ([q $out]) \{" "            direction : \"output\";" \
        "            function : [q [dict get $info function]];"
    set maxtr 0
    dict for {pin t} [dict get $r arcs] {
        lappend L "            internal_power () \{"
        lappend L {*}[table "                " fall_power power_outputs_1 [dict get $t fall_power]]
        lappend L "                related_pin : [q $pin];"
        lappend L {*}[table "                " rise_power power_outputs_1 [dict get $t rise_power]]
        lappend L "            \}"
        foreach q {rise_transition fall_transition} {
            set maxtr [expr {max($maxtr, [tcl::mathfunc::max {*}[concat {*}[dict get $t $q]]])}]
        }
    }
    lappend L "            max_capacitance : [fmt [lindex [D loads] end]];" \
        "            max_transition : [fmt $maxtr];" \
        "            power_down_function : \"(!VPWR + VGND)\";" \
        "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    dict for {pin t} [dict get $r arcs] {
        lappend L "            timing () \{"
        foreach q {cell_fall cell_rise fall_transition} {
            lappend L {*}[table "                " $q del_1_${n1}_${n2} [dict get $t $q]]
        }
        lappend L "                related_pin : [q $pin];"
        lappend L {*}[table "                " rise_transition del_1_${n1}_${n2} [dict get $t rise_transition]]
        lappend L "                timing_sense : [q [dict get $info sense]];" \
            "                timing_type : \"combinational\";" "            \}"
    }
    lappend L "        \}" "    \}" "\}"
    return "[join $L \n]\n"
}

# ---------------------------------------------------------------- reader
# A Liberty file as a tree of nodes: {g name args children} for groups,
# {s name value} for simple attributes, {c name args} for complex ones.
# Quotes are stripped from values and arguments.

proc fetsize::views::lib::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    variable toks [regexp -all -inline {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]} $text]
    variable at 0
    return [body]
}

proc fetsize::views::lib::next {} {
    variable toks
    variable at
    set t [lindex $toks $at]
    incr at
    return $t
}

proc fetsize::views::lib::peek {} {
    variable toks
    variable at
    return [lindex $toks $at]
}

proc fetsize::views::lib::unq {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

# Statements up to a closing brace or the end.
proc fetsize::views::lib::body {} {
    variable toks
    variable at
    set out {}
    while {$at < [llength $toks]} {
        set name [next]
        if {$name eq "\}"} break
        if {$name eq ";"} continue
        set t [next]
        if {$t eq ":"} {
            set v {}
            while {[set t [next]] ne ";" && $t ne ""} { lappend v [unq $t] }
            lappend out [list s $name [join $v " "]]
        } elseif {$t eq "("} {
            set args {}
            while {[set t [next]] ne ")" && $t ne ""} {
                if {$t ne ","} { lappend args [unq $t] }
            }
            if {[peek] eq "\{"} {
                next
                lappend out [list g $name $args [body]]
            } else {
                if {[peek] eq ";"} next
                lappend out [list c $name $args]
            }
        } else {
            ::fetsize::fail 0450 "Liberty syntax: '$name' followed by '$t'"
        }
    }
    return $out
}

# Children groups named name (optionally with first argument arg).
proc fetsize::views::lib::groups {node name {arg *}} {
    set out {}
    foreach c [lindex $node 3] {
        if {[lindex $c 0] eq "g" && [lindex $c 1] eq $name
            && [string match $arg [lindex $c 2 0]]} { lappend out $c }
    }
    return $out
}

proc fetsize::views::lib::group {node name {arg *}} {
    set g [groups $node $name $arg]
    if {![llength $g]} {
        ::fetsize::fail 0451 "Liberty: no $name ($arg) in [lindex $node 1] ([lindex $node 2])"
    }
    return [lindex $g 0]
}

proc fetsize::views::lib::attr {node name {default "\0"}} {
    foreach c [lindex $node 3] {
        if {[lindex $c 0] eq "s" && [lindex $c 1] eq $name} { return [lindex $c 2] }
    }
    if {$default ne "\0"} { return $default }
    ::fetsize::fail 0452 "Liberty: no attribute $name in [lindex $node 1] ([lindex $node 2])"
}

proc fetsize::views::lib::numbers {s} {
    return [lmap x [split $s ,] { string trim $x }]
}

# A table group as {index_1 {..} index_2 {..} values {{row} ..}}.
proc fetsize::views::lib::table {node} {
    set t {}
    foreach c [lindex $node 3] {
        if {[lindex $c 0] ne "c"} continue
        switch -- [lindex $c 1] {
            index_1 - index_2 { dict set t [lindex $c 1] [numbers [lindex $c 2 0]] }
            values { dict set t values [lmap r [lindex $c 2] { numbers $r }] }
        }
    }
    return $t
}

# The cell group of a parsed library (or of a parsed lone cell).
proc fetsize::views::lib::cell {tree name} {
    foreach n $tree {
        if {[lindex $n 0] ne "g"} continue
        if {[lindex $n 1] eq "cell" && [lindex $n 2 0] eq $name} { return $n }
        if {[lindex $n 1] eq "library"} {
            set g [groups $n cell $name]
            if {[llength $g]} { return [lindex $g 0] }
        }
    }
    ::fetsize::fail 0453 "Liberty: no cell $name"
}

proc fetsize::views::lib::read {path name} {
    cell [parse [::fetsize::read_file $path]] $name
}

# One cell of a kit Liberty, cut out of the file before parsing (the kit's
# files are 13 MB). Files are read once per process.
proc fetsize::views::lib::kit_cell {file name} {
    variable kit_text
    if {![dict exists $kit_text $file]} {
        dict set kit_text $file [::fetsize::read_file $file]
    }
    set text [dict get $kit_text $file]
    set i [string first "cell (\"$name\")" $text]
    if {$i < 0} { ::fetsize::fail 0454 "kit Liberty $file has no cell $name" }
    set j [string first "\n    cell (" $text [expr {$i + 1}]]
    if {$j < 0} { set j [string length $text] }
    return [cell [parse [string range $text $i $j]] $name]
}

# The output pin that has a timing arc from pin, and that arc.
proc fetsize::views::lib::arc {cell pin} {
    foreach p [groups $cell pin] {
        foreach t [groups $p timing] {
            if {[attr $t related_pin ""] eq $pin} { return [list $p $t] }
        }
    }
    ::fetsize::fail 0455 "Liberty: no arc from $pin in [lindex $cell 2]"
}

proc fetsize::views::lib::power {out pin} {
    foreach g [groups $out internal_power] {
        if {[attr $g related_pin ""] eq $pin} { return $g }
    }
    ::fetsize::fail 0456 "Liberty: no internal_power for $pin"
}

# Linear interpolation weights on an index, extrapolating from the end
# segments as STA does.
proc fetsize::views::lib::seg {idx x} {
    set n [llength $idx]
    set i 0
    while {$i < $n - 2 && $x > [lindex $idx [expr {$i + 1}]]} { incr i }
    set a [lindex $idx $i]
    set b [lindex $idx [expr {$i + 1}]]
    return [list $i [expr {($x - $a) / double($b - $a)}]]
}

# A table's value at (index_1 x, index_2 y), bilinear.
proc fetsize::views::lib::at {t x y} {
    lassign [seg [dict get $t index_1] $x] i u
    lassign [seg [dict get $t index_2] $y] j v
    set V [dict get $t values]
    set f00 [lindex $V $i $j]
    set f01 [lindex $V $i [expr {$j + 1}]]
    set f10 [lindex $V [expr {$i + 1}] $j]
    set f11 [lindex $V [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1-$u)*(1-$v)*$f00 + (1-$u)*$v*$f01 + $u*(1-$v)*$f10 + $u*$v*$f11}]
}

# Figures of one arc at (slew, load): delay, transition, energy, pin cap
# and the cell's leakage and area. Units as the Liberty's.
proc fetsize::views::lib::figures {cell pin slew load} {
    lassign [arc $cell $pin] out t
    set pw [power $out $pin]
    set f [dict create out [lindex $out 2] sense [attr $t timing_sense]]
    foreach q {cell_rise cell_fall rise_transition fall_transition} {
        dict set f $q [at [table [group $t $q]] $slew $load]
    }
    foreach q {rise_power fall_power} {
        dict set f $q [at [table [group $pw $q]] $slew $load]
    }
    dict set f cap [attr [group $cell pin $pin] capacitance]
    dict set f leakage [attr $cell cell_leakage_power]
    dict set f area [attr $cell area]
    return $f
}

# ---------------------------------------------------------------- compare
# Committed Liberty against the regenerated one: the same structure and
# non-numeric content, every number within rel or (for times) abs_time, or
# for other quantities the floors of tech/liberty.tcl. Returns the misses.

proc fetsize::views::lib::compare {committed regenerated rel abs_time} {
    set a [parse [::fetsize::read_file $committed]]
    set b [parse [::fetsize::read_file $regenerated]]
    set floor [dict merge [D compare_floor] [list time $abs_time]]
    return [walk $a $b "" other $rel $floor]
}

# The gate: FE-0457 naming the first misses, nothing when all are within.
proc fetsize::views::lib::check {committed regenerated rel abs_time} {
    set miss [compare $committed $regenerated $rel $abs_time]
    if {[llength $miss]} {
        ::fetsize::fail 0457 "[file tail $committed]: [llength $miss] figure(s) off the regenerated Liberty: [join [lrange $miss 0 2] {; }]"
    }
}

proc fetsize::views::lib::D {args} { ::fetsize::char::data {*}$args }

# The quantity a node's numbers are, from its name and the group it sits in.
proc fetsize::views::lib::kind {name group} {
    set tabs {cell_rise time cell_fall time rise_transition time fall_transition time
              rise_power energy fall_power energy}
    if {[dict exists $tabs $group]} {
        switch -- $name {
            index_1 { return time }
            index_2 { return cap }
            values  { return [dict get $tabs $group] }
        }
    }
    switch -glob -- $name {
        *capacitance { return cap }
        max_transition { return time }
        cell_leakage_power { return leakage }
        value { if {$group eq "leakage_power"} { return leakage } }
    }
    return other
}

proc fetsize::views::lib::walk {a b path group rel floor} {
    set miss {}
    if {[llength $a] != [llength $b]} {
        return [list "$path: [llength $a] statements committed, [llength $b] regenerated"]
    }
    set seen {}
    foreach x $a y $b {
        lassign $x kx nx ax cx
        lassign $y ky ny ay cy
        dict incr seen $nx
        set p "$path/$nx"
        if {$kx eq "g" || $kx eq "c"} { append p "([join $ax ,])" }
        if {[dict get $seen $nx] > 1} { append p "#[dict get $seen $nx]" }
        if {$kx ne $ky || $nx ne $ny} {
            lappend miss "$p: committed '$nx' where regenerated has '$ny'"
            continue
        }
        set k [kind $nx $group]
        switch -- $kx {
            g {
                if {$ax ne $ay} { lappend miss "$p: arguments '$ax' vs '$ay'" }
                lappend miss {*}[walk $cx $cy $p $nx $rel $floor]
            }
            s { lappend miss {*}[same $p $ax $ay $k $rel $floor] }
            c {
                if {[llength $ax] != [llength $ay]} {
                    lappend miss "$p: [llength $ax] vs [llength $ay] arguments"
                    continue
                }
                set r 0
                foreach u $ax v $ay {
                    incr r
                    set nu [numbers $u]
                    set nv [numbers $v]
                    if {[llength $nu] != [llength $nv]} {
                        lappend miss "$p\[$r\]: [llength $nu] vs [llength $nv] entries"
                        continue
                    }
                    set c 0
                    foreach m $nu n $nv {
                        incr c
                        lappend miss {*}[same "$p\[$r,$c\]" $m $n $k $rel $floor]
                    }
                }
            }
        }
    }
    return $miss
}

# One figure: numbers within tolerance, anything else identical.
proc fetsize::views::lib::same {p x y kind rel floor} {
    if {[string is double -strict $x] && [string is double -strict $y]} {
        set lim [expr {max($rel * abs($y), [dict get $floor $kind])}]
        if {abs($x - $y) > $lim + 1e-15} {
            return [list "$p: committed $x regenerated $y ($kind, limit $lim)"]
        }
        return {}
    }
    if {$x ne $y} { return [list "$p: committed '$x' regenerated '$y'"] }
    return {}
}

# ---------------------------------------------------------------- Verilog

# The gate primitive of a Liberty function: !(a&b..) nand, !(a|b..) nor,
# !a not, a&b.. and, a|b.. or, a buf.
proc fetsize::views::primitive {f} {
    set f [string map {" " ""} $f]
    foreach {re prim} {
        {^!\((\w+(?:&\w+)+)\)$} nand {^!\((\w+(?:\|\w+)+)\)$} nor {^!\(?(\w+)\)?$} not
        {^\(?(\w+(?:&\w+)+)\)?$} and {^\(?(\w+(?:\|\w+)+)\)?$} or {^\(?(\w+)\)?$} buf
    } {
        if {[regexp $re $f -> ins]} { return [list $prim [split $ins {&|}]] }
    }
    ::fetsize::fail 0460 "no Verilog primitive for function '$f'"
}

# Verilog model: kit-style primitive and pg pins, specify delays read from
# the Liberty files (libs: corner -> path) at tech/liberty.tcl's point.
proc fetsize::views::verilog {name libs} {
    set info [::fetsize::char::cell $name]
    set vp [D verilog]
    set si [expr {[dict get $vp slew] - 1}]
    set li [expr {[dict get $vp load] - 1}]
    set out [dict get $info output]
    set ins [dict get $info inputs]
    set pg {VPWR VGND VPB VNB}
    set G [string toupper $name]
    lassign [primitive [dict get $info function]] prim pins
    set L [list "// $name: [dict get $info function] (Liberty function)." \
        "// Written by fetsize::views::verilog; specify delays are the Liberty's" \
        "// cell_rise/cell_fall at input transition [lindex [D slews] $si] ns, load [lindex [D loads] $li] pF," \
        "// min:typ:max from [dict get $vp min]:[dict get $vp typ]:[dict get $vp max] ($name.<corner>.lib)." \
        "" "`ifndef ${G}_V" "`define ${G}_V" "" "`timescale 1ns / 1ps" "`default_nettype none" "" \
        "`celldefine" "module $name ("]
    lappend L "    [join [concat $out $ins] ",\n    "]" "`ifdef USE_POWER_PINS" \
        "    , [join $pg ", "]" "`endif" ");" "    output $out;"
    foreach i $ins { lappend L "    input  $i;" }
    lappend L "`ifdef USE_POWER_PINS"
    foreach p $pg { lappend L "    input  $p;" }
    lappend L "`else"
    foreach p $pg {
        lappend L "    [expr {[D pg_pins $p net] eq "vdd" ? "supply1" : "supply0"}] $p;"
    }
    lappend L "`endif" "" "    wire ${prim}0_out_$out;" \
        "    $prim ${prim}0 (${prim}0_out_$out, [join [lreverse $pins] ", "]);" \
        "    buf  buf0 ($out, ${prim}0_out_$out);" "" "    specify"
    set pol [expr {[dict get $info sense] eq "negative_unate" ? "-=>" : "+=>"}]
    dict for {pin d} [delays $name $libs] {
        lappend L "        ($pin $pol $out) = ([join [dict get $d rise] :], [join [dict get $d fall] :]);"
    }
    lappend L "    endspecify" "endmodule" "`endcelldefine" "" "`default_nettype wire" "`endif // ${G}_V"
    return "[join $L \n]\n"
}

# The specify delays the Liberty files give: {pin {rise {min typ max} fall
# {...}}}, each the table entry at tech/liberty.tcl's verilog point, as printed.
proc fetsize::views::delays {name libs} {
    set vp [D verilog]
    set si [expr {[dict get $vp slew] - 1}]
    set li [expr {[dict get $vp load] - 1}]
    set cells {}
    foreach m {min typ max} {
        set c [dict get $vp $m]
        if {![dict exists $cells $c]} { dict set cells $c [lib::read [dict get $libs $c] $name] }
    }
    set out {}
    foreach pin [dict keys [dict get [::fetsize::char::cell $name] arcs]] {
        foreach q {cell_rise cell_fall} e {rise fall} {
            set mtm {}
            foreach m {min typ max} {
                set t [lib::group [lindex [lib::arc [dict get $cells [dict get $vp $m]] $pin] 1] $q]
                lappend mtm [lindex [dict get [lib::table $t] values] $si $li]
            }
            dict set out $pin $e $mtm
        }
    }
    return $out
}

# The gate: every specify delay of the model equals the Liberty's (FE-0462).
proc fetsize::views::check_verilog {name path libs} {
    set want [delays $name $libs]
    set got [specify $path]
    if {[lsort [dict keys $got]] ne [lsort [dict keys $want]]} {
        ::fetsize::fail 0462 "[file tail $path]: specify arcs [dict keys $got], Liberty arcs [dict keys $want]"
    }
    dict for {pin d} $want {
        foreach e {rise fall} {
            foreach m {min typ max} w [dict get $d $e] g [dict get $got $pin $e] {
                if {![string is double -strict $g] || $g != $w} {
                    ::fetsize::fail 0462 "[file tail $path]: ($pin => [dict get [::fetsize::char::cell $name] output]) $e $m delay $g, Liberty $w"
                }
            }
        }
    }
}

# The specify delays of a Verilog model: {pin {rise {min typ max} fall {...}}}.
proc fetsize::views::specify {path} {
    set out {}
    set re {\(\s*(\w+)\s*[-+]?=>\s*\w+\s*\)\s*=\s*\(\s*([^,]+?)\s*,\s*([^)]+?)\s*\)\s*;}
    foreach {- pin r f} [regexp -all -inline $re [::fetsize::read_file $path]] {
        dict set out $pin [dict create rise [split $r :] fall [split $f :]]
    }
    return $out
}

# ---------------------------------------------------------------- datasheet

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
# terminals; widths from the cell's _defaults, checked against the layout.
# Returns {rows split}, split 1 when every group is one finger per row.
proc fetsize::views::device_rows {name} {
    set info [::fetsize::char::cell $name]
    set w [::fetsize::extract::params $name]
    set grp [dict create]
    foreach d [devices $name] {
        set net [lmap t [dict get $d terms] {
            expr {[regexp {^a_\d+_\d+#?$} $t] ? "(inner)" : $t}
        }]
        set k [list [dict get $d type] [dict get $d gate] [lsort $net]]
        dict lappend grp $k $d
    }
    set L {}
    set split 1
    dict for {k ds} $grp {
        lassign $k type gate net
        set key [dict get $info widths $type]
        set wd [dict get $w $key]
        set rows [dict create bottom 0 top 0]
        foreach d $ds {
            if {abs([dict get $d w] - $wd) > 1e-6} {
                ::fetsize::fail 0461 "$name: layout $type W [dict get $d w] differs from _defaults $key $wd (stale build?)"
            }
            dict incr rows [dict get $d row]
        }
        if {[dict get $rows bottom] != 1 || [dict get $rows top] != 1} { set split 0 }
        lappend L "| $type | $gate | [join $net {, }] | $wd ($key) | [dict get [lindex $ds 0] l] | [dict get $rows bottom] | [dict get $rows top] |"
    }
    return [list $L $split]
}

# One figures row of the datasheet table.
proc fetsize::views::fig_row {label corner f} {
    set o [dict get $f out]
    return "| $label | $corner | [ps [dict get $f cell_rise]] / [ps [dict get $f cell_fall]] | [ps [dict get $f rise_transition]] / [ps [dict get $f fall_transition]] | [fj [dict get $f rise_power]] / [fj [dict get $f fall_power]] | [ff [dict get $f cap]] | [format %.1f [expr {[dict get $f leakage] * 1000.0}]] | [format %.2f [dict get $f area]] |"
}

# The one-page datasheet: from the cell's Liberty (libs: corner -> path),
# the kit peers' Liberty at the same point, the layout's devices.
proc fetsize::views::datasheet {name libs} {
    set info [::fetsize::char::cell $name]
    set pt [D datasheet]
    set slew [dict get $pt slew]
    set load [dict get $pt load]
    set src [::fetsize::extract::load_cell $name]
    regexp -line {^#\s*\S+:\s*(.*)$} [::fetsize::read_file $src] -> title
    set width [::fetsize::extract::width $name]
    set h [dict get [::fetsize::tech template] cell_height]
    set L [list "# $name" "" "$title" "" \
        "Function `[dict get $info output] = [dict get $info function]`. Double-height cell, $width x $h um\
         (two 2.72 um rows, own SITE), area [format %.2f [area $name]] um2. Pins on li1:\
         inputs [join [dict get $info inputs] {, }], output [dict get $info output];\
         VPWR (middle rail), VGND (both outer rails), VPB (n-well), VNB (p-well)." "" \
        "## Devices" ""]
    lassign [device_rows $name] rows split
    lappend L "Devices of the extracted layout, grouped by type, gate and terminals, with their\
        parallel fingers counted per row; W per finger from the cell's `_defaults` (equal to the\
        layout's), L in um.[expr {$split ? " Every device is two fingers, one in each row." : ""}]" "" \
        "| type | gate | terminals | W per finger um | L | bottom row | top row |" \
        "| --- | --- | --- | --- | --- | --- | --- |" {*}$rows
    lappend L "" "## Timing, energy, leakage" "" \
        "At input transition [expr {$slew * 1000}] ps (20-80) and load [expr {$load * 1000}] fF, bilinear in the\
         Liberty tables (this cell: its own Liberty from ngspice on the R+C extracted layout;\
         kit peers: the kit's Liberty). Delay 50-50 %, transition 20-80 %. Energy is Liberty\
         internal energy per output transition (supply energy minus C_load V^2/2), so falls can be\
         negative. Leakage is the mean over input states." "" \
        "| cell / arc | corner | delay rise / fall ps | transition rise / fall ps | energy rise / fall fJ | C in fF | leakage pW | area um2 |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- |"
    set kitlib [file join [::fetsize::kit] libs.ref sky130_fd_sc_hd lib]
    foreach corner [dict keys $libs] {
        set c [lib::read [dict get $libs $corner] $name]
        foreach pin [dict keys [dict get $info arcs]] {
            set f [lib::figures $c $pin $slew $load]
            lappend L [fig_row "**$name** $pin->[dict get $f out]" $corner $f]
        }
        set kl [file join $kitlib [::fetsize::spice::corner $corner kit_lib]]
        foreach {peer pin} [dict get $info peers] {
            set f [lib::figures [lib::kit_cell $kl $peer] $pin $slew $load]
            lappend L [fig_row "[string map {sky130_fd_sc_hd__ {}} $peer] $pin->[dict get $f out]" $corner $f]
        }
    }
    lappend L "" "Kit peers are sky130_fd_sc_hd cells ([join [dict keys [dict get $info peers]] {, }])\
        read from \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib at the same corner; their\
        single-height area is as the kit states." \
        "Written by `tclsh tcl/main.tcl views -cell $name` from $name.<corner>.lib; do not edit."
    return "[join $L \n]\n"
}

# ---------------------------------------------------------------- command

# Rebuild the layout, regenerate (cached) Liberty, copy it into dir, then
# the Verilog, the datasheet and the LEF from what was copied.
proc fetsize::views::write {name dir force} {
    file mkdir $dir
    # every view starts from the layout rebuilt from source (the template and
    # painter count as much as the cell's own Tcl)
    set layout [::fetsize::build_dir $name]
    ::fetsize::extract::all $name {} $layout
    set libs {}
    foreach {corner lib} [::fetsize::char::libraries $name {} $force] {
        set dst [file join $dir $name.$corner.lib]
        ::fetsize::write_file $dst [::fetsize::read_file $lib]
        dict set libs $corner $dst
    }
    ::fetsize::write_file [file join $dir $name.v] [verilog $name $libs]
    ::fetsize::write_file [file join $dir $name.datasheet.md] [datasheet $name $libs]
    set out [concat [dict values $libs] [file join $dir $name.v] [file join $dir $name.datasheet.md]]
    if {[info commands ::fetsize::lef::write] ne ""} {
        lappend out [::fetsize::lef::write $name $dir -from $layout]
    }
    return $out
}

namespace eval fetsize::cmd {}

proc fetsize::cmd::views {args} {
    set o [::fetsize::parse_args views {-cell !required -force 0 -dir ""} $args]
    set cell [dict get $o cell]
    set dir [dict get $o dir]
    if {$dir eq ""} { set dir [::fetsize::cell_dir $cell] }
    set t0 [clock milliseconds]
    set files [::fetsize::views::write $cell $dir [dict get $o force]]
    puts "views $cell ([format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s): [join $files {, }]"
}
