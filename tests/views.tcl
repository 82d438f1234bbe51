# Shared by the views tests (02_cells/4*, after tests/lib.tcl, whose `cells`
# gives the cells present in CI order): synthetic cells (a DCO trim stage's
# logic with `when`, a delay-line unit with two outputs and per-arc timing
# records) whose Liberty is written from made-up tables, no simulation, so
# the writers, readers and gates run before such a cell is drawn; the
# Verilog model's checks (here) and OpenSTA's (views_sta.tcl).

# The cells that have a given info key.
proc cells_with {key} {
    lmap c [cells] { if {![dict exists [fetsize::char::cell $c] $key]} continue; set c }
}

# A synthetic characterisation result (the shape fetsize::char::corner
# returns) for info at a corner: the delay of condition state s (or of the
# k-th group with a when, for a cell with several outputs) falls as
# 1 / (1 + s), grows with slew and load; transitions, energies, caps and
# leakage are made up but distinct, so a swapped table or state shows.
proc synthetic_r {info corner} {
    set vdd [fetsize::spice::corner $corner vdd]
    set k [expr {$corner eq "tt_025C_1v80" ? 1.0 : 1.4}]
    set slews [fetsize::char::data slews]
    set loads [fetsize::char::data loads]
    set r [dict create corner $corner vdd $vdd temp [fetsize::spice::corner $corner temp] \
               slews $slews loads $loads info $info area 12.5]
    set pins [dict get $info inputs]
    for {set s 0} {$s < (1 << [llength $pins])} {incr s} {
        dict set r leakage [fetsize::char::when $pins $s] [expr {0.01 * $k * (1 + $s)}]
    }
    foreach p $pins { dict set r caps $p [dict create rise [expr {0.002 + 0.0001 * [string length $p]}] fall 0.0021] }
    set groups {}
    set n 0
    foreach g [fetsize::char::timing $info] {
        if {![dict get $g default]} {
            set c [expr {[dict get $g state] ne "" ? [dict get $g state] : [dict get $g when] ne "" ? [incr n] : ""}]
            set a [expr {$c eq "" ? 1.0 : 1.0 / (1 + $c)}]
            foreach q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} f {0.03 0.025 0.02 0.015 0.01 -0.004} {
                set rows {}
                foreach sl $slews {
                    lappend rows [lmap ld $loads { expr {$k * ($f * $a + 0.3 * $sl * abs($f) * 10 + 5.0 * $ld * $a)} }]
                }
                dict set g tables $q $rows
            }
        }
        lappend groups $g
    }
    dict set r groups [fetsize::char::defaults $groups]
    return $r
}

# The synthetic trim cell (tests/cases/trim_info.tcl), defined for the
# package; its Liberty written for each phase-1 corner into dir:
# {corner path}.
proc synthetic_trim {name dir} {
    source [file join $::root tests cases trim_info.tcl]
    fetsize::char::define $name $trim_info
    set libs {}
    foreach corner [fetsize::corners 1] {
        set f [file join $dir $name.$corner.lib]
        fetsize::write_file $f [fetsize::views::liberty $name [synthetic_r $trim_info $corner]]
        dict set libs $corner $f
    }
    return $libs
}

# ---------------------------------------------------------------- Verilog

# The gate on an edited copy of the model: must fail with pattern.
proc edited_copy {cell work name text libs pattern what} {
    set f [file join $work $name.v]
    fetsize::write_file $f $text
    must_fail $pattern [list fetsize::views::check_verilog $cell $f $libs] $what
}

# Damaged copies of a model's text caught by check_verilog.
proc damage_cases {cell vpath libs work} {
    set info [fetsize::char::cell $cell]
    set want [fetsize::views::delays $cell $libs]
    set text [fetsize::read_file $vpath]
    # the first path's rise typ, moved by 1 ps and 0.1 fs
    set key [lindex [dict keys $want] 0]
    lassign $key pin to cond
    set typ [lindex [dict get $want $key rise] 1]
    set line [lsearch -inline -regexp [split $text \n] "\\($pin \[-+\]?=> $to\\) = \\($typ:$typ"]
    check {$line ne ""} "$pin->$to rise typ $typ found in the specify block"
    foreach {d what} {0.001 "1 ps" 0.0000001 "0.1 fs"} {
        set new [format %.10f [expr {$typ + $d}]]
        edited_copy $cell $work edited_$d [string map [list $line [string map [list "= ($typ:$typ" "= ($typ:$new"] $line]] $text] \
            $libs {FE-0462:*rise typ*} "a copy with $pin->$to rise typ $typ -> $new ns ($what)"
    }
    # the first path's polarity turned
    set pol [regexp -inline {[-+]?=>} $line]
    set turned [dict get {-=> +=> +=> -=> => +=>} $pol]
    edited_copy $cell $work polarity [string map [list $line [string map [list " $pol " " $turned "] $line]] $text] \
        $libs {FE-0462:*polarity*} "a copy with the $pin->$to path's $pol turned $turned"
    # the last path dropped
    set last [lindex [regexp -all -inline -line {^\s*(?:if|ifnone|\().*=>.*;\s*$} $text] end]
    edited_copy $cell $work dropped [string map [list "$last\n" ""] $text] $libs {FE-0462:*specify paths*} \
        "a copy without its last specify path"
    # two conditional paths' delays exchanged: codes 1 and 2 of a `when`
    # arc, or the first two with a condition
    set lines [split $text \n]
    if {[dict exists $info when]} {
        set W [fetsize::char::conds $info]
        set at1 [lsearch -glob $lines "*if ([fetsize::char::cond_sdf $W 1])*"]
        set at2 [lsearch -glob $lines "*if ([fetsize::char::cond_sdf $W 2])*"]
        set what "codes 1 and 2's"
    } else {
        lassign [lsearch -all -regexp $lines {^\s*if \(}] at1 at2
        set what "its first two conditional paths'"
    }
    if {$at2 ne ""} {
        regexp {=\s*(\(.*\));} [lindex $lines $at1] -> dl1
        regexp {=\s*(\(.*\));} [lindex $lines $at2] -> dl2
        lset lines $at1 [string map [list $dl1 $dl2] [lindex $lines $at1]]
        lset lines $at2 [string map [list $dl2 $dl1] [lindex $lines $at2]]
        edited_copy $cell $work exchanged [join $lines \n] $libs {FE-0462:*1'b*} \
            "a copy with $what delays exchanged"
    }
}

# A testbench from the info: every input vector, then per path the input's
# rise and fall with the other inputs at its levels (x for a condition
# unknown). Prints "V <inputs> <outputs>" and "D <k> <rise|fall> <ns>", k
# the path's place in paths.
proc testbench {cell info paths} {
    set ins [dict get $info inputs]
    set outs [dict get $info output]
    set regs [lmap p $ins { string cat i_ [string tolower $p] }]
    set ws [lmap p $outs { string cat o_ [string tolower $p] }]
    set L [list {`timescale 1ns / 1ps} "module tb;" "    reg [join $regs {, }];" "    wire [join $ws {, }];" "    real ts;" \
        "    $cell dut ([join [lmap p $outs w $ws {string cat .$p ( $w )}] {, }], [join [lmap p $ins {string cat .$p (i_ [string tolower $p] )}] {, }]" \
        "`ifdef USE_POWER_PINS" "        , .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)" "`endif" "    );" \
        "    initial begin"]
    set n [llength $ins]
    for {set s 0} {$s < (1 << $n)} {incr s} {
        set as [lmap r $regs b [fetsize::char::state_bits $s $n] { string cat "$r = $b;" }]
        lappend L "        [join $as { }] #5 \$display(\"V [join [lmap r $regs {string cat %b}] {}] [join [lmap w $ws {string cat %b}] {}]\", [join [concat $regs $ws] {, }]);"
    }
    set k 0
    foreach {pin to levels} $paths {
        set p i_[string tolower $pin]
        set y o_[string tolower $to]
        set set [join [lmap {q b} $levels { string cat "i_[string tolower $q] = $b;" }] " "]
        lappend L "        $set $p = 0; #5 ts = \$realtime; $p = 1; @($y); \$display(\"D $k rise %.4f\", \$realtime - ts);" \
                  "        #5 ts = \$realtime; $p = 0; @($y); \$display(\"D $k fall %.4f\", \$realtime - ts); #5;"
        incr k
    }
    lappend L "        #5 \$finish;" "    end" "endmodule"
    return "[join $L \n]\n"
}

# The levels at which Icarus shows a specify path (a group of
# fetsize::views::paths): its side levels; for an ifnone, its first
# member's with the pins its members' whens name at x, or "" when those
# pins are in the output's function (the output would go x: where no
# condition holds the output does not switch, so no 0/1 state shows it).
proc path_levels {info gs g} {
    if {![dict get $g default]} { return [dict get $g side] }
    set ms [lmap i [dict get $g members] { lindex [fetsize::char::timing $info] $i }]
    set levels [dict get [lindex $ms 0] side]
    set f [dict get [fetsize::char::outputs $info] [dict get $g to]]
    foreach m $ms {
        foreach p [dict keys [fetsize::char::literals [dict get $m when] ifnone]] {
            if {$p in [fetsize::char::vars $f]} { return "" }
            dict set levels $p "1'bx"
        }
    }
    return $levels
}

# Icarus runs of the model: with and without USE_POWER_PINS, min, typ and
# max; the outputs against the info's functions for every vector, each
# path's delay against its specify delay (1 ps resolution); an ifnone path
# that no state shows is named and left to check_verilog.
proc iverilog_cases {cell info vpath want work} {
    set gs [fetsize::views::paths $info]
    set paths {}
    set keys {}
    foreach g $gs key [dict keys $want] {
        set levels [path_levels $info $gs $g]
        if {$levels eq ""} {
            puts "note: $cell [lindex $key 0]->[lindex $key 1] ifnone: the output is constant or x wherever no condition holds; checked against the Liberty by check_verilog alone"
            continue
        }
        lappend paths [dict get $g from] [dict get $g to] $levels
        lappend keys $key
    }
    fetsize::write_file [file join $work tb.v] [testbench $cell $info $paths]
    set ins [dict get $info inputs]
    set n [llength $ins]
    set expect [lmap s [fetsize::char::states $n] {
        set lv [lmap p $ins b [fetsize::char::state_bits $s $n] { list $p $b }]
        string cat [join [fetsize::char::state_bits $s $n] {}] [join [lmap {o f} [fetsize::char::outputs $info] { fetsize::char::logic $f [concat {*}$lv] }] {}]
    }]
    set fdesc [join [lmap {o f} [fetsize::char::outputs $info] { string cat "$o = $f" }] ", "]
    foreach pp {0 1} {
        foreach {sel m} {min 0 typ 1 max 2} {
            set exe [file join $work tb_$pp$sel.vvp]
            set defs [expr {$pp ? "-DUSE_POWER_PINS" : ""}]
            exec iverilog -g2005 -gspecify -T$sel {*}$defs -o $exe $vpath [file join $work tb.v]
            set out [exec vvp -n $exe]
            set tt [lmap {- v y} [regexp -all -inline -line {^V (\S+) (\S+)$} $out] { string cat $v $y }]
            check {$tt eq $expect} "iverilog [expr {$pp ? "with" : "without"}] USE_POWER_PINS, $sel: $fdesc for all [llength $expect] vectors"
            set nd 0
            foreach {- k e d} [regexp -all -inline -line {^D (\d+) (\S+) (\S+)$} $out] {
                set key [lindex $keys $k]
                lassign [fetsize::char::out_edges [dict get $want $key sense]] o1 o2
                set w [lindex [dict get $want $key [expr {$e eq "rise" ? $o1 : $o2}]] $m]
                if {abs($d - $w) > 0.0005 + 1e-9} {
                    error "iverilog $sel: $key input $e: delay $d ns, specify $w ns"
                }
                incr nd
            }
            check {$nd == 2 * [llength $keys] && [llength $keys] > 0} "iverilog $sel: $nd path delays ([expr {[llength $keys] == [dict size $want] ? "every specify path" : "[llength $keys] of [dict size $want] specify paths"}], both edges) = specify at 1 ps resolution"
        }
    }
}

# The width x height of a PNG file, "" if it is not one.
proc png_size {path} {
    set f [open $path rb]
    set head [read $f 24]
    close $f
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} { return "" }
    binary scan [string range $head 16 23] II w h
    return "${w}x$h"
}

source [file join [file dirname [info script]] views_sta.tcl]

# ---------------------------------------------------------------- sequential

# A testbench of a sequential cell's model: each combinational output at
# every data level with the clock held low and high; a capture of each data
# level on a rising clock; the state held while the data toggles with the
# clock stopped high and low; each combinational path's delay and the
# clock-to-output delay of each output edge. Prints "F <clk> <data>
# <outputs>", "C <data> <outputs>", "H <clk> <outputs>" and "D <k> <rise|fall> <ns>".
proc seq_testbench {cell info paths} {
    set c [fetsize::char::clock_pin $info]
    set ds [fetsize::char::data_pins $info]
    set ins [dict get $info inputs]
    set outs [dict get $info output]
    set r [lmap p $ins { string cat i_ [string tolower $p] }]
    set w [lmap p $outs { string cat o_ [string tolower $p] }]
    set rc i_[string tolower $c]
    set rd [lmap p $ds { string cat i_ [string tolower $p] }]
    set show "[join [lmap x $w {string cat %b}] {}]\", [join $w {, }]"
    set L [list {`timescale 1ns / 1ps} "module tb;" "    reg [join $r {, }];" "    wire [join $w {, }];" "    real ts;" \
        "    $cell dut ([join [lmap p $outs x $w {string cat .$p ( $x )}] {, }], [join [lmap p $ins {string cat .$p (i_ [string tolower $p] )}] {, }]" \
        "`ifdef USE_POWER_PINS" "        , .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)" "`endif" "    );" \
        "    initial begin"]
    foreach k {0 1} {
        foreach s [fetsize::char::states [llength $ds]] {
            set as [join [lmap x $rd b [fetsize::char::state_bits $s [llength $ds]] { string cat "$x = $b;" }] " "]
            lappend L "        $rc = $k; $as #5 \$display(\"F $k [join [fetsize::char::state_bits $s [llength $ds]] {}] $show);"
        }
    }
    foreach s [fetsize::char::states [llength $ds]] {
        set as [join [lmap x $rd b [fetsize::char::state_bits $s [llength $ds]] { string cat "$x = $b;" }] " "]
        lappend L "        $rc = 0; $as #5 $rc = 1; #5 \$display(\"C [join [fetsize::char::state_bits $s [llength $ds]] {}] $show);"
    }
    foreach k {1 0} {
        set tog [join [lmap x $rd { string cat "$x = ~$x; #5" }] " "]
        lappend L "        $rc = $k; #5 $tog $tog \$display(\"H $k $show);"
    }
    set k 0
    foreach {pin to levels} $paths {
        set y o_[string tolower $to]
        if {$pin eq $c} {
            # the output to each level: the other level taken first
            foreach want {1 0} e {rise fall} {
                lassign [fetsize::char::data_for $info $to [expr {!$want}]] lv0
                lassign [fetsize::char::data_for $info $to $want] lv1
                set a0 [join [lmap {q b} $lv0 { string cat "i_[string tolower $q] = $b;" }] " "]
                set a1 [join [lmap {q b} $lv1 { string cat "i_[string tolower $q] = $b;" }] " "]
                lappend L "        $rc = 0; $a0 #5 $rc = 1; #5 $rc = 0; $a1 #5 ts = \$realtime; $rc = 1; @($y); \$display(\"D $k $e %.4f\", \$realtime - ts); #5;"
            }
        } else {
            set p i_[string tolower $pin]
            set set [join [lmap {q b} $levels { string cat "i_[string tolower $q] = $b;" }] " "]
            lappend L "        $set $p = 0; #5 ts = \$realtime; $p = 1; @($y); \$display(\"D $k rise %.4f\", \$realtime - ts);" \
                      "        #5 ts = \$realtime; $p = 0; @($y); \$display(\"D $k fall %.4f\", \$realtime - ts); #5;"
        }
        incr k
    }
    lappend L "        #5 \$finish;" "    end" "endmodule"
    return "[join $L \n]\n"
}

# Icarus runs of a sequential cell's model, with and without
# USE_POWER_PINS, min, typ and max: the combinational outputs against
# their functions at both clock levels, each data level taken on a rising
# clock (the outputs that follow the state as the ff's next_state gives),
# the state held with the clock stopped high and low while the data
# toggles, and every specify path's delay (the clock's: to the output's
# rise and fall) against the model's specify at 1 ps resolution.
proc iverilog_seq_cases {cell info vpath want work} {
    set gs [fetsize::views::paths $info]
    set paths {}
    set keys {}
    foreach g $gs key [dict keys $want] {
        lappend paths [dict get $g from] [dict get $g to] [dict get $g side]
        lappend keys $key
    }
    fetsize::write_file [file join $work tb.v] [seq_testbench $cell $info $paths]
    set c [fetsize::char::clock_pin $info]
    set ds [fetsize::char::data_pins $info]
    set outs [dict get $info output]
    set fs [fetsize::char::outputs $info]
    set comb [lmap o $outs { if {[fetsize::views::seq_follows $info $o]} continue; set o }]
    foreach pp {0 1} {
        foreach {sel m} {min 0 typ 1 max 2} {
            set exe [file join $work tb_$pp$sel.vvp]
            set defs [expr {$pp ? "-DUSE_POWER_PINS" : ""}]
            exec iverilog -g2005 -gspecify -T$sel {*}$defs -o $exe $vpath [file join $work tb.v] 2>@1
            set out [exec vvp -n $exe]
            set how "iverilog [expr {$pp ? "with" : "without"}] USE_POWER_PINS, $sel"
            set iq ""
            foreach {- k d y} [regexp -all -inline -line {^F (\d) (\S+) (\S+)$} $out] {
                set lv [concat {*}[lmap p $ds b [split $d {}] { list $p $b }] [list $c $k]]
                foreach o $outs b [split $y {}] {
                    if {$o in $comb && $b ne [fetsize::char::logic [dict get $fs $o] $lv]} { error "$how: $o = $b at $lv, not [dict get $fs $o]" }
                }
            }
            set nc 0
            foreach {- d y} [regexp -all -inline -line {^C (\S+) (\S+)$} $out] {
                set lv [concat {*}[lmap p $ds b [split $d {}] { list $p $b }]]
                set iq [fetsize::char::next_state $info $lv]
                foreach o $outs b [split $y {}] {
                    set w [expr {$o in $comb ? [fetsize::char::logic [dict get $fs $o] [concat $lv [list $c 1]]] : [fetsize::char::out_of_state $info $o $iq]}]
                    if {$b ne $w} { error "$how: after a rising $c at $lv, $o = $b, not $w" }
                }
                incr nc
            }
            set nh 0
            foreach {- k y} [regexp -all -inline -line {^H (\d) (\S+)$} $out] {
                foreach o $outs b [split $y {}] {
                    if {$o ni $comb && $b ne [fetsize::char::out_of_state $info $o $iq]} { error "$how: $o = $b after the data toggled with $c stopped at $k: the state was not held" }
                }
                incr nh
            }
            check {$nc == (1 << [llength $ds]) && $nh == 2} "$how: [join [lmap o $comb {string cat $o " = " [dict get $fs $o]}] {, }] at both $c levels; each data level taken on a rising $c ([join [lmap o $outs {if {$o in $comb} continue; string cat $o " = " [dict get $fs $o]}] {, }], next_state [dict get $info ff next_state]); held with $c stopped high and low"
            set nd 0
            foreach {- k e d} [regexp -all -inline -line {^D (\d+) (\S+) (\S+)$} $out] {
                set key [lindex $keys $k]
                if {[lindex $key 2] eq "posedge"} {
                    set oe $e
                } else {
                    lassign [fetsize::char::out_edges [dict get $want $key sense]] o1 o2
                    set oe [expr {$e eq "rise" ? $o1 : $o2}]
                }
                set w [lindex [dict get $want $key $oe] $m]
                if {abs($d - $w) > 0.0005 + 1e-9} { error "$how: $key $e: delay $d ns, specify $w ns" }
                incr nd
            }
            check {$nd == 2 * [llength $keys]} "$how: $nd path delays (every specify path, both output edges; the clock's from its rising edge) = specify at 1 ps resolution"
        }
    }
}

# Damaged copies of a sequential model caught by check_verilog: a setup
# limit moved by 1 ps, the clock path's data polarity turned, a $width
# dropped, a hold's sign flipped.
proc seq_damage_cases {cell vpath libs work} {
    set text [fetsize::read_file $vpath]
    set lines [split $text \n]
    set i [lsearch -regexp $lines {^\s*\$setuphold}]
    set line [lindex $lines $i]
    regexp {,\s*([-0-9.]+):([-0-9.]+):([-0-9.]+)\s*,\s*([-0-9.]+):([-0-9.]+):([-0-9.]+)\s*,} $line -> s0 s1 s2 h0 h1 h2
    set new [format %.10f [expr {$s1 + 0.001}]]
    edited_copy $cell $work setup [join [lreplace $lines $i $i [string map [list ":$s1:" ":$new:"] $line]] \n] $libs \
        {FE-0462:*setup typ*} "a copy with the first \$setuphold's setup typ $s1 -> $new ns"
    set flip [format %.10f [expr {-$h1}]]
    edited_copy $cell $work hold [join [lreplace $lines $i $i [string map [list ":$h1:" ":$flip:"] $line]] \n] $libs \
        {FE-0462:*hold typ*} "a copy with the first \$setuphold's hold typ $h1 -> $flip ns (sign flipped)"
    set j [lsearch -regexp $lines {^\s*\(posedge}]
    set e [lindex $lines $j]
    set turned [expr {[string first " -: " $e] >= 0 ? [string map {" -: " " +: "} $e] : [string map {" +: " " -: "} $e]}]
    edited_copy $cell $work polarity_edge [join [lreplace $lines $j $j $turned] \n] $libs \
        {FE-0462:*data polarity*} "a copy with the clock path's data polarity turned"
    set k [lsearch -regexp $lines {^\s*\$width\s*\(\s*negedge}]
    edited_copy $cell $work width [join [lreplace $lines $k $k] \n] $libs \
        {FE-0462:*timing checks*} "a copy without its \$width of the clock low"
}
