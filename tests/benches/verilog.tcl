# The committed Verilog model as the benches read it: its ports (a reader of
# their own) and its outputs per vector (Icarus runs the file as it is).
# Needs bench.tcl.

# The model's ports without power pins: {inputs outputs}, each in the
# module's port order. The USE_POWER_PINS branches are dropped first.
proc bench::verilog_ports {vfile module} {
    set t [slurp [need $vfile "Verilog model"]]
    regsub -all {//[^\n]*} $t "" t
    regsub -all {/\*.*?\*/} $t "" t
    set keep {}
    set skip 0
    foreach line [split $t \n] {
        if {[regexp {^\s*`ifdef\s+USE_POWER_PINS} $line]} { set skip 1; continue }
        if {$skip && [regexp {^\s*`endif} $line]} { set skip 0; continue }
        if {!$skip} { lappend keep $line }
    }
    set t [join $keep \n]
    set k [string first "module $module" $t]
    if {$k < 0 || ![regexp {^module\s+\S+\s*\(([^)]*)\)\s*;(.*)$} [string range $t $k end] -> ports body]} {
        error "bench: no module $module in [file tail $vfile]"
    }
    set order [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $ports]
    set body [string range $body 0 [string first endmodule $body]]
    set dirs {}
    foreach {-> d names} [regexp -all -inline {\m(input|output)\s+([^;]+);} $body] {
        foreach n [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $names] {
            if {$n ni {wire reg}} { dict set dirs $n $d }
        }
    }
    set in {}; set out {}
    foreach n $order {
        if {![dict exists $dirs $n]} { error "bench: port $n of $module has no direction" }
        if {[dict get $dirs $n] eq "input"} { lappend in $n } else { lappend out $n }
    }
    list $in $out
}

# The outputs of the committed Verilog model for each vector (values of
# inputs, in order), from Icarus: each vector held for step ns (or its own
# duration, durs_ns), every output sampled at the end of it. Returns out ->
# list of 0/1/x/z.
proc bench::verilog_expect {vfile module inputs outputs vectors step_ns run {durs_ns {}}} {
    need $vfile "Verilog model"
    set ports [list {*}$inputs {*}$outputs]
    set fmt [join [lrepeat [llength $outputs] %b] " "]
    set tb [list "`timescale 1ns/1ps" "module bench_tb;" "reg [join $inputs {, }];" "wire [join $outputs {, }];" \
        "$module dut ([join [lmap p $ports {format .%s(%s) $p $p}] {, }]);" "initial begin"]
    if {![llength $durs_ns]} { set durs_ns [lrepeat [llength $vectors] $step_ns] }
    foreach v $vectors d $durs_ns {
        set set [join [lmap p $inputs x $v {format "%s = 1'b%s;" $p $x}] " "]
        lappend tb "  $set #$d \$display(\"VEC $fmt\", [join $outputs {, }]);"
    }
    lappend tb "  \$finish;" "end" "endmodule"
    spit [file join $run bench_tb.v] [join $tb \n]\n
    set sim [file join $run bench_tb.vvp]
    exec iverilog -g2012 -o $sim [file join $run bench_tb.v] $vfile 2>@1
    set out [exec vvp -n $sim]
    set ys [dict create]
    foreach o $outputs { dict set ys $o {} }
    set n 0
    foreach line [split $out \n] {
        if {![regexp {^VEC (.*)$} $line -> vals]} continue
        incr n
        foreach o $outputs y [split [string trim $vals]] { dict lappend ys $o $y }
    }
    if {$n != [llength $vectors]} { error "bench: Verilog run gave $n vectors: $out" }
    return $ys
}
