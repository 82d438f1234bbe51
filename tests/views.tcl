# Shared by the views tests (02_cells/4*, after tests/lib.tcl, whose `cells`
# gives the cells present in CI order): a synthetic cell with `when` (a DCO trim stage's logic) whose
# Liberty is written from made-up tables, no simulation, so the writers,
# readers and gates for conditional arcs run before such a cell is drawn.

# The cells that have a given info key.
proc cells_with {key} {
    lmap c [cells] { if {![dict exists [fetsize::char::cell $c] $key]} continue; set c }
}

# A synthetic characterisation result (the shape fetsize::char::corner
# returns) for info at a corner: the delay of state s falls as 1 / (1 + s),
# grows with slew and load; transitions, energies, caps and leakage are
# made up but distinct, so a swapped table or state shows.
proc synthetic_r {info corner} {
    set vdd [fetsize::spice::corner $corner vdd]
    set k [expr {$corner eq "tt_025C_1v80" ? 1.0 : 1.4}]
    set slews [fetsize::char::data slews]
    set loads [fetsize::char::data loads]
    set W [fetsize::char::conds $info]
    set r [dict create corner $corner vdd $vdd temp [fetsize::spice::corner $corner temp] \
               slews $slews loads $loads info $info area 12.5]
    set pins [dict get $info inputs]
    for {set s 0} {$s < (1 << [llength $pins])} {incr s} {
        dict set r leakage [fetsize::char::when $pins $s] [expr {0.01 * $k * (1 + $s)}]
    }
    foreach p $pins { dict set r caps $p [dict create rise [expr {0.002 + 0.0001 * [string length $p]}] fall 0.0021] }
    dict for {pin side} [dict get $info arcs] {
        set conds [expr {[dict exists $info when $pin] ? [fetsize::char::states [llength $W]] : {""}}]
        foreach c $conds {
            set a [expr {$c eq "" ? 1.0 : 1.0 / (1 + $c)}]
            foreach q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} f {0.03 0.025 0.02 0.015 0.01 -0.004} {
                set rows {}
                foreach sl $slews {
                    lappend rows [lmap ld $loads { expr {$k * ($f * $a + 0.3 * $sl * abs($f) * 10 + 5.0 * $ld * $a)} }]
                }
                dict set r timing $pin $c $q $rows
            }
        }
        if {[dict exists $info when $pin]} { dict set r default $pin 0 }
    }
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
    lassign [lindex [dict keys $want] 0] pin cond
    set typ [lindex [dict get $want [list $pin $cond] rise] 1]
    set line [lsearch -inline -regexp [split $text \n] "\\($pin \[-+\]?=> \\w+\\) = \\($typ:$typ"]
    check {$line ne ""} "$pin rise typ $typ found in the specify block"
    foreach {d what} {0.001 "1 ps" 0.0000001 "0.1 fs"} {
        set new [format %.10f [expr {$typ + $d}]]
        edited_copy $cell $work edited_$d [string map [list $line [string map [list "= ($typ:$typ" "= ($typ:$new"] $line]] $text] \
            $libs {FE-0462:*rise typ*} "a copy with $pin rise typ $typ -> $new ns ($what)"
    }
    # the last path dropped
    set last [lindex [regexp -all -inline -line {^\s*(?:if|ifnone|\().*=>.*;\s*$} $text] end]
    edited_copy $cell $work dropped [string map [list "$last\n" ""] $text] $libs {FE-0462:*specify paths*} \
        "a copy without its last specify path"
    # two codes' delays exchanged
    if {[dict exists $info when]} {
        set W [fetsize::char::conds $info]
        set lines [split $text \n]
        foreach c {1 2} {
            set cond [fetsize::char::cond_sdf $W $c]
            set at($c) [lsearch -glob $lines "*if ($cond)*"]
            regexp {=\s*(\(.*\));} [lindex $lines $at($c)] -> dl($c)
        }
        lset lines $at(1) [string map [list $dl(1) $dl(2)] [lindex $lines $at(1)]]
        lset lines $at(2) [string map [list $dl(2) $dl(1)] [lindex $lines $at(2)]]
        edited_copy $cell $work exchanged [join $lines \n] $libs {FE-0462:*1'b*} \
            "a copy with codes 1 and 2's delays exchanged"
    }
}

# A testbench from the info: every input vector, then per arc and state
# the input's rise and fall, and with `when` the code unknown (ifnone).
# Prints "V <inputs> <out>" and "D <pin> <cond#> <rise|fall> <ns>".
proc testbench {cell info conds} {
    set ins [dict get $info inputs]
    set out [dict get $info output]
    set regs [lmap p $ins { string cat i_ [string tolower $p] }]
    set L [list {`timescale 1ns / 1ps} "module tb;" "    reg [join $regs {, }];" "    wire y;" "    real ts;" \
        "    $cell dut (.[dict get $info output](y), [join [lmap p $ins {string cat .$p (i_ [string tolower $p] )}] {, }]" \
        "`ifdef USE_POWER_PINS" "        , .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)" "`endif" "    );" \
        "    initial begin"]
    set n [llength $ins]
    for {set s 0} {$s < (1 << $n)} {incr s} {
        set as [lmap r $regs b [fetsize::char::state_bits $s $n] { string cat "$r = $b;" }]
        lappend L "        [join $as { }] #5 \$display(\"V [join [lmap r $regs {string cat %b}] {}] %b\", [join $regs {, }], y);"
    }
    set k 0
    foreach {pin cond levels} $conds {
        set p i_[string tolower $pin]
        set set [join [lmap {q b} $levels { string cat "i_[string tolower $q] = $b;" }] " "]
        lappend L "        $set $p = 0; #5 ts = \$realtime; $p = 1; @(y); \$display(\"D $pin $k rise %.4f\", \$realtime - ts);" \
                  "        #5 ts = \$realtime; $p = 0; @(y); \$display(\"D $pin $k fall %.4f\", \$realtime - ts); #5;"
        incr k
    }
    lappend L "        #5 \$finish;" "    end" "endmodule"
    return "[join $L \n]\n"
}

# The condition state whose sdf_cond is cond; "" for none, x for ifnone.
proc code_of {info cond} {
    if {$cond eq ""} { return "" }
    if {$cond eq "ifnone"} { return x }
    set W [fetsize::char::conds $info]
    foreach s [fetsize::char::states [llength $W]] {
        if {[fetsize::char::cond_sdf $W $s] eq $cond} { return $s }
    }
    error "no state has the condition $cond"
}

# Icarus runs of the model: with and without USE_POWER_PINS, min, typ and
# max; the output against the info's function for every vector, each
# path's delay against its specify delay (1 ps resolution).
proc iverilog_cases {cell info vpath want work} {
    set conds {}
    dict for {key d} $want {
        lassign $key pin cond
        set code [code_of $info $cond]
        set levels [fetsize::char::levels $info $pin [expr {$code eq "x" ? "" : $code}]]
        if {$code eq "x"} {
            foreach p [fetsize::char::conds $info] { dict set levels $p "1'bx" }
        }
        lappend conds $pin $cond $levels
    }
    fetsize::write_file [file join $work tb.v] [testbench $cell $info $conds]
    set ins [dict get $info inputs]
    set truth [fetsize::views::kit::truth [dict get $info function] $ins]
    set n [llength $ins]
    set expect [lmap s [fetsize::char::states $n] b $truth {
        string cat [join [fetsize::char::state_bits $s $n] {}] $b
    }]
    lassign [fetsize::char::out_edges $info] o1 o2
    foreach pp {0 1} {
        foreach {sel m} {min 0 typ 1 max 2} {
            set exe [file join $work tb_$pp$sel.vvp]
            set defs [expr {$pp ? "-DUSE_POWER_PINS" : ""}]
            exec iverilog -g2005 -gspecify -T$sel {*}$defs -o $exe $vpath [file join $work tb.v]
            set out [exec vvp -n $exe]
            set tt [lmap {- v y} [regexp -all -inline -line {^V (\S+) (\S)$} $out] { string cat $v $y }]
            check {$tt eq $expect} "iverilog [expr {$pp ? "with" : "without"}] USE_POWER_PINS, $sel: [dict get $info output] = [dict get $info function] for all [llength $expect] vectors"
            set nd 0
            foreach {- pin k e d} [regexp -all -inline -line {^D (\S+) (\d+) (\S+) (\S+)$} $out] {
                set key [list $pin [lindex $conds [expr {3 * $k + 1}]]]
                set w [lindex [dict get $want $key [expr {$e eq "rise" ? $o1 : $o2}]] $m]
                if {abs($d - $w) > 0.0005 + 1e-9} {
                    error "iverilog $sel: $key input $e: delay $d ns, specify $w ns"
                }
                incr nd
            }
            check {$nd == 2 * [dict size $want]} "iverilog $sel: $nd path delays (every specify path, both edges) = specify at 1 ps resolution"
        }
    }
}

# ---------------------------------------------------------------- OpenSTA

# The gate: sta's messages, failing on any error or warning. Returns the
# output of the script after the read.
proc sta_read {work lib {after ""}} {
    set s [file join $work [file rootname [file tail $lib]].sta.tcl]
    fetsize::write_file $s "read_liberty $lib\n$after\n"
    catch {exec sta -no_init -exit $s 2>@1} out
    set bad [regexp -all -inline -line {^.*(?:Error|Warning).*$} $out]
    if {[llength $bad]} { error "sta: [lindex $bad 0]" }
    return $out
}

# OpenSTA on a cell's Liberty files (libs: corner -> path): reads clean;
# report_dcalc of each plain arc, report_checks of each code of an arc with
# `when` (its condition pins under set_case_analysis), against the
# project's reader at the datasheet point; damaged copies caught.
proc sta_cases {cell libs work} {
    set info [fetsize::char::cell $cell]
    set pt [fetsize::char::data datasheet]
    set ins [dict get $info inputs]
    set out [dict get $info output]
    set W [fetsize::char::conds $info]
    set conns [lmap p [concat $ins $out] { string cat ".$p\(p_[string tolower $p]\)" }]
    set ports [lmap p [concat $ins $out] { string cat p_[string tolower $p] }]
    fetsize::write_file [file join $work top.v] "module top ([join $ports {, }]);
  input [join [lrange $ports 0 end-1] {, }];
  output [lindex $ports end];
  $cell u0 ([join $conns {, }]);
endmodule
"
    foreach corner [dict keys $libs] {
        set lib [dict get $libs $corner]
        set c [fetsize::views::lib::read $lib $cell]
        set s "read_verilog [file join $work top.v]\nlink_design top
set_input_transition [dict get $pt slew] \[all_inputs\]\nset_load [dict get $pt load] \[all_outputs\]"
        set plain [lmap p [dict keys [dict get $info arcs]] { if {[dict exists $info when $p]} continue; set p }]
        foreach pin $plain { append s "\nreport_dcalc -from u0/$pin -to u0/$out -digits 6" }
        foreach pin [dict keys [dict get $info arcs]] {
            if {![dict exists $info when $pin]} continue
            foreach code [concat free [fetsize::char::states [llength $W]]] {
                append s "\nputs \"CODE $pin $code\""
                if {$code ne "free"} {
                    foreach p $W b [fetsize::char::lsb_bits $code [llength $W]] {
                        append s "\nset_case_analysis $b \[get_ports p_[string tolower $p]\]"
                    }
                }
                foreach e {rise fall} {
                    append s "\nreport_checks -${e}_from \[get_ports p_[string tolower $pin]\] -unconstrained -digits 6 -fields {slew}"
                }
                if {$code ne "free"} {
                    foreach p $W { append s "\nunset_case_analysis \[get_ports p_[string tolower $p]\]" }
                }
            }
        }
        set res [sta_read $work $lib $s]
        puts "ok: $corner: sta reads [file tail $lib], links top, no error or warning"
        # report_dcalc: per input edge, "Delay = x" then "Slew = x".
        set blocks {}
        set code ""
        foreach line [split $res \n] {
            if {[regexp {^(\S+) ([v^]) -> \S+ ([v^])$} $line -> pin ie oe]} continue
            if {[regexp {^Delay = (\S+)} $line -> d]} continue
            if {[regexp {^Slew = (\S+)} $line -> sl]} { lappend blocks $pin "" $oe $d $sl; continue }
            if {[regexp {^CODE (\S+) (\S+)$} $line -> pin code]} continue
            # report_checks, -fields {slew}: slew incr time edge u0/<out>
            if {[regexp "^\\s*(\\S+)\\s+(\\S+)\\s+\\S+ (\[v^\]) u0/$out " $line -> sl d oe]} {
                lappend blocks $pin $code $oe $d $sl
            }
        }
        set plain_n [expr {2 * [llength $plain]}]
        set when_n [expr {[dict size [dict filter [dict get $info arcs] script {k v} {dict exists $info when $k}]] * 2 * ((1 << [llength $W]) + 1)}]
        check {[llength $blocks] == 5 * ($plain_n + $when_n)} "$corner: sta reports both edges of every arc ([expr {$plain_n + $when_n}])"
        set free {}
        foreach {pin code oe d sl} $blocks {
            set e [expr {$oe eq "^" ? "rise" : "fall"}]
            if {$code eq "free"} { dict set free $pin $e $d; continue }
            if {$code eq ""} {
                set f [fetsize::views::lib::figures $c $pin [dict get $pt slew] [dict get $pt load]]
                set wd [dict get $f cell_$e]
                set ws [dict get $f ${e}_transition]
            } else {
                set t [fetsize::views::lib::timing_of $c $pin [fetsize::char::cond_sdf $W $code]]
                set wd [fetsize::views::lib::at [fetsize::views::lib::table [fetsize::views::lib::group $t cell_$e]] [dict get $pt slew] [dict get $pt load]]
                set ws [fetsize::views::lib::at [fetsize::views::lib::table [fetsize::views::lib::group $t ${e}_transition]] [dict get $pt slew] [dict get $pt load]]
                dict lappend worst "$pin $e" $wd
                dict lappend slowest "$pin $e" $ws
                # sta keeps one slew per pin, the largest over the pin's arcs,
                # whatever the case analysis: checked below against the codes'
                set ws $sl
            }
            if {abs($d - $wd) >= 2e-6 || abs($sl - $ws) >= 2e-6} {
                error "$corner $pin->$out [expr {$code eq "" ? "" : "code $code "}]$e: sta $d / $sl ns, own reader $wd / $ws ns"
            }
            if {$code ne ""} { dict set seen $pin $e $sl }
        }
        puts "ok: $corner: every arc[expr {[llength $W] ? " and code" : ""}]: sta's delay[expr {[llength $W] ? "" : " and slew"}] = own reader's within 2 fs"
        dict for {pin byedge} $free {
            dict for {e d} $byedge {
                set mx [tcl::mathfunc::max {*}[dict get $worst "$pin $e"]]
                check {abs($d - $mx) < 2e-6} "$corner $pin $e, code free: sta takes the slowest code ($d ns)"
                set ms [tcl::mathfunc::max {*}[dict get $slowest "$pin $e"]]
                set sl [dict get $seen $pin $e]
                check {abs($sl - $ms) < 2e-6} "$corner $pin $e: sta's slew $sl ns = the largest of the codes' transitions"
            }
        }
        unset -nocomplain worst slowest seen
    }

    # damaged copies
    set text [fetsize::read_file [dict get $libs [lindex [dict keys $libs] 0]]]
    set i [string first "cell_fall (" $text]
    set j [expr {[string first "values(\"" $text $i] + 8}]
    set k [string first ", " $text $j]
    foreach {name damaged what} [list \
        brace [string range $text 0 [string last "\}" $text]-1] "a closing brace lost" \
        function [string map [list "function : \"[dict get $info function]\"" {function : "!(A&B&Q9)"}] $text] "a function naming unknown pins" \
        row [string replace $text $j [expr {$k + 1}]] "a table row short of an entry"] {
        set f [file join $work damaged_$name.lib]
        fetsize::write_file $f $damaged
        must_fail {sta: *} [list sta_read $work $f] $what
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
