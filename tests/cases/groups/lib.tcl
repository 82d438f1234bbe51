# A made-up tests/lib.tcl for tests/00_format/07_groups.tcl: the runner's
# groups from FAKE_GROUPS, nothing else.
proc ci_groups {} { return $::env(FAKE_GROUPS) }
