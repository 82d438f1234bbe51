# Any kit but sky130A is "nokit": a clear error before anything is written.
# The wrong kit is the made-up name `nokit` (no real kit is named here).
source [file join [file dirname [info script]] .. lib.tcl]
set dir [file join $root build nokit_case]
file delete -force $dir
set rc [catch {exec env PDK=nokit tclsh tcl/main.tcl paint -cell fe_dcoen_1 -dir $dir 2>@1} out]
check {$rc && [string match "FE-0010:*nokit*" $out] && ![file exists $dir]} \
    "PDK=nokit ends in FE-0010 naming nokit, nothing written"
set empty [file join $root build nokit_empty_root]
file delete -force $empty
file mkdir $empty
set rc [catch {exec env PDK_ROOT=$empty tclsh tcl/main.tcl paint -cell fe_dcoen_1 -dir $dir 2>@1} out]
check {$rc && [string match "FE-0011:*" $out] && ![file exists $dir]} \
    "PDK_ROOT at an empty folder ends in FE-0011, nothing written"
# PDK_ROOT unset: the default the README and the help state
set rc [catch {exec env -u PDK_ROOT tclsh tcl/main.tcl paint -cell fe_dcoen_1 -dir $dir 2>@1} out]
check {!$rc && [file exists [file join $dir fe_dcoen_1.mag]]} "PDK_ROOT unset: the kit under the default /opt/pdk is used"
file delete -force $dir
check {[string match "*default /opt/pdk*" [exec tclsh tcl/main.tcl help]]} "the help states the default"
check {[string match "*(default `/opt/pdk`)*" [fetsize::read_file [file join $root README.md]]]} "the README states the default"
file delete -force $empty
set rc [catch {exec tclsh tcl/main.tcl block -block dco64 -nosuch 1 2>@1}]
check {$rc} "sanity: the command line rejects bad keywords"
