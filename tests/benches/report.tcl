# The benches' own readers of the project's markdown reports (datasheet,
# tune report): a trim cell's code table and its summary line. No code is
# shared with the writers (tcl/views*, tcl/codes.tcl).
#
# A code table is a table whose first header cell starts "code". Its columns,
# by header: "delay <corner> r / f ps", "energy <corner> r / f fJ",
# "period <corner> ns|ps [cell / kit stage]", "DNL <corner> LSB", "LSB
# <corner> ps"; a column's corner is the corner its header names, else the
# row's "corner" column. A field "a / b" holds rise / fall for delay and
# energy; for the others its part under "cell" (else the first).
# The summary line: "... LSB ps <corner> <v> / <kit>, ...; DNL max LSB
# <corner> <v> / <kit>, ...; energy per period fJ <corner> <v> / <kit> ...".

proc bench::md_cells {line} {
    set line [string trim $line]
    if {![string match |* $line]} { return {} }
    lmap x [split [string trim $line |] |] {string trim [string map {** ""} $x]}
}

# What a code table's column holds: period, dnl, lsb, delay, energy or "".
proc bench::column_kind {head} {
    foreach k {period dnl lsb delay energy} {
        if {[string match -nocase *$k* $head]} { return $k }
    }
    return ""
}

proc bench::column_unit {head kind} {
    if {$kind eq "dnl"} { return 1 }
    foreach {u v} {ns 1e-9 ps 1e-12 fJ 1e-15 pJ 1e-12} {
        if {[regexp "\\m$u\\M" $head]} { return $v }
    }
    error "report: no unit in '$head'"
}

# The corner a column belongs to: named in its header, else the row's.
proc bench::column_corner {head row ccol} {
    set c [lmap x [corners] {expr {[string first $x $head] >= 0 ? $x : [continue]}}]
    if {![llength $c] && $ccol >= 0} { set c [list [lindex $row $ccol]] }
    if {[llength $c] != 1} { error "report: column '$head' names no corner" }
    lindex $c 0
}

# The part of an "a / b" field a column's kind reads: {rise fall} indices for
# delay and energy, else the index under "cell" (or 0).
proc bench::column_parts {head kind} {
    if {$kind in {delay energy}} { return {0 1} }
    set k 0
    foreach seg [split $head /] {
        if {[regexp -nocase {\mcell\M} $seg]} { return [list $k] }
        incr k
    }
    return 0
}

# Code tables of a text: corner -> code -> {period s, dnl, lsb s, rise s,
# fall s (delay), rise_energy J, fall_energy J}. A row may hold several codes
# side by side: each header cell starting "code" opens a group of columns, its
# field's first integer the code ("8 = 1000"). Also returns where each figure
# sits, for patching: the key "at" -> {corner code what} -> {line column part unit}.
proc bench::code_tables {text} {
    set out {}
    set lines [split $text \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set h [md_cells [lindex $lines $i]]
        if {![string match -nocase code* [lindex $h 0]]} continue
        set ccol [lsearch -exact [lmap x $h {string tolower $x}] corner]
        set starts [lsearch -all -nocase -glob $h code*]
        for {set k [expr {$i + 2}]} {$k < [llength $lines] && [string match |* [string trim [lindex $lines $k]]]} {incr k} {
            set row [md_cells [lindex $lines $k]]
            foreach s0 $starts s1 [lrange [concat $starts [llength $h]] 1 end] {
                if {![regexp {^\s*(\d+)} [lindex $row $s0] -> code]} continue
                for {set col [expr {$s0 + 1}]} {$col < $s1} {incr col} {
                    set head [lindex $h $col]
                    set field [lindex $row $col]
                    set kind [column_kind $head]
                    if {$kind eq ""} continue
                    set corner [column_corner $head $row $ccol]
                    set unit [column_unit $head $kind]
                    set parts [split $field /]
                    set names [expr {$kind eq "delay" ? {rise fall} : $kind eq "energy" ? {rise_energy fall_energy} : [list $kind]}]
                    foreach p [column_parts $head $kind] name $names {
                        set v [string trim [lindex $parts $p]]
                        if {$kind ne "period" && $v in {- "" n/a}} continue
                        if {![string is double -strict $v]} { error "report: '$field' in code $code, column '$head'" }
                        dict set out $corner $code $name [expr {$v * $unit}]
                        dict set out at [list $corner $code $name] [list $k $col $p $unit]
                    }
                }
            }
        }
        set i $k
    }
    return $out
}

# The text with one figure of a code table replaced (where code_tables found it).
proc bench::code_patch {text corner code what value} {
    set t [code_tables $text]
    if {![dict exists $t at [list $corner $code $what]]} { error "patch: no $what of code $code at $corner" }
    lassign [dict get $t at [list $corner $code $what]] k col p unit
    set lines [split $text \n]
    set row [md_cells [lindex $lines $k]]
    set parts [split [lindex $row $col] /]
    lset parts $p " [format %.6g [expr {$value / $unit}]] "
    lset row $col [string trim [join $parts /]]
    lset lines $k "| [join $row { | }] |"
    join $lines \n
}

# The summary line's figures: corner -> {lsb s, dnl_max LSB, energy J (per
# period)} (the part before " / ", the cell's).
proc bench::code_summary {text} {
    set out {}
    foreach {label key unit} {{LSB ps} lsb 1e-12 {DNL max LSB} dnl_max 1 {energy per period fJ} energy 1e-15} {
        if {![regexp "[string map {{ } {\s+}} $label]\\s+(\[^;\]*)" $text -> seg]} continue
        foreach c [corners] {
            if {[regexp "$c\\s+(\\S+)" $seg -> v] && [string is double -strict $v]} {
                dict set out $c $key [expr {$v * $unit}]
            }
        }
    }
    return $out
}
