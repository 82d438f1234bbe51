# KLayout: the kit's DRC deck, the XOR against the kit's cells, and the
# Python scripts in klayout/ (run with the Python that has the klayout
# module: $PYTHON_EXE, else python3).

namespace eval fetsize::klayout {
    # sky130A_mr.drc checks nothing unless feol and beol are set; one thread.
    variable drc_flags {feol=1 beol=1 offgrid=1 thr=1}
    # A report that lacks these categories did not run both halves of the deck.
    variable drc_witness {poly.2 li.3}
    # Layers the XOR compares: diffusion, poly, met1 (kit GDS numbers).
    variable xor_layers {65/20 66/20 68/20}
}

# Run klayout/<script> with args; returns its standard output.
proc fetsize::klayout::python {script args} {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set path [file join $::fetsize::root klayout $script]
    if {[catch {exec $py $path {*}$args 2>@1} out]} {
        ::fetsize::fail 0801 "klayout/$script failed: [join [lrange [split $out \n] end-4 end] { | }]"
    }
    return $out
}

# The kit's KLayout deck on gds (cell top); report and log in dir. The deck
# exits 0 whatever it finds, so the verdict is the report's <item> count.
# KLayout keeps its settings in KLAYOUT_HOME: dir, not HOME.
# Returns {count N rules {rule N ...}}.
proc fetsize::klayout::drc {gds top dir} {
    variable drc_flags
    set deck [file join [::fetsize::kit] libs.tech klayout drc sky130A_mr.drc]
    file mkdir $dir
    set rdb [file normalize [file join $dir $top.lyrdb]]
    set log [file join $dir $top.klayout_drc.log]
    file delete -force $rdb
    set cmd [list klayout -b -r $deck -rd input=[file normalize $gds] -rd top_cell=$top -rd report=$rdb]
    foreach f $drc_flags { lappend cmd -rd $f }
    set home [file normalize [file join $dir klayout_home]]
    file mkdir $home
    catch {exec env KLAYOUT_HOME=$home {*}$cmd >$log 2>@1} msg
    if {![file exists $rdb]} {
        ::fetsize::fail 0802 "KLayout DRC of $top wrote no report (see $log): $msg"
    }
    return [verdict $rdb]
}

# The verdict of a report: {count N rules {rule N ...}}. A report that does
# not list the witness categories did not run the deck's feol and beol.
proc fetsize::klayout::verdict {rdb} {
    variable drc_witness
    set r [count_rdb $rdb]
    foreach c $drc_witness {
        if {$c ni [dict get $r categories]} {
            ::fetsize::fail 0803 "KLayout DRC report $rdb has no $c: the deck did not run its feol and beol checks"
        }
    }
    return [dict create count [dict get $r count] rules [dict get $r rules] items [dict get $r items]]
}

# Categories and items of a KLayout report database (.lyrdb): {count N
# rules {rule N ...} categories {..} items {{cell rule} ...}}, each item's
# cell the one the deck (deep mode) found it in.
proc fetsize::klayout::count_rdb {rdb} {
    set x [::fetsize::read_file $rdb]
    set cats {}
    set end [string first <items> $x]
    set head [expr {$end < 0 ? $x : [string range $x 0 $end]}]
    foreach {- c} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $head] {
        lappend cats [string trim $c "'"]
    }
    set rules {}
    set items {}
    set n 0
    foreach item [regexp -all -inline {<item>.*?</item>} $x] {
        set c ?
        set in ?
        regexp {<category>([^<]*)</category>} $item -> c
        regexp {<cell>([^<]*)</cell>} $item -> in
        dict incr rules [string trim $c "'"]
        lappend items [list $in [string trim $c "'"]]
        incr n
    }
    return [dict create count $n rules [lsort -stride 2 -index 0 $rules] categories $cats items $items]
}

# XOR of diffusion, poly and met1 of gds's cell top against every cell of a
# library (default: the kit's sky130_fd_sc_hd GDS), aligned at the origin,
# in four orientations; against a cell one row high, row by row. Returns
# {compared N equal {{cell how} ...}}.
proc fetsize::klayout::xor_run {gds top args} {
    variable xor_layers
    set kit [::fetsize::kit]
    set o [::fetsize::parse_args xor_kit [list -lib \
        [file join $kit libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]] $args]
    set row [dict get [::fetsize::tech template] row_height]
    set out [python xor_kit.py [file normalize $gds] $top [file normalize [dict get $o lib]] \
                 [join $xor_layers ,] $row]
    set r [dict create equal {}]
    foreach line [split $out \n] {
        switch -- [lindex $line 0] {
            equal    { dict lappend r equal [lrange $line 1 2] }
            compared { dict set r compared [lindex $line 1] }
        }
    }
    if {![dict exists $r compared]} { ::fetsize::fail 0804 "xor_kit.py gave no verdict: $out" }
    return $r
}

# The library cells whose diffusion, poly and met1 equal the cell's (empty
# = none); options as xor_run.
proc fetsize::klayout::xor_kit {gds top args} {
    return [lsort -unique [lmap e [dict get [xor_run $gds $top {*}$args] equal] { lindex $e 0 }]]
}
