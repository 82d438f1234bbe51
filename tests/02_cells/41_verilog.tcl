# The Verilog model of fe_dcoen_1: it is what the writer makes from the
# committed Liberty; its specify delays (min:typ:max) equal the Liberty's
# cell_rise/cell_fall at tech/liberty.tcl's verilog point, and a copy with
# one delay changed (by 1 ps, and by 0.1 fs) is caught. Icarus Verilog
# compiles it with and without USE_POWER_PINS: Y = !(A & EN) for every
# input vector, and each arc's delay in simulation is the specify delay
# for the selected min, typ or max.
source [file join [file dirname [info script]] .. lib.tcl]

set cell fe_dcoen_1
set cdir [file join $::root cells $cell]
set vpath [file join $cdir $cell.v]
set libs {}
foreach corner [fetsize::corners 1] { dict set libs $corner [file join $cdir $cell.$corner.lib] }

check {[fetsize::read_file $vpath] eq [fetsize::views::verilog $cell $libs]} \
    "$cell.v is the writer's output from the committed Liberty"
fetsize::views::check_verilog $cell $vpath $libs
set want [fetsize::views::delays $cell $libs]
puts "ok: specify delays equal the Liberty's: $want"

# ---- edited copies are caught ----
set work [fetsize::build_dir $cell verilog_cases]
file delete -force $work
file mkdir $work
set text [fetsize::read_file $vpath]
set typ [lindex [dict get $want A rise] 1]
foreach {d what} {0.001 "1 ps" 0.0000001 "0.1 fs"} {
    set new [format %.10f [expr {$typ + $d}]]
    set i [string first "(A -=> Y) = ($typ:$typ" $text]
    check {$i >= 0} "A rise typ $typ found in the specify block"
    set j [expr {$i + [string length "(A -=> Y) = ($typ:"]}]
    set f [file join $work edited_$d.v]
    fetsize::write_file $f [string replace $text $j [expr {$j + [string length $typ] - 1}] $new]
    must_fail {FE-0462:*A => Y) rise typ*} [list fetsize::views::check_verilog $cell $f $libs] \
        "a copy with A->Y rise typ $typ -> $new ns ($what)"
}
set f [file join $work dropped.v]
fetsize::write_file $f [regsub -line {^\s*\(EN -=> Y\).*$} $text ""]
must_fail {FE-0462:*specify arcs*} [list fetsize::views::check_verilog $cell $f $libs] "a copy without the EN->Y arc"

# ---- simulation in Icarus Verilog ----
set tb {
`timescale 1ns / 1ps
module tb;
    reg a, en;
    wire y;
    real t0;
    fe_dcoen_1 dut (.Y(y), .A(a), .EN(en)
`ifdef USE_POWER_PINS
        , .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)
`endif
    );
    task vec(input va, input ve); begin a = va; en = ve; #5 $display("V %b %b %b", a, en, y); end endtask
    task arc(input [8*2-1:0] name, input is_a); begin
        a = !is_a; en = is_a; #5;
        t0 = $realtime; if (is_a) a = 1; else en = 1; @(negedge y); $display("D %0s fall %.3f", name, $realtime - t0);
        #5 t0 = $realtime; if (is_a) a = 0; else en = 0; @(posedge y); $display("D %0s rise %.3f", name, $realtime - t0);
    end endtask
    initial begin
        vec(0, 0); vec(0, 1); vec(1, 0); vec(1, 1);
        arc("A", 1); arc("EN", 0);
        #5 $finish;
    end
endmodule
}
fetsize::write_file [file join $work tb.v] $tb
foreach pp {0 1} {
    foreach {sel m} {min 0 typ 1 max 2} {
        set exe [file join $work tb_$pp$sel.vvp]
        set defs [expr {$pp ? "-DUSE_POWER_PINS" : ""}]
        exec iverilog -g2005 -gspecify -T$sel {*}$defs -o $exe $vpath [file join $work tb.v]
        set out [exec vvp -n $exe]
        set tt {}
        foreach {- a en y} [regexp -all -inline -line {^V (\S) (\S) (\S)$} $out] { lappend tt "$a$en$y" }
        check {$tt eq {001 011 101 110}} "iverilog [expr {$pp ? "with" : "without"}] USE_POWER_PINS, $sel: Y = !(A & EN) for all vectors"
        foreach {- pin e d} [regexp -all -inline -line {^D (\S+) (\S+) (\S+)$} $out] {
            set w [lindex [dict get $want $pin $e] $m]
            check {abs($d - $w) <= 0.0005 + 1e-9} "iverilog $sel: $pin->Y $e $d ns = specify $w ns at 1 ps resolution"
        }
    }
}
