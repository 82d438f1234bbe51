# make study: the tapering study of fe_study_nand4, end to end.
#   tclsh studies/nand4/run.tcl ?-loop 1|0? ?-iterations N?
# 1. the width loop on the cell, started untapered (its _defaults), every
#    width free, on a copy of its sources under build/ (the study's own
#    files keep the untapered start); its report is copied to
#    studies/nand4/fe_study_nand4.tune.md (-loop 0: keep the committed one)
# 2. each variant signed off as the library's cells are (DRC between taps,
#    in an array, among kit cells; LVS against the hand CDL at its widths;
#    pin access; XOR against the kit), in build/fe_study_nand4/study/
# 3. the figures (taper.tcl) and the report studies/nand4/nand4.taper.md
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. tcl]
package require fetsize
source [file join $here taper.tcl]

proc main {argv} {
    set o [::fetsize::parse_args study {-loop 1 -iterations 36} $argv]
    ::fetsize::kit
    set cell $::taper::cell
    set here $::taper::here
    if {[dict get $o loop]} {
        set n [dict get $o iterations]
        set src [::fetsize::build_dir $cell tune_src]
        file delete -force $src
        file mkdir $src
        foreach ext {tcl cdl} { file copy [file join $here $cell.$ext] $src }
        ::fetsize::cmd::tune -cell $cell -iterations $n -srcdir $src
        file copy -force [file join $src $cell.tune.md] [file join $here $cell.tune.md]
    }
    set base [::fetsize::build_dir $cell study]
    dict for {v w} [taper::widths] {
        set dir [file join $base signoff_$v]
        file delete -force $dir
        file mkdir $dir
        set cdl [taper::cdl $w [file join $dir $cell.cdl]]
        set r [::fetsize::signoff::cell $cell $dir $w $cdl]
        set d [dict get $r drc]
        puts "study $v ($w): DRC [dict get $d errors] errors, LVS [expr {[llength [dict get $r lvs]] ? [dict get $r lvs] : "match"}],\
              access short [expr {[llength [dict get $r short]] ? [dict get $r short] : "none"}],\
              kit XOR [expr {[llength [dict get $r kit_equal]] ? "EQUAL [dict get $r kit_equal]" : "no cell equal"}]"
        if {[dict get $d errors] || [llength [dict get $r lvs]] || [llength [dict get $r short]] || [llength [dict get $r kit_equal]]} {
            foreach line [dict get $d report] { puts "  $line" }
            ::fetsize::fail 0503 "$cell ($v) fails sign-off"
        }
    }
    set t0 [clock milliseconds]
    set F [taper::figures [file join $base sim]]
    puts "study: figures in [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    set md [file join $here nand4.taper.md]
    ::fetsize::write_file $md [taper::report $F]
    puts "study: wrote $md"
}

if {[catch {main $argv} msg opts]} {
    puts stderr [expr {[regexp {^FE-\d{4}:} $msg] ? $msg : [dict get $opts -errorinfo]}]
    exit 1
}
