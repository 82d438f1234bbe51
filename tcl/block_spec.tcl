# The spec compare of a block: what its SDC sets and what its config says
# (utilisation, platform, a TDC's bins, the OpenRCX rules of each corner) against
# spec.yaml (tests/00_format/02_spec.tcl).

namespace eval fetsize::block {}

# What an SDC sets, read by running it in a safe interpreter whose SDC
# commands only record: {clock_name period uncertainty input_delay
# output_delay driving_cell load derate_early derate_late max_transition
# max_fanout}.
proc fetsize::block::sdc_values {path} {
    set i [interp create -safe]
    foreach q {get_pins get_ports get_clocks all_inputs all_outputs current_design} {
        interp alias $i $q {} list $q
    }
    foreach cmd {create_clock set_clock_uncertainty set_input_delay set_output_delay
                 set_driving_cell set_load set_timing_derate set_max_transition set_max_fanout} {
        interp alias $i $cmd {} ::fetsize::block::sdc_record $i $cmd
    }
    $i eval {set ::fe_sdc {}}
    if {[catch {$i eval [::fetsize::read_file $path]} msg]} {
        interp delete $i
        ::fetsize::fail 0640 "$path: $msg"
    }
    set v [$i eval {set ::fe_sdc}]
    interp delete $i
    return $v
}

proc fetsize::block::sdc_record {i cmd args} {
    set opt {}
    set pos {}
    for {set k 0} {$k < [llength $args]} {incr k} {
        set a [lindex $args $k]
        if {$a in {-name -period -clock -lib_cell -pin -waveform}} {
            dict set opt $a [lindex $args [incr k]]
        } elseif {[string match -* $a] && ![string is double -strict $a]} {
            dict set opt $a 1
        } else { lappend pos $a }
    }
    set v [$i eval {set ::fe_sdc}]
    switch -- $cmd {
        create_clock { dict set v clock_name [dict get $opt -name]; dict set v period [dict get $opt -period] }
        set_clock_uncertainty { dict set v uncertainty [lindex $pos 0] }
        set_input_delay  { dict set v input_delay [lindex $pos 0] }
        set_output_delay { dict set v output_delay [lindex $pos 0] }
        set_driving_cell { dict set v driving_cell [dict get $opt -lib_cell] }
        set_load { dict set v load [lindex $pos 0] }
        set_timing_derate {
            foreach e {early late} { if {[dict exists $opt -$e]} { dict set v derate_$e [lindex $pos 0] } }
        }
        set_max_transition { dict set v max_transition [lindex $pos 0] }
        set_max_fanout { dict set v max_fanout [lindex $pos 0] }
    }
    $i eval [list set ::fe_sdc $v]
}

proc fetsize::block::same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}]
    }
    return [expr {$a eq $b}]
}

# Every difference between a block's set-up and the spec (spec: the parsed
# spec.yaml; block: its name there; sdc: sdc_values; cfg: the block's
# config as config_of reads it; corners: tech/corners.tcl). Empty: all agree.
proc fetsize::block::spec_diffs {spec block sdc cfg corners} {
    set d {}
    set s [dict get $spec sdc]
    set want [dict create clock_name [dict get $s clock name] period [dict get $s clock period] \
        uncertainty [dict get $s clock uncertainty] driving_cell [dict get $s driving_cell] \
        load [dict get $s load] derate_early [dict get $s derate early] \
        derate_late [dict get $s derate late] max_transition [dict get $s max_transition] \
        max_fanout [dict get $s max_fanout]]
    foreach k {input output} {
        set f [dict get $s ${k}_delay_fraction]
        dict set want ${k}_delay [expr {$f * [dict get $s clock period]}]
    }
    dict for {k v} $want {
        set got [expr {[dict exists $sdc $k] ? [dict get $sdc $k] : "(not set)"}]
        if {![same $got $v]} { lappend d "SDC $k: $got, spec $v" }
    }
    if {![dict exists $spec blocks $block]} {
        lappend d "block $block is not in spec.yaml blocks"
    } else {
        set bs [dict get $spec blocks $block]
        set got [expr {[dict exists $cfg FETSIZE_UTILISATION] ? [dict get $cfg FETSIZE_UTILISATION] : "(not set)"}]
        if {![string is double -strict $got] || ![same [expr {$got / 100.0}] [dict get $bs utilisation]]} {
            lappend d "config FETSIZE_UTILISATION $got%, spec $block utilisation [dict get $bs utilisation]"
        }
        # a TDC's line: the bins its skew gate wants (FETSIZE_TDC_BINS)
        if {[dict exists $bs bins]} {
            set got [expr {[dict exists $cfg FETSIZE_TDC_BINS] ? [dict get $cfg FETSIZE_TDC_BINS] : "(not set)"}]
            if {$got ne [dict get $bs bins]} { lappend d "config FETSIZE_TDC_BINS $got, spec $block bins [dict get $bs bins]" }
        }
        if {[dict get $cfg PLATFORM] ne [dict get $bs platform]} {
            lappend d "config PLATFORM [dict get $cfg PLATFORM], spec $block platform [dict get $bs platform]"
        }
    }
    if {[dict get $cfg PLATFORM] ne [dict get $spec kit platform]} {
        lappend d "config PLATFORM [dict get $cfg PLATFORM], spec kit platform [dict get $spec kit platform]"
    }
    # corner -> RC pairs: Magic's extract style, and the OpenRCX rules file
    # the flow reads (spec rc_rules with the corner's rcx in the braces)
    set pattern [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [dict get $spec rc_rules]]
    dict for {corner sc} [dict get $spec corners] {
        if {![dict exists $corners $corner]} { lappend d "corner $corner missing from tech/corners.tcl"; continue }
        set got [dict get $corners $corner magic_ext]
        if {$got ne [dict get $sc magic_ext]} { lappend d "corner $corner magic_ext: $got, spec [dict get $sc magic_ext]" }
        set w [regsub {\{[^\}]*\}} $pattern [dict get $sc rcx]]
        set got [rcx_rules $cfg $corners $corner]
        if {$got ne $w} { lappend d "corner $corner OpenRCX rules: $got, spec $w" }
    }
    return $d
}
