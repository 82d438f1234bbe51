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

# The signal pins of the cell in the layout's port order (the port indices
# of build/<cell>/<cell>.mag, painted from source when missing): {outputs
# inputs}, each as the layout numbers them; a cell with no layout of its
# own (fetsize::char::define: tests' synthetic cells) keeps its info's
# order.
proc fetsize::views::signal_pins {name info} {
    set outs [dict get $info output]
    set ins [dict get $info inputs]
    if {[dict exists $::fetsize::char::defined $name]} { return [list $outs $ins] }
    set mag [::fetsize::build_dir $name $name.mag]
    if {![file exists $mag]} { ::fetsize::extract::paint $name {} [::fetsize::build_dir $name] }
    set idx {}
    foreach {- p i} [regexp -all -inline -line {^\S*label .* (\S+)\nport (\d+) } [::fetsize::read_file $mag]] {
        dict set idx $p $i
    }
    foreach p [concat $outs $ins] {
        if {![dict exists $idx $p]} { ::fetsize::fail 0468 "$name: pin $p is not a port of [file tail $mag]" }
    }
    set cmp [list apply {{idx a b} { expr {[dict get $idx $a] - [dict get $idx $b]} }} $idx]
    list [lsort -command $cmp $outs] [lsort -command $cmp $ins]
}

# A Liberty function as a Verilog expression: ! ~, + |, * &.
proc fetsize::views::vexpr {f} { string map {! ~ + | * & " " ""} $f }

# Verilog model: kit-style primitive (or, for a function no primitive
# makes, a continuous assignment) and buffer per output, pg pins, every
# input a port (outputs, then inputs, each in the layout's port order),
# specify delays read from the Liberty files (libs: corner -> path) at
# tech/liberty.tcl's point; a group with `when` as an `if (sdf_cond)` path,
# the group without of a pair whose others have one as `ifnone`.
proc fetsize::views::verilog {name libs} {
    set info [::fetsize::char::cell $name]
    set vp [D verilog]
    set si [expr {[dict get $vp slew] - 1}]
    set li [expr {[dict get $vp load] - 1}]
    lassign [signal_pins $name $info] outs ins
    set fs [::fetsize::char::outputs $info]
    set multi [::fetsize::char::multi $info]
    set pg {VPWR VGND VPB VNB}
    set G [string toupper $name]
    set head [expr {$multi ? "[join [lmap o $outs {string cat $o " = " [dict get $fs $o]}] {, }] (Liberty functions)"
                           : "[dict get $info function] (Liberty function)"}]
    set L [list "// $name: $head." \
        "// Written by fetsize::views::verilog; specify delays are the Liberty's" \
        "// cell_rise/cell_fall at input transition [lindex [D slews] $si] ns, load [lindex [D loads] $li] pF," \
        "// min:typ:max from [dict get $vp min]:[dict get $vp typ]:[dict get $vp max] ($name.<corner>.lib)." \
        {*}[expr {[dict exists $info when] ? [list "// Per code: one conditional path per state of [join [::fetsize::char::conds $info] {, }] (the Liberty's sdf_cond);" "// ifnone: the default group's (the slowest code)."] : {}}] \
        {*}[expr {$multi && ![::fetsize::char::seq $info] ? [list "// One path per Liberty timing group: if (its sdf_cond); ifnone: the pair's group" "// without a when (the slowest group's; non_unate: each entry the largest)."] : {}}] \
        {*}[expr {[::fetsize::char::seq $info] ? [seq_header $info] : {}}] \
        "" "`ifndef ${G}_V" "`define ${G}_V" "" "`timescale 1ns / 1ps" "`default_nettype none" "" \
        {*}[expr {[::fetsize::char::seq $info] ? [udp $name] : {}}] \
        "`celldefine" "module $name ("]
    lappend L "    [join [concat $outs $ins] ",\n    "]" "`ifdef USE_POWER_PINS" \
        "    , [join $pg ", "]" "`endif" ");"
    foreach o $outs { lappend L "    output $o;" }
    foreach i $ins { lappend L "    input  $i;" }
    lappend L "`ifdef USE_POWER_PINS"
    foreach p $pg { lappend L "    input  $p;" }
    lappend L "`else"
    foreach p $pg {
        lappend L "    [expr {[D pg_pins $p net] eq "vdd" ? "supply1" : "supply0"}] $p;"
    }
    lappend L "`endif" ""
    set seq [::fetsize::char::seq $info]
    if {$seq} { lappend L {*}[seq_state $name $info] }
    # instances numbered per primitive: nand0, buf0, buf1 ...
    set n {}
    foreach o $outs k [lsearch -all $outs *] {
        set f [dict get $fs $o]
        if {$seq && [seq_follows $info $o]} {
            set w state_out_$o
            lappend L "    wire $w;" "    assign $w = [vexpr $f];" "    buf  buf$k ($o, $w);"
            continue
        }
        if {[catch {primitive $f} pp]} {
            if {!$multi} { return -code error $pp }
            set prim func
        } else {
            lassign $pp prim pins
        }
        set i [expr {[dict exists $n $prim] ? [dict get $n $prim] : 0}]
        dict set n $prim [expr {$i + 1}]
        set w $prim${i}_out_$o
        if {$prim eq "func"} {
            lappend L "    wire $w;" "    assign $w = [vexpr $f];"
        } else {
            lappend L "    wire $w;" "    $prim $prim$i ($w, [join [lreverse $pins] ", "]);"
        }
        lappend L "    buf  buf$k ($o, $w);"
    }
    lappend L "" "    specify"
    set pol {negative_unate -=> positive_unate +=> non_unate =>}
    dict for {key d} [delays $name $libs] {
        lassign $key pin out cond
        set path "($pin [dict get $pol [dict get $d sense]] $out) = ([join [dict get $d rise] :], [join [dict get $d fall] :]);"
        switch -- $cond {
            "" { lappend L "        $path" }
            ifnone { lappend L "        ifnone $path" }
            posedge {
                lassign [dict get $d data] dp dpol
                lappend L "        (posedge $pin => ($out $dpol: $dp)) = ([join [dict get $d rise] :], [join [dict get $d fall] :]);"
            }
            default { lappend L "        if ($cond) $path" }
        }
    }
    if {$seq} { lappend L {*}[check_lines [checks $name $libs]] }
    lappend L "    endspecify" "endmodule" "`endcelldefine" "" "`default_nettype wire" "`endif // ${G}_V"
    return "[join $L \n]\n"
}

# The specify delays the Liberty files give: {{from to cond} {sense s rise
# {min typ max} fall {...}}}, each the table entry at tech/liberty.tcl's
# verilog point, as printed. cond: "" for a plain group, a group's sdf_cond
# (the Verilog condition), "ifnone" for the group without a when of a pair
# whose other groups have one (after them).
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
    foreach g [paths $info] {
        set pin [dict get $g from]
        set to [dict get $g to]
        set cond [expr {[dict get $g default] ? "ifnone" : [dict get $g sdf]}]
        if {[dict get $g type] eq "rising_edge"} {
            set cond posedge
            dict set out [list $pin $to $cond] data [edge_data $info $to]
        }
        dict set out [list $pin $to $cond] sense [dict get $g sense]
        foreach q {cell_rise cell_fall} e {rise fall} {
            set mtm {}
            foreach m {min typ max} {
                set t [lib::timing_of [dict get $cells [dict get $vp $m]] $pin [dict get $g sdf] $to]
                lappend mtm [lindex [dict get [lib::table [lib::group $t $q]] values] $si $li]
            }
            dict set out [list $pin $to $cond] $e $mtm
        }
    }
    return $out
}

# The timing groups in specify order: each pin pair's conditional groups,
# then its default (ifnone).
proc fetsize::views::paths {info} {
    set gs [::fetsize::char::timing $info]
    set out {}
    set hold {}
    foreach g $gs {
        set pair [list [dict get $g from] [dict get $g to]]
        if {[llength $hold] && $pair ne [lindex $hold 0]} { lappend out [lindex $hold 1]; set hold {} }
        if {[dict get $g default]} { set hold [list $pair $g] } else { lappend out $g }
    }
    if {[llength $hold]} { lappend out [lindex $hold 1] }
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
    dict for {k d} $want {
        lassign $k pin out cond
        foreach e {rise fall} {
            foreach m {min typ max} w [dict get $d $e] g [dict get $got $k $e] {
                if {![string is double -strict $g] || $g != $w} {
                    ::fetsize::fail 0462 "[file tail $path]: [expr {$cond eq "" ? "" : "$cond: "}]($pin => $out) $e $m delay $g, Liberty $w"
                }
            }
        }
        if {[dict get $got $k sense] ne [dict get $d sense]} {
            ::fetsize::fail 0462 "[file tail $path]: [expr {$cond eq "" ? "" : "$cond: "}]($pin => $out) polarity of [dict get $got $k sense], Liberty [dict get $d sense]"
        }
        if {[dict exists $d data] && (![dict exists $got $k data] || [dict get $got $k data] ne [dict get $d data])} {
            ::fetsize::fail 0462 "[file tail $path]: (posedge $pin => $out) data polarity [expr {[dict exists $got $k data] ? [dict get $got $k data] : "none"}], the ff gives [dict get $d data]"
        }
    }
    if {[::fetsize::char::seq [::fetsize::char::cell $name]]} { check_checks $path [checks $name $libs] [timing_checks $path] }
}

# The specify paths of a Verilog model, one per line:
# {{from to cond} {sense s rise {min typ max} fall {...}}}, cond "",
# "ifnone" or the if's condition; sense from the polarity (-=> negative,
# +=> positive, => non_unate).
proc fetsize::views::specify {path} {
    set out {}
    set re {^\s*(?:if\s*\((.*)\)|(ifnone))?\s*\(\s*(\w+)\s*([-+]?)=>\s*(\w+)\s*\)\s*=\s*\(\s*([^,]+?)\s*,\s*([^)]+?)\s*\)\s*;}
    set edge {^\s*\(\s*posedge\s+(\w+)\s*=>\s*\(\s*(\w+)\s*([-+]?):\s*(\w+)\s*\)\s*\)\s*=\s*\(\s*([^,]+?)\s*,\s*([^)]+?)\s*\)\s*;}
    foreach line [split [::fetsize::read_file $path] \n] {
        if {[regexp $edge $line -> pin to dpol dp r f]} {
            set k [list $pin $to posedge]
            if {[dict exists $out $k]} { ::fetsize::fail 0463 "[file tail $path]: two specify paths ($pin->$to posedge)" }
            dict set out $k [dict create sense non_unate data [list $dp $dpol] rise [split $r :] fall [split $f :]]
            continue
        }
        if {![regexp $re $line -> cond none pin pol to r f]} continue
        set k [list $pin $to [string trim [expr {$none ne "" ? $none : $cond}]]]
        if {[dict exists $out $k]} {
            ::fetsize::fail 0463 "[file tail $path]: two specify paths ($pin->$to [lindex $k 2])"
        }
        set sense [dict get {- negative_unate + positive_unate "" non_unate} $pol]
        dict set out $k [dict create sense $sense rise [split $r :] fall [split $f :]]
    }
    return $out
}
