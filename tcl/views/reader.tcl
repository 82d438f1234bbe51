# A small Liberty reader (for the Verilog writer, the datasheet, the kit's
# peers and the regeneration compare) and the compare itself.

namespace eval fetsize::views::lib {
    variable kit_text {}
}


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

# The output pins (direction output) named to (a glob).
proc fetsize::views::lib::outputs {cell {to *}} {
    lmap p [groups $cell pin $to] { if {[attr $p direction ""] ne "output"} continue; set p }
}

# The output pin that has a timing arc from pin, and that arc (an input
# pin's timing groups are its constraints: see constraint).
proc fetsize::views::lib::arc {cell pin} {
    foreach p [outputs $cell] {
        foreach t [groups $p timing] {
            if {[attr $t related_pin ""] eq $pin} { return [list $p $t] }
        }
    }
    ::fetsize::fail 0455 "Liberty: no arc from $pin in [lindex $cell 2]"
}

# Every timing group from pin (to output to, or any), in file order.
proc fetsize::views::lib::timings {cell pin {to *}} {
    set out {}
    foreach p [outputs $cell $to] {
        foreach t [groups $p timing] {
            if {[attr $t related_pin ""] eq $pin} { lappend out $t }
        }
    }
    return $out
}

# The timing group from pin (to output to, or any) whose sdf_cond is cond
# ("": the one without).
proc fetsize::views::lib::timing_of {cell pin cond {to *}} {
    foreach t [timings $cell $pin $to] {
        if {[attr $t sdf_cond ""] eq $cond} { return $t }
    }
    ::fetsize::fail 0455 "Liberty: no arc from $pin[expr {$to eq "*" ? "" : " to $to"}] [expr {$cond eq "" ? "without a condition" : "when $cond"}] in [lindex $cell 2]"
}

# The constraint group of input pin of timing_type type (setup_rising,
# hold_rising, min_pulse_width).
proc fetsize::views::lib::constraint {cell pin type} {
    foreach t [groups [group $cell pin $pin] timing] {
        if {[attr $t timing_type ""] eq $type} { return $t }
    }
    ::fetsize::fail 0455 "Liberty: no $type group on pin $pin in [lindex $cell 2]"
}

# A 1-D table's value at x (constraint_3_0_1, power_inputs_1), linear as
# STA.
proc fetsize::views::lib::at1 {t x} {
    lassign [seg [dict get $t index_1] $x] i u
    set V [lindex [dict get $t values] 0]
    expr {(1 - $u) * [lindex $V $i] + $u * [lindex $V [expr {$i + 1}]]}
}

# The internal_power group of pin whose `when` is when ("": the one without).
proc fetsize::views::lib::power_of {out pin when} {
    foreach g [groups $out internal_power] {
        if {[attr $g related_pin ""] eq $pin && [attr $g when ""] eq $when} { return $g }
    }
    ::fetsize::fail 0456 "Liberty: no internal_power for $pin[expr {$when eq "" ? "" : " when $when"}]"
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
# and the cell's leakage and area. Units as the Liberty's. The arc is the
# first from pin, or with to and when the group from pin to output to
# whose when is when ("" the one without).
proc fetsize::views::lib::figures {cell pin slew load {to ""} {when ""}} {
    if {$to eq ""} {
        lassign [arc $cell $pin] out t
        set pw [power $out $pin]
    } else {
        set out [group $cell pin $to]
        set t {}
        foreach g [groups $out timing] {
            if {[attr $g related_pin ""] eq $pin && [attr $g when ""] eq $when} { set t $g; break }
        }
        if {$t eq ""} { ::fetsize::fail 0455 "Liberty: no arc from $pin to $to[expr {$when eq "" ? "" : " when $when"}] in [lindex $cell 2]" }
        set pw [power_of $out $pin $when]
    }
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
              rise_power energy fall_power energy rise_constraint time fall_constraint time}
    if {[dict exists $tabs $group]} {
        switch -- $name {
            index_1 { return time }
            index_2 { return [expr {[string match *_constraint $group] ? "time" : "cap"}] }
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

