# The netlist comparison (tcl/netlist.tcl) that refuses a netlist offered as
# "R+C extracted" when it is not the extraction of the layout, on every
# cell: its R+C netlist of each phase-1 corner is accepted, and so is a
# copy whose parasitic values and names changed (only their presence
# counts); the LVS netlist, the hand CDL and copies with one thing changed
# are refused: a device's W or L one grid step up or down, a diffusion area
# or perimeter one digit off or missing, a gate moved to another net, a
# device dropped or doubled, every R or every C removed. A subcircuit with
# no layout of its own (a stage built of extracted kit cells) passes the
# characteriser's check with its parts' parasitics and fails without them.
source [file join [file dirname [info script]] .. lib.tcl]

set grid [dict get [fetsize::tech rules] grid]

# The text with the first device card's parameter k changed by f
# (a number added, or "drop" to remove it).
proc device_edit {text k f} {
    set lines [split $text \n]
    set i [lsearch -regexp $lines {^X\S* }]
    set line [lindex $lines $i]
    if {$f eq "drop"} {
        regsub " $k=\\S+" $line "" line
    } else {
        regexp " $k=(\\S+)" $line -> v
        regsub " $k=\\S+" $line " $k=[expr {$v + $f}]" line
    }
    return [join [lreplace $lines $i $i $line] \n]
}
# The first device's gate (third token) on the net of its drain.
proc gate_edit {text} {
    set lines [split $text \n]
    set i [lsearch -regexp $lines {^X\S* }]
    set t [lindex $lines $i]
    set w [regexp -all -inline {\S+} $t]
    lset w 2 [lindex $w 1]
    return [join [lreplace $lines $i $i [join $w]] \n]
}
# The cards between .subckt and .ends in reverse order.
proc reversed {text} {
    set lines [split $text \n]
    set a [lsearch -regexp $lines {^\.subckt}]
    set b [lsearch -regexp $lines {^\.ends}]
    return [join [concat [lrange $lines 0 $a] [lreverse [lrange $lines $a+1 $b-1]] [lrange $lines $b end]] \n]
}
# Cards matching pattern dropped, the first doubled (dup), or every
# value x1.5 (vals).
proc lines_edit {text pattern how} {
    set out {}
    set done 0
    foreach line [split $text \n] {
        if {[regexp $pattern $line] && !($how eq "dup" && $done)} {
            incr done
            switch $how {
                drop { continue }
                dup  { lappend out $line "[lindex $line 0]dup [lrange $line 1 end]" }
                vals { lappend out [lreplace $line end end [expr {[fetsize::netlist::num [lindex $line end]] * 1.5}]] }
            }
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

each_cell cell {
    set dir [built $cell]
    set work [damage_dir netlist_$cell]
    foreach corner [fetsize::corners 1] {
        set nl [file join $dir $cell.$corner.rc.spice]
        fetsize::netlist::verify $cell $nl $dir
        puts "ok: $cell $corner: its R+C extraction is accepted"
    }
    set nl [file join $dir $cell.[lindex [fetsize::corners 1] 0].rc.spice]
    set text [fetsize::read_file $nl]
    set n 0
    proc try {want what text} {
        upvar cell cell dir dir work work n n
        set f [file join $work case[incr n].spice]
        fetsize::write_file $f $text
        set bad [catch {fetsize::netlist::verify $cell $f $dir} msg]
        if {$bad && ![string match {FE-0492:*not an R+C extracted netlist*} $msg]} { error "$what: $msg" }
        verdict $want $bad $msg "$cell: $what refused: [regsub {^.*\.mag: } $msg {}]" "$cell: $what accepted"
    }
    try pass "a copy with every R and C value x1.5 and its cards reordered" \
        [reversed [lines_edit [lines_edit $text {^R\S* } vals] {^C\S* } vals]]
    foreach k {w l} {
        foreach d [list $grid -$grid] {
            try fail "the first device's $k $d um" [device_edit $text $k $d]
        }
    }
    foreach k {ad as pd ps} {
        try fail "the first device's $k + 0.001" [device_edit $text $k 0.001]
        try fail "the first device without $k" [device_edit $text $k drop]
    }
    try fail "the first device's gate on its drain's net" [gate_edit $text]
    try fail "the first device dropped" [lines_edit $text {^X\S* } drop]
    try fail "the first device doubled" [lines_edit $text {^X\S* } dup]
    try fail "every R removed" [lines_edit $text {^R\S* } drop]
    try fail "every C removed" [lines_edit $text {^C\S* } drop]
    foreach f [list [file join $dir $cell.lvs.spice] [file join $root cells $cell $cell.cdl]] {
        must_fail {FE-0492:*not an R+C extracted netlist*} {
            fetsize::netlist::verify $cell $f $dir
        } "$cell: [file tail $f] refused"
    }
}

# a composite with no layout of its own: the parts' R and C must be there
set cell [lindex [cells] 0]
set nl [file join [built $cell] $cell.[lindex [fetsize::corners 1] 0].rc.spice]
set text [fetsize::read_file $nl]
set ports [fetsize::char::ports $nl $cell]
set work [damage_dir netlist_composite]
set top "\n.subckt fe_composite_x $ports\nX1 $ports $cell\n.ends\n"
fetsize::write_file [file join $work whole.spice] "$text$top"
check {[fetsize::char::ports [file join $work whole.spice] fe_composite_x] eq $ports} \
    "a composite of $cell's R+C extraction (no layout of its own) is accepted"
foreach {k what} {R resistors C capacitors} {
    fetsize::write_file [file join $work no$k.spice] "[lines_edit $text "^$k\\S* " drop]$top"
    must_fail "FE-0443:*no parasitic $what*" [list fetsize::char::ports [file join $work no$k.spice] fe_composite_x] \
        "the composite without its parts' $what refused"
}
