# Any kit but sky130A is "nokit": a clear error before anything is written.
source [file join [file dirname [info script]] .. lib.tcl]
foreach pdk {gf180mcuD sky130B ihp-sg13g2} {
    set dir [file join $root build nokit_case]
    file delete -force $dir
    set rc [catch {exec env PDK=$pdk tclsh tcl/main.tcl paint -cell fe_dcoen_1 -dir $dir 2>@1} out]
    check {$rc && [string match "*nokit*" $out] && ![file exists $dir]} "PDK=$pdk ends in nokit, nothing written"
}
set rc [catch {exec env PDK_ROOT=/nonexistent tclsh tcl/main.tcl paint -cell fe_dcoen_1 2>@1} out]
check {$rc && [string match "*nokit*" $out]} "no sky130A under PDK_ROOT ends in nokit"
set rc [catch {exec tclsh tcl/main.tcl block -block dcoen_ring -nosuch 1 2>@1}]
check {$rc} "sanity: the command line rejects bad keywords"
