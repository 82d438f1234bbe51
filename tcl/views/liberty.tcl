# The Liberty writer: one corner's characterisation (fetsize::char::corner)
# as a kit-style Liberty library of one cell.

namespace eval fetsize::views {}

proc fetsize::views::D {args} { ::fetsize::char::data {*}$args }
proc fetsize::views::fmt {x} { format [D number_format] $x }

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
    set L [concat [method $name $r] [list "library ([q ${name}__$corner]) \{" \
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
        "    \}"]]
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
    if {[::fetsize::char::seq [dict get $r info]]} { lappend L {*}[seq_templates] }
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

# The header comment: how the figures were measured.
proc fetsize::views::method {name r} {
    set info [dict get $r info]
    set cp [D cap_point]
    set th [D thresholds]
    set W [::fetsize::char::conds $info]
    set L [list "/* $name at [dict get $r corner]: ngspice on the R+C extracted layout (fetsize::char)." \
        " * Each input edge is a linear ramp (full swing over transition / 0.6) from the DC operating" \
        " * point of its first level, the arc's side inputs at their non-controlling levels. Delay" \
        " * [dict get $th input]-[dict get $th output] %, transition [dict get $th slew_lower]-[dict get $th slew_upper] %. Internal energy: supply energy over the edge until the" \
        " * output has settled ([expr {100 * [dict get [D sim] settle_tol]}] % VDD) minus C_load VDD^2 / 2." \
        " * Pin capacitance: charge into the pin over its edge / VDD at input transition" \
        " * [lindex [D slews] [dict get $cp slew]-1] ns, load [lindex [D loads] [dict get $cp load]-1] pF; for an arc's input while that arc switches (Miller charge" \
        " * included[expr {[llength $W] ? "; over the states of [join $W {, }] the largest" : ""}]), for a pin with no arc with the output static (the other" \
        " * inputs at 0); capacitance is the mean of rise and fall." \
        " * Leakage: VDD * I(VDD) at the DC operating point of each input state; cell_leakage_power" \
        " * is their mean."]
    if {[llength $W]} {
        lappend L " * Timing and internal_power of the arcs from [join [dict keys [dict get $info when]] {, }]: one group per state of" \
            " * [join $W {, }] ([lindex $W 0] the LSB) with when and sdf_cond; the group without is the slowest state's."
    }
    if {[::fetsize::char::multi $info]} { lappend L {*}[method_multi $info] }
    if {[::fetsize::char::seq $info]} { lappend L {*}[method_seq $info $r] }
    lappend L " */"
    return $L
}

# The header lines of a cell with several outputs: how its groups were
# measured and how STA gets an arc where every group has a `when`.
proc fetsize::views::method_multi {info} {
    set gs [::fetsize::char::timing $info]
    set non [lmap g $gs { if {![dict get $g default] || [dict get $g sense] ne "non_unate"} continue; string cat [dict get $g from] -> [dict get $g to] }]
    set L [list " * Outputs [join [dict get $info output] {, }]: each group is timed with its side inputs held as its when states," \
        " * the output timed loaded, the other output(s) unloaded. Internal energy is the whole cell's" \
        " * supply energy, so an edge that switches two outputs counts in the groups of both."]
    if {![llength [lmap g $gs { if {![dict get $g default]} continue; set g }]]} { return $L }
    lappend L " * Unconditional arcs: for each pin pair whose every group has a when, a group without when or" \
        " * sdf_cond comes first, for STA with the condition unknown (and SDF IOPATH without COND): the" \
        " * slowest group's tables (largest cell_rise + cell_fall)"
    if {[llength $non]} {
        lset L end "[lindex $L end]; where the groups differ in sense ([join $non {, }])"
        lappend L " * it is non_unate, each table entry the largest of the groups'."
    } else {
        lset L end "[lindex $L end]."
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
    set info [dict get $r info]
    set L [header $name $r]
    lappend L "" "    cell ([q $name]) \{"
    set leak [dict get $r leakage]
    dict for {when v} $leak {
        lappend L "        leakage_power () \{" "            value : [fmt $v];" \
            "            when : [q $when];" "        \}"
    }
    set avg [expr {[tcl::mathop::+ {*}[dict values $leak]] / [dict size $leak]}]
    set area [expr {[dict exists $r area] ? [dict get $r area] : [area $name]}]
    lappend L "        area : [fmt $area];" "        cell_leakage_power : [fmt $avg];"
    if {[::fetsize::char::seq $info]} { lappend L {*}[ff_group $info] }
    dict for {pg p} [D pg_pins] {
        lappend L "        pg_pin ([q $pg]) \{" "            pg_type : [q [dict get $p type]];"
        if {[dict exists $p bias]} {
            lappend L "            related_bias_pin : [q [dict get $p bias]];"
        } else {
            lappend L "            physical_connection : \"device_layer\";"
        }
        lappend L "            voltage_name : [q $pg];" "        \}"
    }
    set seq [::fetsize::char::seq $info]
    foreach pin [dict get $info inputs] {
        set c [dict get $r caps $pin]
        set mean [expr {([dict get $c rise] + [dict get $c fall]) / 2.0}]
        set clk [expr {$seq && $pin eq [::fetsize::char::clock_pin $info] ? "true" : "false"}]
        lappend L "        pin ([q $pin]) \{" "            capacitance : [fmt $mean];" \
            "            clock : \"$clk\";" "            direction : \"input\";" \
            "            fall_capacitance : [fmt [dict get $c fall]];"
        if {$seq} { lappend L {*}[pin_power_group $r $pin] }
        lappend L "            max_transition : [fmt [lindex [D slews] end]];" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";" \
            "            rise_capacitance : [fmt [dict get $c rise]];"
        if {$seq} { lappend L {*}[constraint_groups $r $pin] }
        lappend L "        \}"
    }
    foreach {out f} [::fetsize::char::outputs $info] {
        lappend L {*}[out_pin $r $out $f]
    }
    lappend L "    \}" "\}"
    return "[join $L \n]\n"
}

# An output's pin group: function, an internal_power and a timing group per
# group of r to it (in r's order), with when and sdf_cond where it has them.
proc fetsize::views::out_pin {r out f} {
    set n1 [llength [D slews]]
    set n2 [llength [D loads]]
    set ind "                "
    set gs [lmap g [dict get $r groups] { if {[dict get $g to] ne $out} continue; set g }]
    set L [list "        pin ([q $out]) \{" "            direction : \"output\";" \
        "            function : [q $f];"]
    set maxtr 0
    foreach g $gs {
        set t [dict get $g tables]
        lappend L "            internal_power () \{"
        lappend L {*}[table $ind fall_power power_outputs_1 [dict get $t fall_power]]
        lappend L "                related_pin : [q [dict get $g from]];"
        lappend L {*}[table $ind rise_power power_outputs_1 [dict get $t rise_power]]
        if {[dict get $g when] ne ""} { lappend L "                when : [q [dict get $g when]];" }
        lappend L "            \}"
        foreach q {rise_transition fall_transition} {
            set maxtr [expr {max($maxtr, [tcl::mathfunc::max {*}[concat {*}[dict get $t $q]]])}]
        }
    }
    lappend L "            max_capacitance : [fmt [lindex [D loads] end]];" \
        "            max_transition : [fmt $maxtr];" \
        "            power_down_function : \"(!VPWR + VGND)\";" \
        "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
    foreach g $gs {
        set t [dict get $g tables]
        lappend L "            timing () \{"
        foreach q {cell_fall cell_rise fall_transition} {
            lappend L {*}[table $ind $q del_1_${n1}_${n2} [dict get $t $q]]
        }
        lappend L "                related_pin : [q [dict get $g from]];"
        lappend L {*}[table $ind rise_transition del_1_${n1}_${n2} [dict get $t rise_transition]]
        if {[dict get $g sdf] ne ""} { lappend L "                sdf_cond : [q [dict get $g sdf]];" }
        lappend L "                timing_sense : [q [dict get $g sense]];" \
            "                timing_type : [q [dict get $g type]];"
        if {[dict get $g when] ne ""} { lappend L "                when : [q [dict get $g when]];" }
        lappend L "            \}"
    }
    lappend L "        \}"
    return $L
}
