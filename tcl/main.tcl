# Command line of the fetsize package: tclsh tcl/main.tcl <command> ?-key value ...?
#   paint    -cell C ?-widths {wn 0.5 ...}?  paint, write build/C/C.{mag,gds}
#   extract  -cell C                        LVS netlist and R+C netlist per corner
#   signoff  -cell C                        DRC (Magic, KLayout), LVS, simulation, pin access
#   tune     -cell C ?-iterations N?        the width loop; writes widths back
#   views    -cell C                        LEF, Liberty, Verilog, datasheet into cells/C/
#   block    -block B                       place and route blocks/B
lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require fetsize

proc main {argv} {
    set cmd [lindex $argv 0]
    set args [lrange $argv 1 end]
    set known {paint extract signoff tune views block}
    if {$cmd ni $known} {
        fetsize::fail 0004 "unknown command '$cmd' (known: [join $known {, }])"
    }
    fetsize::kit
    return [fetsize::cmd::$cmd {*}$args]
}

if {[catch {main $argv} msg opts]} {
    if {[string match FE-* $msg]} {
        puts stderr $msg
    } else {
        puts stderr [dict get $opts -errorinfo]
    }
    exit 1
}
exit 0
