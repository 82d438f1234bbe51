# A small Liberty reader of the benches' own (no code shared with the
# characteriser or its writer). It parses the text into groups and
# attributes, keeps each statement's character span so that a damaged copy
# can be written by replacing one statement, and answers in SI units.
#
# A group is a dict: kind group, type, args, items, s, e (span).
# An item is such a group, or kind simple (name value s e) or kind complex
# (name args s e).
namespace eval lib {}

proc lib::load {file} {
    set f [open $file]; set text [::read $f]; close $f
    return [from_text $text]
}

proc lib::from_text {text} {
    set g [parse $text]
    dict set g text $text
    return $g
}

# Comments and line continuations become blanks of the same length, so that
# spans stay offsets into the original text.
proc lib::blank {text} {
    foreach re {{/\*.*?\*/} {//[^\n]*} {\\\n}} {
        foreach r [lreverse [regexp -all -indices -inline $re $text]] {
            lassign $r s e
            set text [string replace $text $s $e [string repeat " " [expr {$e - $s + 1}]]]
        }
    }
    return $text
}

proc lib::tokens {text} {
    set out {}
    foreach r [regexp -all -indices -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text] {
        lassign $r s e
        lappend out [list [string range $text $s $e] $s $e]
    }
    return $out
}

proc lib::parse {text} {
    set toks [tokens [blank $text]]
    set i 0
    set items [statements $toks i]
    if {[llength $items] != 1 || [dict get [lindex $items 0] kind] ne "group"} {
        error "liberty: expected one library group"
    }
    return [lindex $items 0]
}

proc lib::unquote {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

# statements until a closing brace or the end; i is advanced in the caller.
proc lib::statements {toks iVar} {
    upvar 1 $iVar i
    set items {}
    while {$i < [llength $toks] && [lindex $toks $i 0] ne "\}"} {
        lappend items [statement $toks i]
    }
    return $items
}

proc lib::statement {toks iVar} {
    upvar 1 $iVar i
    lassign [lindex $toks $i] name s
    set t [lindex $toks [incr i] 0]
    if {$t eq ":"} {
        set v [unquote [lindex $toks [incr i] 0]]
        set e [lindex $toks $i 2]
        if {[lindex $toks [incr i] 0] eq ";"} { set e [lindex $toks $i 2]; incr i }
        return [dict create kind simple name $name value $v s $s e $e]
    }
    if {$t ne "("} { error "liberty: unexpected '$t' after $name at offset $s" }
    set args {}
    while {[set t [lindex $toks [incr i] 0]] ne ")"} {
        if {$t eq ""} { error "liberty: unclosed ( after $name" }
        if {$t ne ","} { lappend args [unquote $t] }
    }
    set e [lindex $toks $i 2]
    set t [lindex $toks [incr i] 0]
    if {$t eq "\{"} {
        incr i
        set body [statements $toks i]
        set e [lindex $toks $i 2]
        incr i
        return [dict create kind group type $name args $args items $body s $s e $e]
    }
    if {$t eq ";"} { set e [lindex $toks $i 2]; incr i }
    return [dict create kind complex name $name args $args s $s e $e]
}

# --- queries ---------------------------------------------------------------

# Child groups of a type, optionally only those whose first arg is name.
proc lib::groups {g type {name *}} {
    set out {}
    foreach it [dict get $g items] {
        if {[dict get $it kind] eq "group" && [dict get $it type] eq $type
            && [string match $name [lindex [dict get $it args] 0]]} {
            lappend out $it
        }
    }
    return $out
}

proc lib::group {g type {name *}} {
    set l [groups $g $type $name]
    if {[llength $l] != 1} { error "liberty: [llength $l] $type groups named '$name'" }
    return [lindex $l 0]
}

# A simple attribute's value; a default, or an error when absent.
proc lib::attr {g name args} {
    foreach it [dict get $g items] {
        if {[dict get $it kind] eq "simple" && [dict get $it name] eq $name} {
            return [dict get $it value]
        }
    }
    if {[llength $args]} { return [lindex $args 0] }
    error "liberty: no attribute $name in [dict get $g type] [dict get $g args]"
}

proc lib::complex {g name} {
    foreach it [dict get $g items] {
        if {[dict get $it kind] eq "complex" && [dict get $it name] eq $name} { return $it }
    }
    return {}
}

proc lib::numbers {args_} {
    set out {}
    foreach a $args_ { lappend out {*}[split [string map {" " ""} $a] ,] }
    return $out
}

# --- units (library header) to SI --------------------------------------------

proc lib::scale_of {text} {
    if {![regexp {^([0-9.eE+-]+)\s*([a-zA-Z]*)$} [string trim $text] -> n u]} {
        error "liberty: unit '$text'"
    }
    set p [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1]
    set pre [string tolower [string range $u 0 end-1]]
    if {[string length $u] == 1} { set pre "" }
    return [expr {$n * [dict get $p $pre]}]
}

# time (s), cap (F), voltage (V), leakage power (W), energy (J).
proc lib::units {L} {
    set c [complex $L capacitive_load_unit]
    lassign [dict get $c args] cn cu
    set cap [scale_of "$cn[string index [string tolower $cu] 0]F"]
    set v [scale_of [attr $L voltage_unit]]
    return [dict create time [scale_of [attr $L time_unit]] cap $cap voltage $v \
                leak [scale_of [attr $L leakage_power_unit]] energy [expr {$v * $cap}]]
}

# --- cells, pins, arcs, tables -------------------------------------------------

proc lib::cell {L name} { group $L cell $name }
proc lib::pin {L cell pin} { group [cell $L $cell] pin $pin }

# The timing group of out whose related_pin is in and whose when is when
# (empty: the group without a when).
proc lib::timing {L cell out in {when ""}} { related $L $cell $out timing $in $when }

# The internal_power group of out related to in, with that when.
proc lib::power {L cell out in {when ""}} { related $L $cell $out internal_power $in $when }

proc lib::related {L cell out type in when} {
    set hits {}
    foreach t [groups [pin $L $cell $out] $type] {
        if {[attr $t related_pin ""] eq $in && [attr $t when ""] eq $when} { lappend hits $t }
    }
    if {[llength $hits] != 1} {
        error "liberty: [llength $hits] $type groups $in -> $out[expr {$when ne "" ? " when $when" : ""}]"
    }
    return [lindex $hits 0]
}

# A 2-D table as a dict: slew (list, s), load (list, F), values (rows by slew,
# in the table's own unit), whatever order the template gives the variables.
proc lib::table {L grp type} {
    set tg [group $grp $type]
    set tmpl {}
    foreach tt {lu_table_template power_lut_template} {
        set l [groups $L $tt [lindex [dict get $tg args] 0]]
        if {[llength $l]} { set tmpl [lindex $l 0]; break }
    }
    if {$tmpl eq ""} { error "liberty: no template [dict get $tg args] for $type" }
    set idx {}
    foreach k {1 2} {
        set c [complex $tg index_$k]
        if {![dict size $c]} { set c [complex $tmpl index_$k] }
        dict set idx $k [numbers [dict get $c args]]
        dict set var $k [attr $tmpl variable_$k]
    }
    set rows {}
    foreach r [dict get [complex $tg values] args] { lappend rows [numbers [list $r]] }
    set u [units $L]
    set slews {input_net_transition input_transition_time}
    set slew_k [expr {[dict get $var 1] in $slews ? 1 : 2}]
    set load_k [expr {3 - $slew_k}]
    if {[dict get $var $slew_k] ni $slews
        || [dict get $var $load_k] ne "total_output_net_capacitance"} {
        error "liberty: table $type: variables [dict values $var]"
    }
    if {$slew_k == 2} { set rows [transpose $rows] }
    return [dict create slew [lmap x [dict get $idx $slew_k] {expr {$x * [dict get $u time]}}] \
                load [lmap x [dict get $idx $load_k] {expr {$x * [dict get $u cap]}}] \
                values $rows swapped [expr {$slew_k == 2}] group $tg]
}

# A constraint table (setup, hold: related_pin_transition by
# constrained_pin_transition; a pulse width: related_pin_transition only)
# as a dict: rel (clock slews, s), con (data slews, s; empty for 1-D),
# values (rows by rel, in the table's unit), swapped, group.
proc lib::ctable {L grp type} {
    set tg [group $grp $type]
    set name [lindex [dict get $tg args] 0]
    set l [groups $L lu_table_template $name]
    if {[llength $l] != 1} { error "liberty: no template $name for $type" }
    set tmpl [lindex $l 0]
    set u [dict get [units $L] time]
    set vars {}
    set idx {}
    foreach k {1 2} {
        set v [attr $tmpl variable_$k ""]
        if {$v eq ""} continue
        set c [complex $tg index_$k]
        if {![dict size $c]} { set c [complex $tmpl index_$k] }
        dict set vars $v [lmap x [numbers [dict get $c args]] {expr {$x * $u}}]
        lappend idx $v
    }
    set rows {}
    foreach r [dict get [complex $tg values] args] { lappend rows [numbers [list $r]] }
    if {[lsort $idx] ni {related_pin_transition {constrained_pin_transition related_pin_transition}}} {
        error "liberty: table $type: variables $idx"
    }
    set swapped [expr {[lindex $idx 0] ne "related_pin_transition"}]
    if {[llength $idx] == 1} {
        # one row of values over the clock's slews: a value per slew
        set rows [lmap x [lindex $rows 0] {list $x}]
    } elseif {$swapped} {
        set rows [transpose $rows]
    }
    dict create rel [dict get $vars related_pin_transition] \
        con [expr {[dict exists $vars constrained_pin_transition] ? [dict get $vars constrained_pin_transition] : {}}] \
        values $rows swapped $swapped group $tg
}

# A 1-D table over the input transition (an input pin's internal power,
# power_inputs_1): {slew (s) values (the table's unit) group}.
proc lib::table1 {L grp type} {
    set tg [group $grp $type]
    set name [lindex [dict get $tg args] 0]
    set l [groups $L power_lut_template $name]
    if {![llength $l]} { set l [groups $L lu_table_template $name] }
    if {[llength $l] != 1} { error "liberty: no template $name for $type" }
    set tmpl [lindex $l 0]
    if {[attr $tmpl variable_1] ni {input_transition_time input_net_transition} || [attr $tmpl variable_2 ""] ne ""} {
        error "liberty: table $type: not one input transition"
    }
    set c [complex $tg index_1]
    if {![dict size $c]} { set c [complex $tmpl index_1] }
    set u [dict get [units $L] time]
    dict create slew [lmap x [numbers [dict get $c args]] {expr {$x * $u}}] \
        values [numbers [dict get [complex $tg values] args]] group $tg
}

# Text with a 1-D table's values mapped by f (only entry k, if given).
proc lib::patch_table1 {L tbl f {k ""}} {
    set c [complex [dict get $tbl group] values]
    set i -1
    set vals [lmap x [dict get $tbl values] { expr {$k eq "" || [incr i] == $k ? [{*}$f $x] : $x} }]
    string replace [dict get $L text] [dict get $c s] [dict get $c e] "values (\"[join $vals {, }]\");"
}

# Text with entry (i,j) of a constraint table replaced by f(old).
proc lib::patch_centry {L tbl i j f} {
    set rows [dict get $tbl values]
    lset rows $i $j [{*}$f [lindex $rows $i $j]]
    if {![llength [dict get $tbl con]]} {
        set rows [list [lmap r $rows {lindex $r 0}]]
    } elseif {[dict get $tbl swapped]} {
        set rows [transpose $rows]
    }
    set c [complex [dict get $tbl group] values]
    set new "values ([join [lmap r $rows {format {"%s"} [join $r {, }]}] ", \\\n  "]);"
    return [string replace [dict get $L text] [dict get $c s] [dict get $c e] $new]
}

# Text with every entry of a constraint table replaced by f(old).
proc lib::patch_ctable {L tbl f} {
    set text [dict get $L text]
    set rows [dict get $tbl values]
    set rows [lmap r $rows {lmap x $r {{*}$f $x}}]
    if {![llength [dict get $tbl con]]} {
        set rows [list [lmap r $rows {lindex $r 0}]]
    } elseif {[dict get $tbl swapped]} {
        set rows [transpose $rows]
    }
    set c [complex [dict get $tbl group] values]
    set new "values ([join [lmap r $rows {format {"%s"} [join $r {, }]}] ", \\\n  "]);"
    return [string replace $text [dict get $c s] [dict get $c e] $new]
}

proc lib::transpose {rows} {
    set out {}
    for {set j 0} {$j < [llength [lindex $rows 0]]} {incr j} {
        lappend out [lmap r $rows {lindex $r $j}]
    }
    return $out
}

# One table entry at (slew index i, load index j), in the table's unit.
proc lib::at {tbl i j} { lindex [dict get $tbl values] $i $j }

# --- damaged copies ------------------------------------------------------------

# Text of the library with a table's values replaced by rows (by slew).
proc lib::patch_table {L tbl rows} {
    if {[dict get $tbl swapped]} { set rows [transpose $rows] }
    set c [complex [dict get $tbl group] values]
    set new "values ([join [lmap r $rows {format {"%s"} [join $r {, }]}] ", \\\n  "]);"
    return [string replace [dict get $L text] [dict get $c s] [dict get $c e] $new]
}

# Text with entry (i,j) of a table replaced by f(old), f a command prefix.
proc lib::patch_entry {L tbl i j f} {
    set rows [dict get $tbl values]
    lset rows $i $j [{*}$f [lindex $rows $i $j]]
    return [patch_table $L $tbl $rows]
}

# Text with one simple attribute of group g replaced.
proc lib::patch_attr {L g name value} {
    foreach it [dict get $g items] {
        if {[dict get $it kind] eq "simple" && [dict get $it name] eq $name} {
            set q [expr {[string is double -strict $value] ? $value : "\"$value\""}]
            return [string replace [dict get $L text] [dict get $it s] [dict get $it e] "$name : $q;"]
        }
    }
    error "liberty: no $name to patch"
}

proc lib::write_text {file text} {
    file mkdir [file dirname $file]
    set f [open $file w]; puts -nonewline $f $text; close $f
    return $file
}

# --- when conditions -------------------------------------------------------------

# Value (0/1) of a Liberty boolean expression for pin values in state (a dict):
# ! and postfix ' negate, & * and juxtaposition are AND, | + OR, ^ XOR.
proc lib::eval_bool {text state} {
    set e ""
    set prev op
    foreach t [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&*|+^()']} $text] {
        set operand [expr {[regexp {^[A-Za-z_]} $t] || $t in {( !}}]
        if {$operand && $prev eq "val"} { append e " && " }
        switch -- $t {
            & - * { append e " && "; set prev op }
            | - + { append e " || "; set prev op }
            ^ { append e " ^ "; set prev op }
            ! - ( { append e $t; set prev op }
            ) { append e ")"; set prev val }
            ' {
                if {![regexp {^(.*)([01])$} $e -> head v]} { error "liberty: ' after ) in '$text'" }
                set e "$head[expr {!$v}]"
            }
            default {
                if {![dict exists $state $t]} { error "liberty: unknown pin $t in '$text'" }
                append e [dict get $state $t]; set prev val
            }
        }
    }
    expr "($e) ? 1 : 0"
}

# --- the kit's big libraries: the header and one cell only --------------------

# A library holding only the header and cell name of file (the kit's files are
# megabytes; a cell group is found by its opening and its matching brace).
proc lib::load_cell {file name} {
    set f [open $file]; set text [::read $f]; close $f
    set head [string first "\n    cell (" $text]
    if {$head < 0} { set head [string first "cell (" $text] }
    set s [string first "cell (\"$name\")" $text]
    if {$s < 0} { error "liberty: no cell $name in $file" }
    set depth 0
    set e [string first "\{" $text $s]
    for {set i $e} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} break }
        }
    }
    from_text "[string range $text 0 $head-1]\n[string range $text $s $i]\n\}\n"
}

# Bilinear interpolation (and extrapolation past the edges) of a table at
# slew (s) and load (F), in the table's unit: what a timer does.
proc lib::interp {tbl slew load} {
    lassign [bracket [dict get $tbl slew] $slew] i0 i1 fx
    lassign [bracket [dict get $tbl load] $load] j0 j1 fy
    set v [dict get $tbl values]
    set a [expr {[lindex $v $i0 $j0] + $fy * ([lindex $v $i0 $j1] - [lindex $v $i0 $j0])}]
    set b [expr {[lindex $v $i1 $j0] + $fy * ([lindex $v $i1 $j1] - [lindex $v $i1 $j0])}]
    expr {$a + $fx * ($b - $a)}
}

# Indices either side of x in an ascending axis and x's fraction between them.
proc lib::bracket {axis x} {
    set n [llength $axis]
    set k 0
    while {$k < $n - 2 && $x > [lindex $axis $k+1]} { incr k }
    set x0 [lindex $axis $k]
    set x1 [lindex $axis $k+1]
    list $k [expr {$k + 1}] [expr {($x - $x0) / double($x1 - $x0)}]
}

# Value (0/1) of an SDF condition (sdf_cond) for pin values in state: names,
# 1'b0/1'b1 constants, == !=, ! ~, && || (and & |), parentheses.
proc lib::eval_sdf {text state} {
    set e ""
    foreach t [regexp -all -inline {[01]'[bB][01]|[A-Za-z_][A-Za-z0-9_]*|==|!=|&&|\|\||[!~&|()]|\S} $text] {
        switch -regexp -- $t {
            {^[01]'[bB][01]$} { append e [string index $t end] }
            {^[A-Za-z_]} {
                if {![dict exists $state $t]} { error "liberty: unknown pin $t in sdf_cond '$text'" }
                append e [dict get $state $t]
            }
            {^(==|!=|&&|\|\||\(|\))$} { append e " $t " }
            {^[!~]$} { append e " !" }
            {^&$} { append e " && " }
            {^\|$} { append e " || " }
            default { error "liberty: '$t' in sdf_cond '$text'" }
        }
    }
    expr "($e) ? 1 : 0"
}

# The group of g (any depth) that starts at offset s: a group found again in
# a patched copy whose patch lies after its start.
proc lib::find_at {g s} {
    foreach it [dict get $g items] {
        if {[dict get $it kind] ne "group"} continue
        if {[dict get $it s] == $s} { return $it }
        if {[dict get $it s] < $s && [dict get $it e] > $s} { return [find_at $it $s] }
    }
    error "liberty: no group at offset $s"
}
