# The Verilog model's parts for a sequential cell (info `ff`; the writer:
# tcl/views/verilog.tcl): a user-defined primitive of the flop with a
# notifier (as the kit's udp_dff$P, written here for the cell), the state's
# wiring through delayed copies of the clock and data (the kit's
# convention: $setuphold drives them; Icarus, which does not check timing,
# makes them plain copies), the edge-sensitive CLK->Q path and the timing
# checks, each read from the Liberty at tech/liberty.tcl's verilog point.

namespace eval fetsize::views {}

# Whether output o follows the ff state (its function names IQ or IQN).
proc fetsize::views::seq_follows {info o} {
    set st [::fetsize::char::state_vars $info]
    expr {[llength [lmap p [::fetsize::char::vars [dict get [::fetsize::char::outputs $info] $o]] { if {$p ni $st} continue; set p }]] > 0}
}

# The header lines of a sequential model.
proc fetsize::views::seq_header {info} {
    set ff [dict get $info ff]
    set c [dict get $ff clocked_on]
    set vp [D verilog]
    set sl [lindex [D slews] [dict get $vp slew]-1]
    list "// ff ([join [dict get $ff state] {, }]): next_state [dict get $ff next_state] at each rising $c (the element inverts and the" \
        "// flop samples its output: the state is the data inverted as sampled). $c->Q: an edge-sensitive" \
        "// path, the data's polarity from next_state. Timing checks from the Liberty's constraint tables" \
        "// at $c and data transition $sl ns (interpolated as STA does), min:typ:max as the paths;" \
        "// a violation makes the state x through the notifier. Icarus does not check timing (its" \
        "// delayed copies of $c and the data are the signals themselves)."
}

# The flop as a user-defined primitive: Q takes D on a rising CLK, holds
# otherwise; a notifier event makes it x.
proc fetsize::views::udp {name} {
    list "primitive ${name}_udp_dff (Q, D, CLK, NOTIFIER);" \
        "    output Q;" "    input  D, CLK, NOTIFIER;" "    reg    Q;" "    table" \
        "    //  D  CLK   NOTIFIER : Q : Q+" \
        "        1  (01)  ?        : ? : 1;" \
        "        0  (01)  ?        : ? : 0;" \
        "        1  (x1)  ?        : 1 : 1;" \
        "        0  (x1)  ?        : 0 : 0;" \
        "        1  (0x)  ?        : 1 : 1;" \
        "        0  (0x)  ?        : 0 : 0;" \
        "        ?  (?0)  ?        : ? : -;" \
        "        *  b     ?        : ? : -;" \
        "        ?  ?     *        : ? : x;" \
        "    endtable" "endprimitive" ""
}

# The state's wiring in the module body.
proc fetsize::views::seq_state {name info} {
    set ff [dict get $info ff]
    set c [dict get $ff clocked_on]
    lassign [dict get $ff state] s sn
    set ds [::fetsize::char::data_pins $info]
    set ns [vexpr [dict get $ff next_state]]
    foreach p $ds { set ns [regsub -all "\\m$p\\M" $ns ${p}_delayed] }
    set L [list "    reg  notifier;" "    wire awake;" "    wire ${c}_delayed;"]
    foreach p $ds { lappend L "    wire ${p}_delayed;" }
    lappend L "    wire next_state;" "    wire $s;" "    wire $sn;" \
        "    assign awake = (VPWR === 1'b1);" \
        "    assign next_state = $ns;" \
        "    ${name}_udp_dff dff0 ($s, next_state, ${c}_delayed, notifier);" \
        "    assign $sn = ~$s;"
    return $L
}

# The data input and its polarity in the CLK->Q path: {D -} when the
# output takes the data inverted.
proc fetsize::views::edge_data {info out} {
    set p [lindex [::fetsize::char::data_pins $info] 0]
    set iq [::fetsize::char::next_state $info [list $p 1]]
    list $p [expr {[::fetsize::char::out_of_state $info $out $iq] ? "+" : "-"}]
}

# The timing checks the Liberty files give (libs: corner -> path):
# {{setuphold CLK D rise|fall} {setup {min typ max} hold {..}}
#  {width CLK high|low} {limit {min typ max}}}, each the table's value at
# the verilog point's transition (clock and data), %.10f.
proc fetsize::views::checks {name libs} {
    set vp [D verilog]
    set sl [lindex [D slews] [dict get $vp slew]-1]
    set info [::fetsize::char::cell $name]
    set c [::fetsize::char::clock_pin $info]
    set cells {}
    foreach m {min typ max} {
        set k [dict get $vp $m]
        if {![dict exists $cells $k]} { dict set cells $k [lib::read [dict get $libs $k] $name] }
    }
    set out {}
    foreach p [::fetsize::char::data_pins $info] {
        foreach e {rise fall} {
            foreach type {setup hold} {
                dict set out [list setuphold $c $p $e] $type [lmap m {min typ max} {
                    set t [lib::constraint [dict get $cells [dict get $vp $m]] $p ${type}_rising]
                    format %.10f [lib::at [lib::table [lib::group $t ${e}_constraint]] $sl $sl]
                }]
            }
        }
    }
    foreach w {high low} tab {rise_constraint fall_constraint} {
        dict set out [list width $c $w] limit [lmap m {min typ max} {
            set t [lib::constraint [dict get $cells [dict get $vp $m]] $c min_pulse_width]
            format %.10f [lib::at1 [lib::table [lib::group $t $tab]] $sl]
        }]
    }
    return $out
}

# The specify lines of the checks, as the kit writes them.
proc fetsize::views::check_lines {checks} {
    set L {}
    dict for {k d} $checks {
        lassign $k kind c p e
        if {$kind eq "setuphold"} {
            lappend L "        \$setuphold (posedge $c, [expr {$e eq "rise" ? "posedge" : "negedge"}] $p, [join [dict get $d setup] :], [join [dict get $d hold] :], notifier, awake, awake, ${c}_delayed, ${p}_delayed);"
        } else {
            lappend L "        \$width ([expr {$p eq "high" ? "posedge" : "negedge"}] $c &&& awake, [join [dict get $d limit] :], 0, notifier);"
        }
    }
    return $L
}

# The timing checks of a Verilog model, in the form of checks.
proc fetsize::views::timing_checks {path} {
    set out {}
    foreach line [split [::fetsize::read_file $path] \n] {
        if {[regexp {^\s*\$setuphold\s*\(\s*posedge\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,\s*([^,]+?)\s*,\s*([^,]+?)\s*,} $line -> c e p su h]} {
            set k [list setuphold $c $p [expr {$e eq "posedge" ? "rise" : "fall"}]]
            if {[dict exists $out $k]} { ::fetsize::fail 0463 "[file tail $path]: two \$setuphold of $p [lindex $k 3]" }
            dict set out $k [dict create setup [split $su :] hold [split $h :]]
        } elseif {[regexp {^\s*\$width\s*\(\s*(posedge|negedge)\s+(\w+)[^,]*,\s*([^,]+?)\s*,} $line -> e c w]} {
            set k [list width $c [expr {$e eq "posedge" ? "high" : "low"}]]
            if {[dict exists $out $k]} { ::fetsize::fail 0463 "[file tail $path]: two \$width of $c [lindex $k 2]" }
            dict set out $k [dict create limit [split $w :]]
        }
    }
    return $out
}

# The gate on the checks: the model's equal the Liberty's (FE-0462).
proc fetsize::views::check_checks {path want got} {
    if {[lsort [dict keys $got]] ne [lsort [dict keys $want]]} {
        ::fetsize::fail 0462 "[file tail $path]: timing checks [dict keys $got], Liberty constraints [dict keys $want]"
    }
    dict for {k d} $want {
        dict for {q v} $d {
            foreach m {min typ max} w $v g [dict get $got $k $q] {
                if {![string is double -strict $g] || $g != $w} {
                    ::fetsize::fail 0462 "[file tail $path]: [lrange $k 0 end] $q $m $g, Liberty $w"
                }
            }
        }
    }
}
