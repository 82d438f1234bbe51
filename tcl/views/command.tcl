# The views command:
#   tclsh tcl/main.tcl views -cell C ?-force 1? ?-dir D?
# regenerates the Liberty of each phase-1 corner (cached in build/C/char/),
# copies it into cells/C/ (or D), writes C.v and C.datasheet.md from the
# copied Liberty (and, for a cell with `when`, the period plot C.period.png),
# a TDC bin's code density C.density.md, and the LEF when fetsize::lef::write
# exists.

namespace eval fetsize::views {}

# Rebuild the layout (unless rebuild is 0), regenerate (cached) Liberty,
# copy it into dir, then the Verilog, the datasheet and the LEF from what
# was copied.
proc fetsize::views::write {name dir force {rebuild 1}} {
    # a bad info is a numbered error before anything is built or written
    ::fetsize::char::cell $name
    file mkdir $dir
    # every view starts from the layout rebuilt from source (the template and
    # painter count as much as the cell's own Tcl); the build stage
    # (tcl/build.tcl) rebuilt it just before, and passes rebuild 0
    set layout [::fetsize::build_dir $name]
    if {$rebuild} { ::fetsize::extract::all $name {} $layout }
    set libs {}
    foreach {corner lib} [::fetsize::char::libraries $name {} $force] {
        set dst [file join $dir $name.$corner.lib]
        ::fetsize::write_file $dst [::fetsize::read_file $lib]
        dict set libs $corner $dst
    }
    ::fetsize::write_file [file join $dir $name.v] [verilog $name $libs]
    set out [concat [dict values $libs] [file join $dir $name.v] [file join $dir $name.datasheet.md]]
    # a TDC bin: its code density (tcl/density.tcl) before the datasheet
    if {[::fetsize::density::has_bins $name]} { lappend out [::fetsize::density::write $name $dir $layout] }
    set ring ""
    if {[llength [::fetsize::char::conds [::fetsize::char::cell $name]]]} {
        set ring [ring_figures $name $libs]
        lappend out [period_plot $name $ring [file join $dir $name.period.png]]
    }
    ::fetsize::write_file [file join $dir $name.datasheet.md] [datasheet $name $libs $ring]
    if {[info commands ::fetsize::lef::write] ne ""} {
        lappend out [::fetsize::lef::write $name $dir -from $layout]
    }
    return $out
}

namespace eval fetsize::cmd {}

proc fetsize::cmd::views {args} {
    set o [::fetsize::parse_args views {-cell !required -force 0 -dir ""} $args]
    set cell [dict get $o cell]
    set dir [dict get $o dir]
    if {$dir eq ""} { set dir [::fetsize::cell_dir $cell] }
    set t0 [clock milliseconds]
    set files [::fetsize::views::write $cell $dir [dict get $o force]]
    puts "views $cell ([format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s): [join $files {, }]"
}
