# A made-up later test of a level for tests/00_format/07_groups.tcl: it
# must start only after its own group's first test of the level, so it
# finds what that test built for its own cells.
set f [open [file join [file dirname [info script]] .. .. head]]
set built [read $f]
close $f
puts "after: $env(FETSIZE_CELLS) read $built"
if {$built ne $env(FETSIZE_CELLS)} { puts "started before its group's head"; exit 1 }
