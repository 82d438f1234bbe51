# Shared by the views tests (after tests/views.tcl, which sources it):
# OpenSTA on a cell's Liberty, timing group by timing group.

# The gate: sta's messages and its exit status, failing on any error or
# warning, and on sta not exiting 0 or not starting (a check that cannot
# run fails). Returns the output of the script after the read.
proc sta_read {work lib {after ""}} {
    set s [file join $work [file rootname [file tail $lib]].sta.tcl]
    fetsize::write_file $s "read_liberty $lib\n$after\n"
    set rc [catch {exec sta -no_init -exit $s 2>@1} out opts]
    set bad [regexp -all -inline -line {^.*(?:Error|Warning).*$} $out]
    if {[llength $bad]} { error "sta: [lindex $bad 0]" }
    if {$rc} {
        set e [dict get $opts -errorcode]
        switch -- [lindex $e 0] {
            CHILDSTATUS { error "sta: exited with status [lindex $e 2]: [lrange [split [string trim $out] \n] end-1 end]" }
            CHILDKILLED { error "sta: killed by [lindex $e 2]" }
            default     { error "sta: did not run: $out" }
        }
    }
    return $out
}

# The top netlist's port of a cell pin.
proc port {p} { string cat p_[string tolower $p] }

# report_checks from an edge of port f to port t.
proc rcheck {e f t} {
    string cat "\nputs \"EDGE $e\"\nreport_checks -${e}_from \[get_ports [port $f]\] -to \[get_ports [port $t]\] -unconstrained -digits 6 -fields {slew}"
}

# A group's table q at the datasheet point, by the project's reader.
proc at_point {c g q} {
    set pt [fetsize::char::data datasheet]
    set t [fetsize::views::lib::timing_of $c [dict get $g from] [dict get $g sdf] [dict get $g to]]
    fetsize::views::lib::at [fetsize::views::lib::table [fetsize::views::lib::group $t $q]] [dict get $pt slew] [dict get $pt load]
}

# OpenSTA's report_dcalc of every pin pair (each of its arc sets, in the
# Liberty's order) and report_checks of each group with a `when` (the pins
# it names under set_case_analysis) and of each pair with a default (no
# case analysis) on a netlist of one instance of cell: {dcalc {{from to}
# {{sense {{in out} {d s} ..}} ..}} case {k {in {out d s} ..}} free {{from
# to} {in {out d s} ..}}}, in and out edges (rise, fall), k a group's index
# in fetsize::char::timing.
proc sta_run {cell lib work {pre ""}} {
    set info [fetsize::char::cell $cell]
    set pt [fetsize::char::data datasheet]
    set ins [dict get $info inputs]
    set outs [dict get $info output]
    set conns [lmap p [concat $ins $outs] { string cat ".$p\([port $p]\)" }]
    fetsize::write_file [file join $work top.v] "module top ([join [lmap p [concat $ins $outs] {port $p}] {, }]);
  input [join [lmap p $ins {port $p}] {, }];
  output [join [lmap p $outs {port $p}] {, }];
  $cell u0 ([join $conns {, }]);
endmodule
"
    set s "${pre}read_verilog [file join $work top.v]\nlink_design top
set_input_transition [dict get $pt slew] \[all_inputs\]\nset_load [dict get $pt load] \[all_outputs\]"
    set gs [fetsize::char::timing $info]
    set pairs {}
    foreach g $gs {
        set pair [list [dict get $g from] [dict get $g to]]
        if {$pair ni $pairs} { lappend pairs $pair }
    }
    foreach pair $pairs {
        lassign $pair f t
        append s "\nputs \"PAIR $f $t\"\nreport_dcalc -from u0/$f -to u0/$t -digits 6"
    }
    foreach g $gs k [lsearch -all $gs *] {
        lassign [list [dict get $g from] [dict get $g to]] f t
        if {[dict get $g default]} {
            append s "\nputs \"FREE $f $t\"" [rcheck rise $f $t] [rcheck fall $f $t]
        } elseif {[dict get $g when] ne ""} {
            set lits [fetsize::char::literals [dict get $g when] sta]
            append s "\nputs \"CASE $k\""
            dict for {p b} $lits { append s "\nset_case_analysis $b \[get_ports [port $p]\]" }
            append s [rcheck rise $f $t] [rcheck fall $f $t]
            dict for {p b} $lits { append s "\nunset_case_analysis \[get_ports [port $p]\]" }
        }
    }
    set res [sta_read $work $lib $s]
    set out [dict create dcalc {} case {} free {}]
    set dc {}
    set mode ""
    foreach line [split $res \n] {
        if {[regexp {^PAIR (\S+) (\S+)$} $line -> f t]} { set mode [list dcalc [list $f $t]]; set sets {}; continue }
        if {[regexp {^CASE (\d+)$} $line -> k]} { set mode [list case $k]; continue }
        if {[regexp {^FREE (\S+) (\S+)$} $line -> f t]} { set mode [list free [list $f $t]]; continue }
        lassign $mode m key
        if {[regexp {^EDGE (\S+)$} $line -> ie]} continue
        if {$m eq "dcalc"} {
            if {[regexp {^Arc sense: (\S+)} $line -> sense]} { dict lappend dc $key [list $sense {}]; continue }
            if {[regexp {^\S+ ([v^]) -> \S+ ([v^])$} $line -> ie oe]} { set arc "[expr {$ie eq "^" ? "rise" : "fall"}] [expr {$oe eq "^" ? "rise" : "fall"}]"; continue }
            if {[regexp {^Delay = (\S+)} $line -> d]} continue
            if {[regexp {^Slew = (\S+)} $line -> sl]} {
                set l [dict get $dc $key]
                set last [lindex $l end]
                lset last 1 [concat [lindex $last 1] [list $arc [list $d $sl]]]
                dict set dc $key [lreplace $l end end $last]
            }
        } elseif {$m in {case free}} {
            # report_checks, -fields {slew}: slew incr time edge u0/<out>
            if {[regexp {^\s*(\S+)\s+(\S+)\s+\S+ ([v^]) u0/(\S+) } $line -> sl d oe]} {
                dict set out $m $key $ie [list [expr {$oe eq "^" ? "rise" : "fall"}] $d $sl]
            }
        }
    }
    dict set out dcalc $dc
    return $out
}

# OpenSTA on a cell's Liberty files (libs: corner -> path): reads clean;
# every arc of every pin pair (report_dcalc) has the delay and slew the
# project's reader interpolates at the datasheet point from its group
# (groups in the Liberty's order); each group with a `when` under case
# analysis of the pins it names has its own delay (report_checks), the
# slew at the output the largest transition of the pair's groups; with no
# case analysis, a pair's default's (the slowest); damaged copies caught.
proc sta_cases {cell libs work} {
    set info [fetsize::char::cell $cell]
    set gs [fetsize::char::timing $info]
    foreach corner [dict keys $libs] {
        set lib [dict get $libs $corner]
        set c [fetsize::views::lib::read $lib $cell]
        set r [sta_run $cell $lib $work]
        puts "ok: $corner: sta reads [file tail $lib], links top, no error or warning"
        set n 0
        dict for {pair sets} [dict get $r dcalc] {
            lassign $pair f t
            set mine [lmap g $gs { if {[dict get $g from] ne $f || [dict get $g to] ne $t} continue; set g }]
            check {[llength $sets] == [llength $mine]} "$corner $f->$t: sta has [llength $sets] arc sets, the Liberty [llength $mine] groups"
            # each arc set is one group's (sta lists them in an order of its own)
            foreach set $sets {
                lassign $set sense arcs
                set hit -1
                foreach g $mine i [lsearch -all $mine *] {
                    if {$sense ne [dict get $g sense]} continue
                    set ok 1
                    foreach {io ds} $arcs {
                        lassign $io ie oe
                        lassign $ds d sl
                        if {abs($d - [at_point $c $g cell_$oe]) >= 2e-6 || abs($sl - [at_point $c $g ${oe}_transition]) >= 2e-6} { set ok 0 }
                    }
                    if {$ok} { set hit $i; break }
                }
                if {$hit < 0} { error "$corner $f->$t: sta's $sense arc set $arcs is no group's at the point (own reader)" }
                set mine [lreplace $mine $hit $hit]
                incr n [expr {[llength $arcs] / 2}]
            }
        }
        check {$n >= 2 * [llength $gs]} "$corner: all $n arcs of the [llength $gs] groups: sta's delay and slew = own reader's within 2 fs, each arc set a group's"
        set nc 0
        dict for {k byedge} [dict get $r case] {
            set g [lindex $gs $k]
            set out [dict get $g to]
            dict for {ie osd} $byedge {
                lassign $osd oe d sl
                # sta keeps one slew per pin and edge, the largest over its
                # arcs, whatever the case analysis
                set slowest [tcl::mathfunc::max {*}[lmap m $gs {
                    if {[dict get $m to] ne $out} continue
                    at_point $c $m ${oe}_transition
                }]]
                set want [lindex [fetsize::char::out_edges [dict get $g sense]] [expr {$ie eq "rise" ? 0 : 1}]]
                set wd [at_point $c $g cell_$oe]
                if {$oe ne $want || abs($d - $wd) >= 2e-6} { error "$corner [dict get $g from]->$out when [dict get $g when] input $ie: sta $oe $d ns, own reader $want $wd ns" }
                if {abs($sl - $slowest) >= 2e-6} { error "$corner [dict get $g from]->$out when [dict get $g when]: sta's slew $sl ns, the largest transition into $out $slowest ns" }
                incr nc
            }
        }
        set ncase [llength [lmap g $gs { if {[dict get $g default] || [dict get $g when] eq ""} continue; set g }]]
        check {$nc == 2 * $ncase} "$corner: each of the $ncase groups with a when, under case analysis of its pins: sta's delay = its own, the slew the largest into its output ($nc edges)"
        dict for {pair byedge} [dict get $r free] {
            set g [lindex [lmap x $gs { if {[dict get $x default] && [dict get $x from] eq [lindex $pair 0] && [dict get $x to] eq [lindex $pair 1]} { set x } else continue }] 0]
            dict for {ie osd} $byedge {
                lassign $osd oe d
                set oes [expr {[dict get $g sense] eq "non_unate" ? {rise fall} : [lindex [fetsize::char::out_edges [dict get $g sense]] [expr {$ie eq "rise" ? 0 : 1}]]}]
                set wd [tcl::mathfunc::max {*}[lmap o $oes { at_point $c $g cell_$o }]]
                check {abs($d - $wd) < 2e-6} "$corner [join $pair ->] input $ie, no case analysis: sta takes the default (slowest) group's $d ns"
            }
        }
    }

    # damaged copies
    set text [fetsize::read_file [dict get $libs [lindex [dict keys $libs] 0]]]
    set i [string first "cell_fall (" $text]
    set j [expr {[string first "values(\"" $text $i] + 8}]
    set k [string first ", " $text $j]
    set f0 [lindex [fetsize::char::outputs $info] 1]
    foreach {name damaged what} [list \
        brace [string range $text 0 [string last "\}" $text]-1] "a closing brace lost" \
        function [string map [list "function : \"$f0\"" {function : "!(A&B&Q9)"}] $text] "a function naming unknown pins" \
        row [string replace $text $j [expr {$k + 1}]] "a table row short of an entry"] {
        set f [file join $work damaged_$name.lib]
        fetsize::write_file $f $damaged
        must_fail {sta: *} [list sta_read $work $f] $what
    }
    # sta's exit status is read: a script that ends with status 3 and
    # prints no error, and sta not on PATH (deliberate test bugs of the
    # run, not of the Liberty), each fail the read
    set lib [dict get $libs [lindex [dict keys $libs] 0]]
    must_fail {sta: exited with status 3*} [list sta_read $work $lib "exit 3"] "sta exiting with status 3 and no error printed"
    set path $::env(PATH)
    set ::env(PATH) [file join $work no_such_bin]
    set rc [catch {sta_read $work $lib} err]
    set ::env(PATH) $path
    if {!$rc} { error "not caught: sta not on PATH" }
    if {![string match {sta: did not run: *} $err]} { error "sta not on PATH: wrong error: $err" }
    puts "caught: sta not on PATH ($err)"
}

# A sequential cell (info `ff`): with a clock on its clock pin and the
# data's input delay on that clock, OpenSTA's library setup and hold time
# of each data edge and the required pulse width are the project's
# reader's interpolation of the constraint tables at the datasheet point's
# transition (index_1 the clock's, index_2 the data's), within 2 fs.
proc sta_seq_cases {cell libs work} {
    set info [fetsize::char::cell $cell]
    set c [fetsize::char::clock_pin $info]
    set sl [dict get [fetsize::char::data datasheet] slew]
    foreach corner [dict keys $libs] {
        set lib [dict get $libs $corner]
        set cl [fetsize::views::lib::read $lib $cell]
        set s "read_verilog [file join $work top.v]\nlink_design top
create_clock -name clk -period 10 \[get_ports [port $c]\]\nset_clock_transition $sl \[get_clocks clk\]\nset_input_transition $sl \[all_inputs\]"
        foreach p [fetsize::char::data_pins $info] {
            append s "\nset_input_delay 0 -clock clk \[get_ports [port $p]\]"
            foreach e {rise fall} {
                append s "\nputs \"CHECK $p $e\"\nreport_checks -path_delay max -${e}_to u0/$p -digits 6" \
                    "\nreport_checks -path_delay min -${e}_to u0/$p -digits 6"
            }
        }
        append s "\nputs \"WIDTH\"\nreport_check_types -min_pulse_width -verbose -digits 6"
        set out [sta_read $work $lib $s]
        set n 0
        set blocks [lrange [split [string map {CHECK \x01 WIDTH \x01} $out] \x01] 1 end-1]
        foreach block $blocks {
            regexp {^ (\S+) (\S+)\n(.*)$} $block -> p e body
            regexp {(-?[0-9.]+)\s+\S+\s+library setup time} $body -> su
            regexp {(-?[0-9.]+)\s+\S+\s+library hold time} $body -> h
            foreach type {setup hold} got [list [expr {-$su}] $h] {
                set t [fetsize::views::lib::constraint $cl $p ${type}_rising]
                set want [fetsize::views::lib::at [fetsize::views::lib::table [fetsize::views::lib::group $t ${e}_constraint]] $sl $sl]
                if {abs($got - $want) >= 2e-6} { error "$corner $p $e: sta's $type $got ns, own reader $want ns" }
                incr n
            }
        }
        check {$n == 4 * [llength [fetsize::char::data_pins $info]]} "$corner: sta's library setup and hold of each data edge = own reader's constraint tables at $sl ns ($n checks)"
        regexp {([0-9.]+)\s+required pulse width \((high|low)\)} $out -> w hl
        set t [fetsize::views::lib::constraint $cl $c min_pulse_width]
        set ws [lmap tab {rise_constraint fall_constraint} { fetsize::views::lib::at1 [fetsize::views::lib::table [fetsize::views::lib::group $t $tab]] $sl }]
        set want [tcl::mathfunc::max {*}$ws]
        check {abs($w - $want) < 2e-6 && $hl eq [expr {[lindex $ws 0] >= [lindex $ws 1] ? "high" : "low"}]} \
            "$corner: sta's required pulse width ($hl) $w ns = own reader's larger of high and low"
    }
}
