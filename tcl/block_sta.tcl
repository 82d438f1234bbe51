# Timing of a block: OpenRCX on the flow's final database, a SPEF per
# sign-off corner with the rules of the RC corner tech/corners.tcl pairs
# with it (tcl/openroad/rcx.tcl), then OpenSTA with the kit's Liberty and
# the library's (build/lib/fetsize.<corner>.lib) at every corner, each
# with its own SPEF (tcl/openroad/sta.tcl).

namespace eval fetsize::block {}

# OpenRCX: rd/<design>.<corner>.spef for each corner of STA_CORNERS, from
# the database odb; log rd/rcx.log. A SPEF it did not write stops here.
proc fetsize::block::rcx {c odb rd} {
    variable scripts
    set top [dict get $c DESIGN_NAME]
    file delete -force {*}[glob -nocomplain -directory $rd $top.*.spef]
    set log [file join $rd rcx.log]
    set rc [catch {exec env {*}[env_args $c] FE_ODB=[file normalize $odb] FE_RUN_DIR=$rd \
                       openroad -no_init -no_splash -exit [file join $scripts rcx.tcl] >$log 2>@1} msg opts]
    foreach corner [dict get $c STA_CORNERS] {
        if {![file exists [file join $rd $top.$corner.spef]]} {
            ::fetsize::fail 0657 "OpenRCX wrote no SPEF for $corner (openroad [ended $rc $msg $opts]; see $log)"
        }
    }
    return [log_text $log]
}

# The Liberty files of a corner: the kit's (spec kit_lib, tech/corners.tcl),
# then the library's (build/lib/fetsize.<corner>.lib).
proc fetsize::block::corner_libs {c corner} {
    set kit [dict get [::fetsize::tech corners] $corner kit_lib]
    set libs [list [file join [::fetsize::kit] libs.ref sky130_fd_sc_hd lib $kit]]
    return [concat $libs [file join [dict get $c FETSIZE_LIB] fetsize.$corner.lib]]
}

# OpenSTA on the routed netlist, every corner of STA_CORNERS with its
# SPEF (tcl/openroad/sta.tcl), log in <rd>/sta.log: what sta_log reads from
# it, and how sta ended (ended: "" for status 0).
proc fetsize::block::sta {c rd} {
    variable scripts
    set e [env_args $c]
    foreach corner [dict get $c STA_CORNERS] {
        lappend e FE_LIBS_$corner=[corner_libs $c $corner]
    }
    set log [file join $rd sta.log]
    file delete -force $log
    set cwd [pwd]
    cd $rd
    set rc [catch {exec env {*}$e FE_RUN_DIR=$rd sta -no_init -no_splash -exit [file join $scripts sta.tcl] >$log 2>@1} msg opts]
    cd $cwd
    set r [sta_log [log_text $log]]
    dict set r ended [ended $rc $msg $opts]
    return $r
}

# What sta's output says: {done 0|1 errors {..} warnings {..} slack {corner
# {setup hold}} bins {corner {inst {clock data}}} parasitics {corner {drivers without parasitics}} open
# {output pins that drive no net} limits {violator lines}}, each as printed; parasitics has a corner only where
# its report was whole, and limits exists only when the output has its
# "FE-STA limits:" section (the gate fails on what is missing).
proc fetsize::block::sta_log {t} {
    set lines [split $t \n]
    set r [dict create done [expr {"FE-STA-DONE" in $lines}] \
        errors [regexp -all -inline -line {^Error.*$} $t] \
        warnings [regexp -all -inline -line {^Warning.*$} $t] slack {} parasitics {}]
    if {[regexp -line {^FE-STA open: (.*)$} $t -> open]} { dict set r open $open }
    dict set r bins {}
    foreach {- corner inst clock data} [regexp -all -inline -line {^FE-STA bin (\S+) (\S+) clock (\S+) data (\S+)$} $t] {
        dict set r bins $corner $inst [list $clock $data]
    }
    foreach {- corner s h} [regexp -all -inline -line {^FE-STA (\S+) setup (\S+) hold (\S+)$} $t] {
        dict set r slack $corner [list $s $h]
    }
    # report_parasitic_annotation: "Found N unannotated drivers." and
    # "Found N partially unannotated drivers.", each followed by the
    # drivers, one a line with a leading space
    foreach i [lsearch -all -regexp $lines {^FE-STA parasitics \S+:$}] {
        regexp {^FE-STA parasitics (\S+):$} [lindex $lines $i] -> corner
        set found 0
        set bare {}
        foreach l [lrange $lines [expr {$i + 1}] end] {
            if {[regexp {^Found \d+ (?:partially )?unannotated drivers\.$} $l]} { incr found; continue }
            if {[regexp {^ (\S+)$} $l -> d]} { lappend bare $d; continue }
            break
        }
        if {$found == 2} { dict set r parasitics $corner $bare }
    }
    set i [lsearch -exact $lines "FE-STA limits:"]
    set j [lsearch -exact $lines "FE-STA-DONE"]
    if {$i >= 0 && $j > $i} {
        dict set r limits [lsearch -all -inline -regexp [lrange $lines [expr {$i + 1}] [expr {$j - 1}]] {VIOLATED}]
    }
    return $r
}

# The rails: the nets the template's supply pins tie to. They carry no
# parasitics in the SPEF (OpenRCX extracts signal nets).
proc fetsize::block::rails {} {
    return [supply_nets]
}

# Timing: sta ran to its end and exited 0, with no error or warning, no
# limit violated, every driver but the rails' and the open output pins'
# (those that drive no net) with parasitics at every
# corner, and a setup and hold slack of 0 or more at every corner, each a
# number.
proc fetsize::block::gate_sta {s corners} {
    set out {}
    if {[dict get $s ended] ne ""} { lappend out "sta: did not run: sta [dict get $s ended]" }
    if {![dict get $s done]} { lappend out "sta: did not run: its output has no FE-STA-DONE" }
    if {![dict exists $s limits]} { lappend out "sta: did not run: its output has no 'FE-STA limits:' section" }
    foreach {k what} {errors error warnings warning limits "limit violated"} {
        if {![dict exists $s $k]} continue
        foreach l [dict get $s $k] { lappend out "sta: $what: $l" }
    }
    foreach corner $corners {
        if {![dict exists $s parasitics $corner]} {
            lappend out "sta: did not run: no parasitic annotation report at $corner"
        } else {
            set open [expr {[dict exists $s open] ? [dict get $s open] : {}}]
            set bare [lmap d [dict get $s parasitics $corner] { if {$d in [rails] || $d in $open} continue; set d }]
            if {[llength $bare]} { lappend out "sta: $corner: [llength $bare] drivers without parasitics: [join $bare {, }]" }
        }
        if {![dict exists $s slack $corner]} { lappend out "sta: did not run: no slack at $corner"; continue }
        foreach kind {setup hold} v [dict get $s slack $corner] {
            if {![string is double -strict $v]} {
                lappend out "sta: did not run: $corner $kind slack '$v' is not a number"
            } elseif {$v < 0} {
                lappend out "sta: $corner: $kind slack $v ns below 0"
            }
        }
    }
    return $out
}


# ---- a TDC's STOP skew against its bin ------------------------------------

# The STOP skew and the bin of a TDC line at a corner, from sta's bin
# lines (bins: inst -> {clock data}, ns; tcl/openroad/sta.tcl): the bins
# in the line's order (by the arrival of START's rising edge at D), skew
# the greatest clock arrival at a CLK less the least, bin the line's mean
# (the last D's arrival less the first's, over the bins between), both
# ps; the earliest and latest CLK's bins. Raises when a bin has no number.
proc fetsize::block::skew_of {bins} {
    set clocks {}
    set line {}
    dict for {inst cd} $bins {
        lassign $cd clock data
        foreach {what v} [list clock $clock data $data] {
            if {![string is double -strict $v]} { error "$inst: no $what arrival ('$v')" }
        }
        lappend clocks [list $inst $clock]
        lappend line [list $inst $data]
    }
    if {[llength $line] < 2} { error "[llength $line] bins: no line" }
    set clocks [lsort -real -index 1 $clocks]
    set line [lsort -real -index 1 $line]
    set n [llength $line]
    return [dict create bins $n \
        skew_ps [expr {1000.0 * ([lindex $clocks end 1] - [lindex $clocks 0 1])}] \
        bin_ps [expr {1000.0 * ([lindex $line end 1] - [lindex $line 0 1]) / ($n - 1)}] \
        early [lindex $clocks 0 0] late [lindex $clocks end 0] \
        order [lmap x $line { lindex $x 0 }]]
}

# The skew gate of a TDC of n bins (the config's FETSIZE_TDC_BINS): at
# every corner sta reported all n bins, each reached by the clock at CLK
# and by START at D, in a line; the figures (skew_of) per corner go into
# the gate's result. A skew larger than the bin is a figure past its limit:
# "skew: <corner>: STOP skew X ps over the bin Y ps".
proc fetsize::block::gate_skew {s corners n} {
    set out {}
    foreach corner $corners {
        if {![dict exists $s bins $corner]} { lappend out "skew: did not run: no TDC bins at $corner"; continue }
        set bins [dict get $s bins $corner]
        if {[dict size $bins] != $n} {
            lappend out "skew: did not run: [dict size $bins] TDC bins at $corner, the config's $n"
            continue
        }
        set bare [dict keys [dict filter $bins script {i cd} { expr {![string is double -strict [lindex $cd 0]]} }]]
        if {[llength $bare]} { lappend out "skew: $corner: [join $bare {, }] not reached by the clock"; continue }
        if {[catch {skew_of $bins} k]} { lappend out "skew: did not run: $corner: $k"; continue }
        if {[dict get $k skew_ps] > [dict get $k bin_ps]} {
            lappend out [format "skew: %s: STOP skew %.1f ps over the bin %.1f ps" $corner [dict get $k skew_ps] [dict get $k bin_ps]]
        }
    }
    return $out
}
