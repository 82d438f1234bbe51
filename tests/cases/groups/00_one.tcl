# A made-up cell test for tests/00_format/07_groups.tcl: names the cells of
# its group and fails when FAIL_FOR names them.
puts "cells: $env(FETSIZE_CELLS)"
if {$env(FETSIZE_CELLS) eq $env(FAIL_FOR)} { puts "failing for $env(FAIL_FOR)"; exit 1 }
