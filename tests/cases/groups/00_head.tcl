# A made-up first test of a level for tests/00_format/07_groups.tcl: it
# builds what the level's other tests read (here a file naming its
# group's cells), a little late, as a rebuild is.
after 300
set f [open [file join [file dirname [info script]] .. .. head] w]
puts -nonewline $f $env(FETSIZE_CELLS)
close $f
puts "head: $env(FETSIZE_CELLS)"
