# Painting and extraction: drive batch Magic to draw a cell from its
# generating Tcl and a width dict, write GDS, and extract the LVS netlist
# and the R+C netlist of a corner's extract style.

namespace eval fetsize::extract {}

# Load a cell's generating Tcl into this interpreter (for _defaults/_check).
# A generator that does not load is a numbered error naming its file and
# line, and leaves no half-defined namespace behind.
proc fetsize::extract::load_cell {cell} {
    set dir [::fetsize::cell_dir $cell]
    set f [file join $dir $cell.tcl]
    if {[namespace exists ::$cell]} { return $f }
    set rel cells/$cell/$cell.tcl
    if {[catch {uplevel #0 [list source $f]} msg opts]} {
        catch {namespace delete ::$cell}
        ::fetsize::fail 0021 "$rel line [source_line [dict get $opts -errorinfo]]: [lindex [split $msg \n] 0]"
    }
    foreach p {_defaults _check _draw} {
        if {[info commands ::${cell}::$p] eq ""} {
            catch {namespace delete ::$cell}
            ::fetsize::fail 0022 "$rel does not define ${cell}::$p"
        }
    }
    return $f
}

# The line of a sourced file where an error arose, from errorInfo: the
# file's command line, plus the line within each namespace eval body.
proc fetsize::extract::source_line {info} {
    if {![regexp -indices {\(file "[^"]*" line (\d+)\)} $info -> at]} { return ? }
    set line [string range $info {*}$at]
    set before [string range $info 0 [lindex $at 0]]
    foreach {- n} [regexp -all -inline {\(in namespace eval "[^"]*" script line (\d+)\)} $before] {
        incr line [expr {$n - 1}]
    }
    return $line
}

# The cell's widths: its _defaults merged with the given ones, checked.
proc fetsize::extract::params {cell {widths {}}} {
    load_cell $cell
    set w [dict merge [::${cell}::_defaults] $widths]
    return [::${cell}::_check [::fetsize::tech] $w]
}

# The cell's width (um, whole sites) for a width dict (merged with its
# _defaults and checked): a cell's width may depend on its widths.
proc fetsize::extract::width {cell {widths {}}} {
    set w [params $cell $widths]
    return [::${cell}::_width $w]
}

# The Magic preamble: the painter, the template and the cell's procedures.
proc fetsize::extract::preamble {cell} {
    set root $::fetsize::root
    set src [load_cell $cell]
    return [join [list \
        "source [file join $root tcl paint.tcl]" \
        "source [file join $root tcl template.tcl]" \
        "source $src" \
        "tech unlock scnfet" "tech unlock scpfet" \
        "snap internal" "drc off"] \n]
}

# Paint cell with widths into dir: <cell>.mag and <cell>.gds. Checks the
# widths first, so a bad width writes nothing. Returns the widths, both
# files and what the generator's _draw returned (its frame: the cell's
# extent, which the loop's area term reads).
proc fetsize::extract::paint {cell widths dir} {
    set w [params $cell $widths]
    set t [::fetsize::tech]
    upvar #0 ::${cell}::cell cg
    set p [dict merge [dict get $t rules] [dict get $t template] $cg $w]
    file mkdir $dir
    # Magic's load would read an old layout and paint over it
    foreach ext {mag gds} { file delete [file join $dir $cell.$ext] }
    # a layout painted here is no longer the tests' from-source build
    file delete [file join $dir .rebuilt]
    set s [preamble $cell]
    append s "\nload $cell -silent\n"
    append s "set r \[${cell}::_draw [list $p]\]\n"
    append s "puts \"FETSIZE-SHAPES \[list \$r\]\"\n"
    append s "select top cell\nsave $cell\ngds write $cell.gds\n"
    set out [::fetsize::magic $dir $s paint.log]
    regexp {FETSIZE-SHAPES ([^\n]*)} $out -> shapes
    return [dict create widths $w mag [file join $dir $cell.mag] \
                gds [file join $dir $cell.gds] shapes [lindex $shapes 0]]
}

# LVS netlist (devices and connectivity only) from <dir>/<cell>.mag.
proc fetsize::extract::lvs {cell dir} {
    set s "load $cell\nselect top cell\n"
    append s "extract path ext_lvs\nfile mkdir ext_lvs\n"
    append s "extract no capacitance\nextract no coupling\nextract no resistance\n"
    append s "extract all\next2spice lvs\next2spice -p ext_lvs -o $cell.lvs.spice\n"
    ::fetsize::magic $dir $s extract_lvs.log
    return [file join $dir $cell.lvs.spice]
}

# The Magic lines that extract the loaded cell with R and C in the extract
# style of a corner into ext_<corner>/ and write <cell>.<corner>.rc.spice
# (a cell's build and a routed block's, tcl/blockcodes.tcl, alike).
proc fetsize::extract::rc_script {cell corner} {
    set style [dict get [::fetsize::tech corners] $corner magic_ext]
    set sub ext_$corner
    set s "select top cell\nextract style $style\n"
    append s "extract path $sub\nfile mkdir $sub\n"
    append s "extract do capacitance\nextract do coupling\nextract do resistance\n"
    append s "extract all\nextresist tolerance 10\nextresist all\n"
    append s "ext2spice lvs\next2spice cthresh 0\next2spice extresist on\n"
    append s "ext2spice -p $sub -o $cell.$corner.rc.spice\n"
    return $s
}

# R+C netlist in the extract style of a corner (tech/corners.tcl).
proc fetsize::extract::rc {cell dir corner} {
    set s "load $cell\n[rc_script $cell $corner]"
    ::fetsize::magic $dir $s extract_$corner.log
    set f [file join $dir $cell.$corner.rc.spice]
    ::fetsize::write_file $f [canonical [::fetsize::read_file $f]]
    return $f
}

# A netlist with its capacitors in one order whatever the run: ext2spice
# writes the same C cards in an order that changes from run to run, which
# moves a simulation's last digits (the matrix is assembled in another
# order) and so the Liberty's. The C cards are sorted by their nodes and
# value and renumbered C0, C1 ... in the places they held; nothing else
# changes.
proc fetsize::extract::canonical {text} {
    set lines [split $text \n]
    set at {}
    set cs {}
    set i 0
    foreach l $lines {
        if {[regexp {^C\d+ } $l]} { lappend at $i; lappend cs [lrange $l 1 end] }
        incr i
    }
    set k 0
    foreach i $at c [lsort $cs] {
        lset lines $i "C$k [join $c]"
        incr k
    }
    return [join $lines \n]
}

# Rebuild a cell from source into build/<cell>/: layout, GDS, LVS netlist
# and the R+C netlist of every phase-1 corner.
proc fetsize::extract::all {cell {widths {}} {dir ""}} {
    if {$dir eq ""} { set dir [::fetsize::build_dir $cell] }
    set r [paint $cell $widths $dir]
    dict set r lvs [lvs $cell $dir]
    foreach corner [::fetsize::corners 1] {
        dict set r rc $corner [rc $cell $dir $corner]
    }
    return $r
}

namespace eval fetsize::cmd {}

proc fetsize::cmd::paint {args} {
    set o [::fetsize::parse_args paint {-cell !required -widths {} -dir ""} $args]
    set dir [dict get $o dir]
    if {$dir eq ""} { set dir [::fetsize::build_dir [dict get $o cell]] }
    set r [::fetsize::extract::paint [dict get $o cell] [dict get $o widths] $dir]
    puts "painted [dict get $o cell] [dict get $r widths] -> [dict get $r gds]"
}

proc fetsize::cmd::extract {args} {
    set o [::fetsize::parse_args extract {-cell !required -widths {}} $args]
    set r [::fetsize::extract::all [dict get $o cell] [dict get $o widths]]
    puts "extracted [dict get $o cell]: [dict get $r lvs] [dict values [dict get $r rc]]"
}
