# The Verilog model of a cell: kit-style primitive, pg pins and specify
# delays read from the cell's Liberty; the gate that they agree.

namespace eval fetsize::views {}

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

# Verilog model: kit-style primitive and pg pins, every input a port,
# specify delays read from the Liberty files (libs: corner -> path) at
# tech/liberty.tcl's point; an arc with `when` as one `if (sdf_cond)` path
# per state and `ifnone` the default's.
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
        {*}[expr {[dict exists $info when] ? [list "// Per code: one conditional path per state of [join [::fetsize::char::conds $info] {, }] (the Liberty's sdf_cond);" "// ifnone: the default group's (the slowest code)."] : {}}] \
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
    dict for {k d} [delays $name $libs] {
        lassign $k pin cond
        set path "($pin $pol $out) = ([join [dict get $d rise] :], [join [dict get $d fall] :]);"
        switch -- $cond {
            "" { lappend L "        $path" }
            ifnone { lappend L "        ifnone $path" }
            default { lappend L "        if ($cond) $path" }
        }
    }
    lappend L "    endspecify" "endmodule" "`endcelldefine" "" "`default_nettype wire" "`endif // ${G}_V"
    return "[join $L \n]\n"
}

# The specify delays the Liberty files give: {{pin cond} {rise {min typ
# max} fall {...}}}, each the table entry at tech/liberty.tcl's verilog
# point, as printed. cond: "" for a plain arc; for an arc with `when`, each
# group's sdf_cond (the Verilog condition), then "ifnone" for its default.
proc fetsize::views::delays {name libs} {
    set vp [D verilog]
    set si [expr {[dict get $vp slew] - 1}]
    set li [expr {[dict get $vp load] - 1}]
    set cells {}
    foreach m {min typ max} {
        set c [dict get $vp $m]
        if {![dict exists $cells $c]} { dict set cells $c [lib::read [dict get $libs $c] $name] }
    }
    set info [::fetsize::char::cell $name]
    set out {}
    foreach pin [dict keys [dict get $info arcs]] {
        set conds [lmap t [lib::timings [dict get $cells [dict get $vp typ]] $pin] {
            lib::attr $t sdf_cond ""
        }]
        if {[dict exists $info when $pin]} {
            set conds [concat [lsearch -all -inline -not -exact $conds ""] ifnone]
        }
        foreach cond $conds {
            foreach q {cell_rise cell_fall} e {rise fall} {
                set mtm {}
                foreach m {min typ max} {
                    set t [lib::timing_of [dict get $cells [dict get $vp $m]] $pin [expr {$cond eq "ifnone" ? "" : $cond}]]
                    lappend mtm [lindex [dict get [lib::table [lib::group $t $q]] values] $si $li]
                }
                dict set out [list $pin $cond] $e $mtm
            }
        }
    }
    return $out
}

# The gate: every specify delay of the model, conditional ones included,
# equals the Liberty's (FE-0462).
proc fetsize::views::check_verilog {name path libs} {
    set want [delays $name $libs]
    set got [specify $path]
    if {[lsort [dict keys $got]] ne [lsort [dict keys $want]]} {
        ::fetsize::fail 0462 "[file tail $path]: specify paths [dict keys $got], Liberty arcs [dict keys $want]"
    }
    set out [dict get [::fetsize::char::cell $name] output]
    dict for {k d} $want {
        lassign $k pin cond
        foreach e {rise fall} {
            foreach m {min typ max} w [dict get $d $e] g [dict get $got $k $e] {
                if {![string is double -strict $g] || $g != $w} {
                    ::fetsize::fail 0462 "[file tail $path]: [expr {$cond eq "" ? "" : "$cond: "}]($pin => $out) $e $m delay $g, Liberty $w"
                }
            }
        }
    }
}

# The specify paths of a Verilog model, one per line:
# {{pin cond} {rise {min typ max} fall {...}}}, cond "", "ifnone" or the
# if's condition.
proc fetsize::views::specify {path} {
    set out {}
    set re {^\s*(?:if\s*\((.*)\)|(ifnone))?\s*\(\s*(\w+)\s*[-+]?=>\s*\w+\s*\)\s*=\s*\(\s*([^,]+?)\s*,\s*([^)]+?)\s*\)\s*;}
    foreach line [split [::fetsize::read_file $path] \n] {
        if {![regexp $re $line -> cond none pin r f]} continue
        set k [list $pin [string trim [expr {$none ne "" ? $none : $cond}]]]
        if {[dict exists $out $k]} {
            ::fetsize::fail 0463 "[file tail $path]: two specify paths ($pin [lindex $k 1])"
        }
        dict set out $k [dict create rise [split $r :] fall [split $f :]]
    }
    return $out
}
