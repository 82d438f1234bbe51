# LVS of a block: Magic extraction of the flow's final GDS and netgen
# against a schematic written from the flow's final netlist (never from the
# block's layout): the kit's SPICE netlists for the kit cells (as
# OpenLane's LVS reads them: its CDL leaves conb_1's tie resistors without
# the width and length Magic extracts), the project's hand CDL for its own,
# the top subcircuit with the supplies as ports.

namespace eval fetsize::block {
    # the platform's power grid (its pdn.tcl, orfs/pdn.tcl) ties the
    # template's rail and bulk pins to these nets (the bulks through the
    # kit's taps)
    variable supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
}

# A structural Verilog netlist of one module as ORFS writes it (or as
# written by hand): escaped names (\a[0] ), bus ports, named connections,
# a pin left open as .P(). {module m ports {..} insts {{name cell {pin
# net ..}} ..}}, ports bit by bit (a [5:0] -> a[5] .. a[0]), an open pin's
# net "". Anything else (an assign, a constant on a pin) is not read.
proc fetsize::block::read_verilog {path} {
    set t [::fetsize::read_file $path]
    regsub -all {//[^\n]*} $t "" t
    regsub -all {/\*.*?\*/} $t "" t
    # an escaped name ends at white space: \a[0] -> a[0]
    regsub -all {\\(\S+)\s} $t {\1 } t
    if {![regexp {module\s+(\S+)\s*\(([^)]*)\)\s*;(.*)endmodule} $t -> m ports body]} {
        ::fetsize::fail 0620 "$path: no module"
    }
    set width [dict create]
    set insts {}
    foreach stmt [split $body ";"] {
        set stmt [string trim $stmt]
        if {$stmt eq "" || [regexp {^wire\M} $stmt]} continue
        if {[regexp {^(input|output|inout)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$} $stmt -> - msb lsb names]} {
            foreach n [split $names ", "] {
                if {$n ne ""} { dict set width $n [expr {$msb eq "" ? "" : [list $msb $lsb]}] }
            }
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $stmt -> cell name conns]} {
            ::fetsize::fail 0621 "$path: cannot read '$stmt'"
        }
        # nothing but .pin(net) pairs and commas: two statements run
        # together (a lost semicolon) are not one instance
        set pair {\.(\w+)\s*\(\s*([^\s(),]*)\s*\)}
        if {[string trim [regsub -all "$pair|," $conns ""]] ne ""} {
            ::fetsize::fail 0621 "$path: cannot read '$stmt'"
        }
        set pins {}
        foreach {- pin net} [regexp -all -inline $pair $conns] {
            if {[regexp {^\d+'} $net]} { ::fetsize::fail 0621 "$path: a constant on $name/$pin: '$stmt'" }
            dict set pins $pin $net
        }
        lappend insts [list $name $cell $pins]
    }
    set bits {}
    foreach p [regexp -all -inline {[^\s,]+} $ports] {
        if {![dict exists $width $p]} { ::fetsize::fail 0621 "$path: port $p has no direction" }
        set w [dict get $width $p]
        if {$w eq ""} { lappend bits $p; continue }
        lassign $w msb lsb
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set i $msb} {1} {incr i $step} { lappend bits "$p\[$i\]"; if {$i == $lsb} break }
    }
    return [dict create module $m ports $bits insts $insts]
}

# Subcircuits of a CDL/SPICE file, continuation lines joined:
# {name {pins {..} lines {..}} ..}.
proc fetsize::block::read_subckts {path} {
    set out [dict create]
    set lines {}
    foreach l [split [::fetsize::read_file $path] \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> name pins]} {
            set cur $name
            dict set out $cur [dict create pins $pins lines [list $l]]
        } elseif {[info exists cur]} {
            dict with out $cur { lappend lines $l }
            if {[regexp -nocase {^\.ends} $l]} { unset cur }
        }
    }
    return $out
}

# The net a cell's rail or bulk pin ties to ("" for a signal pin).
proc fetsize::block::supply {pin} {
    variable supplies
    return [expr {[dict exists $supplies $pin] ? [dict get $supplies $pin] : ""}]
}

# The supply nets, each once.
proc fetsize::block::supply_nets {} {
    variable supplies
    return [lsort -unique [dict values $supplies]]
}

# The LVS schematic of a netlist: the kit's SPICE netlist of each kit cell
# it uses, the project's hand CDL (cells/<c>/<c>.cdl) with its devices
# called by their full model names as the extractor names them (the CDL
# says nfet_01v8 where Magic says sky130_fd_pr__nfet_01v8), and the top
# subcircuit with the supplies as ports. A pin the netlist leaves open gets
# a net of its own; instance names keep letters, digits and _.
proc fetsize::block::schematic {c netlist path} {
    set n [read_verilog $netlist]
    set kit [read_subckts [file join [::fetsize::kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set own [dict create]
    foreach cell [dict get $c FETSIZE_LIB_CELLS] {
        set own [dict merge $own [read_subckts [file join [::fetsize::cell_dir $cell] $cell.cdl]]]
    }
    set out "* LVS schematic of [dict get $n module], from [file tail $netlist]\n"
    set top ".subckt [dict get $n module] [join [concat [dict get $n ports] [supply_nets]] { }]\n"
    set done {}
    foreach i [dict get $n insts] {
        lassign $i name cell pins
        if {[dict exists $own $cell]} { set s [dict get $own $cell]
        } elseif {[dict exists $kit $cell]} { set s [dict get $kit $cell]
        } else { ::fetsize::fail 0622 "$cell (instance $name) is in no CDL" }
        if {$cell ni $done} {
            lappend done $cell
            foreach l [dict get $s lines] {
                if {[regexp {^M(\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(\S+)(.*)$} $l -> m nodes model rest]} {
                    set l "XM$m $nodes sky130_fd_pr__$model$rest"
                }
                append out $l\n
            }
        }
        set iname [regsub -all {[^A-Za-z0-9_]} $name _]
        set nets {}
        foreach p [dict get $s pins] {
            if {[dict exists $pins $p] && [dict get $pins $p] ne ""} { lappend nets [dict get $pins $p]
            } elseif {[supply $p] ne ""} { lappend nets [supply $p]
            } else { lappend nets open_${iname}_$p }
        }
        append top "X$iname [join $nets { }] $cell\n"
    }
    ::fetsize::write_file $path "$out$top.ends\n"
    return $path
}

# Magic extraction (devices and connectivity) of a merged GDS, top cell top,
# into dir/<top>.lay.spice. The project's cells get "extract unique": their
# two VGND rails are not joined inside the cell, and without it ext2spice
# would join them by name; so LVS sees each rail joined (or not) by the
# block's own power grid.
proc fetsize::block::extract {gds top cells dir} {
    file mkdir $dir
    set s "gds readonly true\ngds rescale false\ngds read [file normalize $gds]\n"
    foreach cell $cells { append s "load $cell\nextract unique\n" }
    append s "load $top\nselect top cell\nextract do local\n"
    append s "extract no capacitance\nextract no coupling\nextract no resistance\nextract no adjust\n"
    append s "extract all\next2spice lvs\next2spice -o $top.lay.spice\n"
    ::fetsize::magic $dir $s extract.log
    return [file join $dir $top.lay.spice]
}

# LVS of a merged GDS against a netlist: the list of problems (empty:
# match). Only the project's cells the GDS holds are extracted unique.
proc fetsize::block::lvs {c netlist gds dir} {
    set top [dict get $c DESIGN_NAME]
    set used [lsort -unique [lmap i [dict get [read_verilog $netlist] insts] { lindex $i 1 }]]
    set cells [lmap cell [dict get $c FETSIZE_LIB_CELLS] { if {$cell ni $used} continue; set cell }]
    # an earlier run's reports must not be read as this one's
    file delete -force {*}[lmap f [list lvs.out lvs.json $top.lay.spice $top.sch.spice] { file join $dir $f }]
    file mkdir $dir
    set sch [schematic $c $netlist [file join $dir $top.sch.spice]]
    set lay [extract $gds $top $cells $dir]
    return [::fetsize::signoff::compare $dir $lay $sch $top $cells]
}

# LVS: the problems fetsize::block::lvs lists (netgen's verdict, property
# errors, pin matching, the JSON's bad nets and elements), each a failure.
proc fetsize::block::gate_lvs {problems} {
    return [lmap x $problems { string cat "lvs: " $x }]
}
