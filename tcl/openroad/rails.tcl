# The rail check of a block: openroad -exit rails.tcl on the flow's final
# database (FE_ODB), run by tcl/block.tcl. Every supply pin (a pin of
# USE POWER or GROUND) of every instance, shape by shape on the layers the
# power grid draws special wires on, against the special wires it overlaps:
# a pin on a wire of another net than its own is on the other supply's rail
# (pdngen's follow-pins across double-height rows, notes/pnr.md); a pin
# with shapes on those layers and no wire over any is on no rail. Prints
# "FE-RAIL other|none <inst> <pin> <net> <rail nets>" per such pin, then
# "FE-RAILS pins <n> own <n> other <n> none <n>" and "FE-RAILS-DONE".
set dir [file dirname [file normalize [info script]]]
source [file join $dir common.tcl]
namespace eval fetsize::or {}

# The special wires by layer: layer -> {{net x1 y1 x2 y2} ...}.
proc fetsize::or::special_wires {block} {
    set out [dict create]
    foreach net [$block getNets] {
        if {[$net getSigType] ni {POWER GROUND}} continue
        foreach sw [$net getSWires] {
            foreach w [$sw getWires] {
                if {[$w isVia]} continue
                dict lappend out [[$w getTechLayer] getName] \
                    [list [$net getName] [$w xMin] [$w yMin] [$w xMax] [$w yMax]]
            }
        }
    }
    return $out
}

# A master's box where the instance puts it: {x1 y1 x2 y2} (the rows' four
# orientations; the instance's box is its master's, moved and mirrored).
proc fetsize::or::placed {inst box} {
    set bb [$inst getBBox]
    set lx [$bb xMin]
    set ly [$bb yMin]
    set m [$inst getMaster]
    set w [$m getWidth]
    set h [$m getHeight]
    set x1 [$box xMin]
    set y1 [$box yMin]
    set x2 [$box xMax]
    set y2 [$box yMax]
    switch -- [$inst getOrient] {
        R0   { return [list [expr {$lx + $x1}] [expr {$ly + $y1}] [expr {$lx + $x2}] [expr {$ly + $y2}]] }
        MX   { return [list [expr {$lx + $x1}] [expr {$ly + $h - $y2}] [expr {$lx + $x2}] [expr {$ly + $h - $y1}]] }
        MY   { return [list [expr {$lx + $w - $x2}] [expr {$ly + $y1}] [expr {$lx + $w - $x1}] [expr {$ly + $y2}]] }
        R180 { return [list [expr {$lx + $w - $x2}] [expr {$ly + $h - $y2}] [expr {$lx + $w - $x1}] [expr {$ly + $h - $y1}]] }
        default { error "FE-0654: [$inst getName] is placed [$inst getOrient]: not an orientation of a row" }
    }
}

proc fetsize::or::rails {} {
    read_db [env FE_ODB]
    set block [ord::get_db_block]
    set wires [special_wires $block]
    if {![dict size $wires]} { error "FE-0653: [env FE_ODB] has no power grid (no special wires)" }
    set n [dict create pins 0 own 0 other 0 none 0]
    foreach inst [$block getInsts] {
        foreach it [$inst getITerms] {
            set mt [$it getMTerm]
            if {[$mt getSigType] ni {POWER GROUND}} continue
            set net [$it getNet]
            set name [expr {$net eq "NULL" ? "(none)" : [$net getName]}]
            set on {}
            set shapes 0
            foreach mp [$mt getMPins] {
                foreach box [$mp getGeometry] {
                    set layer [$box getTechLayer]
                    if {$layer eq "NULL" || ![dict exists $wires [$layer getName]]} continue
                    incr shapes
                    lassign [placed $inst $box] a1 b1 a2 b2
                    foreach w [dict get $wires [$layer getName]] {
                        lassign $w wn x1 y1 x2 y2
                        if {$a2 > $x1 && $a1 < $x2 && $b2 > $y1 && $b1 < $y2} {
                            lappend on $wn
                        }
                    }
                }
            }
            if {!$shapes} continue
            dict incr n pins
            set on [lsort -unique $on]
            if {[llength [lsearch -all -inline -not -exact $on $name]]} {
                dict incr n other
                puts "FE-RAIL other [$inst getName] [$mt getName] $name $on"
            } elseif {![llength $on]} {
                dict incr n none
                puts "FE-RAIL none [$inst getName] [$mt getName] $name"
            } else {
                dict incr n own
            }
        }
    }
    puts "FE-RAILS [dict get $n pins] pins: own [dict get $n own] other [dict get $n other] none [dict get $n none]"
    puts "FE-RAILS-DONE"
}

fetsize::or::rails
