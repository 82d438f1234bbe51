# LEF view of a cell, and the check of a LEF against the layout.
#
# Where the geometry comes from: the cell's GDS, read by KLayout
# (klayout/cell_nets.py), which joins diffusion, poly, li1 and met1 through
# their contacts and names each net from its labels. A signal pin is all li1
# (and met1) of its net, as in the kit's LEFs; a power pin is its met1 rail;
# VPB is the n-well under its label. Magic writes no p-well to GDS, so VNB's
# p-well and every port's direction and use are read from the .mag, which
# also carries the template's LEF properties (class, site, symmetry).
# Everything else on li1 or met1 (power straps, unnamed nodes) is OBS.
# Coordinates stay integer database units until they are printed (%.3f),
# and every list is sorted, so the same layout gives the same bytes.

namespace eval fetsize::lef {
    variable lambda ""
    # .mag port class and use -> LEF DIRECTION and USE
    variable direction {input INPUT output OUTPUT bidirectional INOUT
                        tristate {OUTPUT TRISTATE} inout INOUT}
    variable use {signal SIGNAL power POWER ground GROUND clock CLOCK analog ANALOG}
}

# ---- the layout ----------------------------------------------------------

# The GDS as a dict (database units): dbu, boundary, labels {{layer name x y}},
# rects {net {layer {rect ...}}}, gate {net area}, diff {net area}.
proc fetsize::lef::layout {gds top} {
    if {![file exists $gds]} { ::fetsize::fail 0401 "no layout $gds" }
    set out [::fetsize::klayout::python cell_nets.py [file normalize $gds] $top]
    set L [dict create labels {} rects {} gate {} diff {} boundary {}]
    foreach line [split $out \n] {
        set args [lassign $line kind]
        switch -- $kind {
            dbu      { dict set L dbu [lindex $args 0] }
            boundary { dict set L boundary $args }
            label    { dict lappend L labels $args }
            rect     {
                lassign $args net layer
                set r [lrange $args 2 end]
                set have [expr {[dict exists $L rects $net $layer]
                                ? [dict get $L rects $net $layer] : {}}]
                dict set L rects $net $layer [linsert $have end $r]
            }
            gate - diff {
                lassign $args net a
                set old [expr {[dict exists $L $kind $net] ? [dict get $L $kind $net] : 0}]
                dict set L $kind $net [expr {$old + $a}]
            }
        }
    }
    if {![dict exists $L dbu] || [dict get $L boundary] eq ""} {
        ::fetsize::fail 0402 "no boundary read from $gds ($top): $out"
    }
    return $L
}

# The rectangles of a net on a layer (database units).
proc fetsize::lef::net_rects {L net layer} {
    if {[dict exists $L rects $net $layer]} { return [dict get $L rects $net $layer] }
    return {}
}

# Microns per .mag unit: the kit's Magic lambda (its GDS scalefactor) times
# the file's magscale.
proc fetsize::lef::mag_unit {text} {
    variable lambda
    if {$lambda eq ""} {
        set tech [file join [::fetsize::kit] libs.tech magic sky130A.tech]
        set in 0
        foreach line [split [::fetsize::read_file $tech] \n] {
            set w [string trim $line]
            if {$w eq "cifoutput"} { set in 1 }
            if {$in && [regexp {^scalefactor\s+(\d+)\s*(nanometers)?} $w -> n nm]} {
                set lambda [expr {$nm ne "" ? $n / 1000.0 : $n / 100.0}]
                break
            }
        }
        if {$lambda eq ""} { ::fetsize::fail 0403 "no GDS scalefactor in $tech" }
    }
    set s {1 1}
    regexp -line {^magscale (\d+) (\d+)} $text -> a b
    if {[info exists a]} { set s [list $a $b] }
    return [expr {$lambda * [lindex $s 0] / double([lindex $s 1])}]
}

# From the .mag: ports {name {class use}}, props {LEFclass ...}, pwell
# rectangles and labels, all in database units of dbu.
proc fetsize::lef::mag {path dbu} {
    if {![file exists $path]} { ::fetsize::fail 0404 "no layout $path" }
    set text [::fetsize::read_file $path]
    set k [expr {[mag_unit $text] / $dbu}]
    set M [dict create ports {} props {} pwell {} pwell_labels {}]
    set section ""
    set last ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        set w [split [string trim $line]]
        switch -glob -- $section/[lindex $w 0] {
            pwell/rect {
                dict lappend M pwell [lmap v [lrange $w 1 4] { expr {round($v * $k)} }]
            }
            labels/*label {
                set last [lindex $w end]
                if {[lindex $w 1] eq "pwell"} {
                    dict lappend M pwell_labels [lmap v [lrange $w 2 5] { expr {round($v * $k)} }]
                }
            }
            labels/port {
                dict set M ports $last [list [lindex $w 4] [lindex $w 3]]
            }
            properties/string {
                dict set M props [lindex $w 1] [lrange $w 2 end]
            }
        }
    }
    return $M
}

# ---- writing ---------------------------------------------------------------

# Write <dir>/<cell>.lef from the layout in -from (default build/<cell>/,
# painted from source if missing). Returns the path.
proc fetsize::lef::write {cell dir args} {
    set o [::fetsize::parse_args lef::write {-from ""} $args]
    set from [dict get $o from]
    if {$from eq ""} { set from [::fetsize::build_dir $cell] }
    set gds [file join $from $cell.gds]
    set mag [file join $from $cell.mag]
    if {![file exists $gds] || ![file exists $mag]} {
        ::fetsize::extract::paint $cell {} $from
    }
    set L [layout $gds $cell]
    set M [mag $mag [dict get $L dbu]]
    set text [render $cell $L $M]
    file mkdir $dir
    set path [file join $dir $cell.lef]
    ::fetsize::write_file $path $text
    return $path
}

proc fetsize::lef::um {L v} {
    return [format %.3f [expr {$v * [dict get $L dbu]}]]
}

# Rectangles sorted by y, then x (lsort is stable).
proc fetsize::lef::sorted {rects} {
    foreach i {2 0 3 1} { set rects [lsort -integer -index $i $rects] }
    return $rects
}

proc fetsize::lef::rect_lines {L layer rects indent} {
    set s "$indent  LAYER $layer ;\n"
    foreach r [sorted [lsort -unique $rects]] {
        append s "$indent    RECT [join [lmap v $r { um $L $v }]] ;\n"
    }
    return $s
}

# The layout's pins: name -> layer of its label (li1, met1, nwell, pwell).
proc fetsize::lef::pins {L} {
    set p [dict create]
    foreach lab [dict get $L labels] {
        lassign $lab layer name
        dict set p $name $layer
    }
    return [lsort -stride 2 -index 0 $p]
}

# The port shapes of one pin, {layer rects ...}: a signal pin is all li1
# and met1 of its net, a rail its met1, VPB its n-well, VNB the .mag's
# p-well under its label.
proc fetsize::lef::port_shapes {L M name layer} {
    switch -- $layer {
        li1 - met1 {
            set out {}
            foreach l [expr {$layer eq "li1" ? {li1 met1} : {met1}}] {
                set rs [net_rects $L $name $l]
                if {[llength $rs]} { lappend out $l $rs }
            }
            return $out
        }
        nwell { return [list nwell [net_rects $L $name nwell]] }
        pwell {
            set rs {}
            foreach r [dict get $M pwell] {
                foreach lab [dict get $M pwell_labels] {
                    if {[overlap $r $lab] >= 0} { lappend rs $r; break }
                }
            }
            return [list pwell $rs]
        }
    }
    ::fetsize::fail 0405 "pin $name on layer $layer: no LEF layer for it"
}

# The LEF text: header, the site, the macro with its pins and OBS.
proc fetsize::lef::render {cell L M} {
    set props [dict get $M props]
    foreach k {LEFclass LEFsite LEFsymmetry} {
        if {![dict exists $props $k]} { ::fetsize::fail 0406 "$cell.mag has no $k property" }
    }
    set t [::fetsize::tech template]
    set site [dict get $t site_name]
    if {[dict get $props LEFsite] ne $site} {
        ::fetsize::fail 0407 "$cell.mag names site [dict get $props LEFsite], the template $site"
    }
    set class [dict get $props LEFclass]
    set sym [dict get $props LEFsymmetry]
    set a "VERSION 5.7 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n\n"
    # The site the cells declare for themselves: one site wide, cell high.
    append a "SITE $site\n  CLASS $class ;\n  SYMMETRY $sym ;\n"
    append a "  SIZE [format %.3f [dict get $t site_width]] BY [format %.3f [dict get $t cell_height]] ;\n"
    append a "END $site\n\n"
    lassign [dict get $L boundary] x1 y1 x2 y2
    append a "MACRO $cell\n  CLASS $class ;\n  FOREIGN $cell ;\n"
    append a "  ORIGIN [um $L [expr {-$x1}]] [um $L [expr {-$y1}]] ;\n"
    append a "  SIZE [um $L [expr {$x2 - $x1}]] BY [um $L [expr {$y2 - $y1}]] ;\n"
    append a "  SYMMETRY $sym ;\n  SITE $site ;\n"
    set shown {}
    dict for {name layer} [pins $L] {
        append a [pin_text $cell $L $M $name $layer shown]
    }
    append a [obs_text $L $shown]
    append a "END $cell\n\nEND LIBRARY\n"
    return $a
}

# One PIN; adds the shapes it shows to the list named by shownVar.
proc fetsize::lef::pin_text {cell L M name layer shownVar} {
    variable direction
    variable use
    upvar 1 $shownVar shown
    if {![dict exists $M ports $name]} {
        ::fetsize::fail 0408 "label $name in $cell.gds is not a port in $cell.mag"
    }
    lassign [dict get $M ports $name] class u
    set U [expr {[dict exists $use $u] ? [dict get $use $u] : [string toupper $u]}]
    set a "  PIN $name\n    DIRECTION [dict get $direction $class] ;\n    USE $U ;\n"
    if {$layer eq "met1" && $u in {power ground}} { append a "    SHAPE ABUTMENT ;\n" }
    if {$u eq "signal"} {
        set d [dict get $L dbu]
        foreach {k key} {gate ANTENNAGATEAREA diff ANTENNADIFFAREA} {
            if {[dict exists $L $k $name]} {
                append a "    $key [format %.6f [expr {[dict get $L $k $name] * $d * $d}]] ;\n"
            }
        }
    }
    set shapes [port_shapes $L $M $name $layer]
    if {![llength [lindex $shapes 1]]} {
        ::fetsize::fail 0409 "pin $name of $cell has no $layer shape of its own (unlabelled, or shorted to another pin?)"
    }
    append a "    PORT\n"
    foreach {l rs} $shapes {
        append a [rect_lines $L $l $rs "    "]
        foreach r $rs { lappend shown [list $l $r] }
    }
    return "$a    END\n  END $name\n"
}

# OBS: the li1 and met1 no pin shows (power straps, unnamed nodes).
proc fetsize::lef::obs_text {L shown} {
    set obs {}
    dict for {net byl} [dict get $L rects] {
        dict for {l rs} $byl {
            if {$l ni {li1 met1}} continue
            foreach r $rs {
                if {[list $l $r] ni $shown} { dict lappend obs $l $r }
            }
        }
    }
    if {![dict size $obs]} { return "" }
    set a "  OBS\n"
    foreach l {li1 met1} {
        if {[dict exists $obs $l]} { append a [rect_lines $L $l [dict get $obs $l] "    "] }
    }
    return "$a  END\n"
}

# ---- reading and checking --------------------------------------------------

# A LEF (as this project and the kit write it: one statement a line) as a
# dict: sites {name {size {w h} ...}}, macros {name {size origin site pins
# {name {direction use shapes {layer {rect ...}}}} obs {layer {rect ...}}}};
# rectangles in microns.
proc fetsize::lef::parse {path} {
    set P [dict create sites {} macros {}]
    set ctx {}
    foreach line [split [::fetsize::read_file $path] \n] {
        set w [regexp -all -inline {\S+} [string map {; " "} [regsub {#.*} $line ""]]]
        if {![llength $w]} continue
        set k [lindex $w 0]
        set top [lindex $ctx end]
        switch -- $k {
            SITE {
                if {$top eq ""} { lappend ctx [list site [lindex $w 1]]
                } elseif {[lindex $top 0] eq "macro"} {
                    dict set P macros [lindex $top 1] site [lindex $w 1]
                }
            }
            MACRO { lappend ctx [list macro [lindex $w 1]] }
            PIN   { lappend ctx [list pin [lindex $ctx end 1] [lindex $w 1]] }
            OBS   { lappend ctx [list obs [lindex $ctx end 1]] }
            PORT  { lappend ctx [list port {*}[lrange $top 1 end]] }
            LAYER { set layer [lindex $w 1] }
            END   { set ctx [lrange $ctx 0 end-1] }
            RECT  {
                set r [lrange $w 1 4]
                switch -- [lindex $top 0] {
                    port {
                        lassign $top - m p
                        dict set P macros $m pins $p shapes $layer \
                            [linsert [pin_get $P $m $p shapes $layer] end $r]
                    }
                    obs {
                        set m [lindex $top 1]
                        set old [expr {[dict exists $P macros $m obs $layer]
                                       ? [dict get $P macros $m obs $layer] : {}}]
                        dict set P macros $m obs $layer [linsert $old end $r]
                    }
                }
            }
            SIZE - ORIGIN - CLASS - SYMMETRY - FOREIGN {
                set v [lrange $w 1 end]
                if {$k eq "SIZE"} { set v [list [lindex $w 1] [lindex $w 3]] }
                switch -- [lindex $top 0] {
                    site  { dict set P sites [lindex $top 1] [string tolower $k] $v }
                    macro { dict set P macros [lindex $top 1] [string tolower $k] $v }
                }
            }
            DIRECTION - USE - SHAPE {
                if {[lindex $top 0] eq "pin"} {
                    dict set P macros [lindex $top 1] pins [lindex $top 2] \
                        [string tolower $k] [lindex $w 1]
                }
            }
        }
    }
    return $P
}

proc fetsize::lef::pin_get {P m p args} {
    if {[dict exists $P macros $m pins $p {*}$args]} {
        return [dict get $P macros $m pins $p {*}$args]
    }
    return {}
}

# Overlap of two rectangles: its area, or -1 if they are apart (0: touching).
proc fetsize::lef::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set w [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set h [expr {min($ay2, $by2) - max($ay1, $by1)}]
    if {$w < 0 || $h < 0} { return -1 }
    return [expr {$w * $h}]
}

# Area of rectangle r that no rectangle of rects covers (integers): cut r at
# every edge of the rects inside it, then test each piece's centre.
proc fetsize::lef::outside {r rects} {
    lassign $r x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    set near {}
    foreach q $rects {
        if {[overlap $r $q] <= 0} continue
        lappend near $q
        lassign $q qx1 qy1 qx2 qy2
        foreach x [list $qx1 $qx2] { if {$x > $x1 && $x < $x2} { lappend xs $x } }
        foreach y [list $qy1 $qy2] { if {$y > $y1 && $y < $y2} { lappend ys $y } }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set miss 0
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set cx [expr {($xa + $xb) / 2.0}]
            set cy [expr {($ya + $yb) / 2.0}]
            set in 0
            foreach q $near {
                lassign $q qx1 qy1 qx2 qy2
                if {$cx > $qx1 && $cx < $qx2 && $cy > $qy1 && $cy < $qy2} { set in 1; break }
            }
            if {!$in} { incr miss [expr {($xb - $xa) * ($yb - $ya)}] }
        }
    }
    return $miss
}

# Check a LEF against the layout (GDS). Returns a list of problems, empty
# when: the macro's SIZE is the layout's boundary and its SITE the
# template's; the LEF has exactly the layout's pins; every pin rectangle
# lies on its own net's shapes of that layer (VNB's p-well, which GDS does
# not carry, inside the boundary and off the n-well); every li1 and met1
# shape of the layout is shown, as its own pin or as OBS; and no OBS covers
# a signal pin.
proc fetsize::lef::check {cell lef gds} {
    set L [layout $gds $cell]
    set P [parse $lef]
    if {![dict exists $P macros $cell]} { return [list "no MACRO $cell in $lef"] }
    set m [dict merge {pins {} obs {}} [dict get $P macros $cell]]
    return [concat [check_frame $L $P $m] [check_pins $L $m] [check_cover $L $m]]
}

proc fetsize::lef::dbu {L v} { expr {round($v / [dict get $L dbu])} }
proc fetsize::lef::dbu_rect {L r} { lmap v $r { dbu $L $v } }

# SIZE and ORIGIN against the boundary; the macro's SITE is the template's
# and defined with the template's size.
proc fetsize::lef::check_frame {L P m} {
    set bad {}
    lassign [dict get $L boundary] x1 y1 x2 y2
    set size [expr {[dict exists $m size] ? [dict get $m size] : {none none}}]
    if {![string is double -strict [lindex $size 0]] || ![string is double -strict [lindex $size 1]]
            || [dbu $L [lindex $size 0]] != $x2 - $x1 || [dbu $L [lindex $size 1]] != $y2 - $y1} {
        lappend bad "SIZE [join $size { BY }] is not the layout's boundary\
                     [um $L [expr {$x2 - $x1}]] BY [um $L [expr {$y2 - $y1}]]"
    }
    set origin [expr {[dict exists $m origin] ? [dict get $m origin] : {0 0}}]
    if {[dbu $L [lindex $origin 0]] != -$x1 || [dbu $L [lindex $origin 1]] != -$y1} {
        lappend bad "ORIGIN $origin does not put the boundary at 0 0"
    }
    set t [::fetsize::tech template]
    set site [dict get $t site_name]
    set want [list [dict get $t site_width] [dict get $t cell_height]]
    if {![dict exists $m site] || [dict get $m site] ne $site} {
        lappend bad "MACRO SITE is not the template's $site"
    } elseif {![dict exists $P sites $site size]} {
        lappend bad "SITE $site is not defined in the LEF"
    } elseif {[dbu_rect $L [dict get $P sites $site size]] ne [dbu_rect $L $want]} {
        lappend bad "SITE $site SIZE [join [dict get $P sites $site size] { BY }] is not [join $want { BY }]"
    }
    lassign [dbu_rect $L $want] sw sh
    if {($x2 - $x1) % $sw || $y2 - $y1 != $sh} {
        lappend bad "the layout's boundary is not whole $site sites"
    }
    return $bad
}

# The same pins in both, and each pin rectangle on its own net's shapes.
proc fetsize::lef::check_pins {L m} {
    set bad {}
    set lay [pins $L]
    set lefpins [dict get $m pins]
    foreach name [dict keys $lay] {
        if {![dict exists $lefpins $name]} { lappend bad "layout pin $name is missing from the LEF" }
    }
    foreach name [dict keys $lefpins] {
        if {![dict exists $lay $name]} { lappend bad "LEF PIN $name is not a pin of the layout" }
    }
    set nwell {}
    dict for {net byl} [dict get $L rects] {
        foreach {l rs} $byl { if {$l eq "nwell"} { lappend nwell {*}$rs } }
    }
    set d [dict get $L dbu]
    dict for {name pin} $lefpins {
        if {![dict exists $pin shapes]} { lappend bad "PIN $name has no PORT shapes"; continue }
        dict for {layer rs} [dict get $pin shapes] {
            foreach r $rs {
                set ri [dbu_rect $L $r]
                switch -- $layer {
                    li1 - met1 - nwell { set miss [outside $ri [net_rects $L $name $layer]] }
                    pwell {
                        set miss [outside $ri [list [dict get $L boundary]]]
                        foreach n $nwell {
                            if {[overlap $ri $n] > 0} { lappend bad "PIN $name pwell RECT $r overlaps the n-well" }
                        }
                    }
                    default {
                        lappend bad "PIN $name has a RECT on $layer, not a pin layer"
                        continue
                    }
                }
                if {$miss > 0} {
                    lappend bad [format "PIN %s %s RECT %s lies off net %s's %s (%.6f um2 outside)" \
                                     $name $layer $r $name $layer [expr {$miss * $d * $d}]]
                }
            }
        }
    }
    return $bad
}

# Every li1 and met1 shape of the layout is shown (a pin or OBS), so the
# router sees all of it; no OBS lies over a signal pin's own shapes.
proc fetsize::lef::check_cover {L m} {
    set bad {}
    set shown {}
    dict for {name pin} [dict get $m pins] {
        if {![dict exists $pin shapes]} continue
        dict for {layer rs} [dict get $pin shapes] {
            foreach r $rs { dict lappend shown $layer [dbu_rect $L $r] }
        }
    }
    set obs {}
    dict for {layer rs} [dict get $m obs] {
        foreach r $rs {
            dict lappend shown $layer [dbu_rect $L $r]
            dict lappend obs $layer [dbu_rect $L $r]
        }
    }
    set signal {}
    dict for {name pin} [dict get $m pins] {
        if {[dict exists $pin use] && [dict get $pin use] eq "SIGNAL"} { lappend signal $name }
    }
    dict for {net byl} [dict get $L rects] {
        foreach {layer rs} $byl {
            if {$layer ni {li1 met1}} continue
            set cover [expr {[dict exists $shown $layer] ? [dict get $shown $layer] : {}}]
            set over [expr {$net in $signal && [dict exists $obs $layer] ? [dict get $obs $layer] : {}}]
            foreach r $rs {
                set where "[expr {$net eq {} ? {(unnamed)} : $net}] at [lmap v $r { um $L $v }]"
                if {[outside $r $cover] > 0} {
                    lappend bad "layout $layer of net $where is neither a pin nor OBS"
                }
                foreach o $over {
                    if {[overlap $o $r] > 0} {
                        lappend bad "OBS $layer RECT [lmap v $o { um $L $v }] covers pin $where"
                    }
                }
            }
        }
    }
    return $bad
}
