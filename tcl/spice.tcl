# ngspice sessions: one per corner, models loaded once, every vector and
# measure of the job inside that one session (a .control block); a batch's
# sessions at most so many at once (pool).
#
# A job gives the circuit (SPICE cards) and the control lines; the control
# lines report each figure with `echo FSR <name> $&<vector>`, which run
# collects into a dict. Decks and logs stay in the run folder.

namespace eval fetsize::spice {}

# The model cards of a corner (tech/corners.tcl): the lines of its section
# of the kit's combined sky130.lib.spice, written into the deck with the
# section's includes made absolute. Not `.lib <file> <section>`: ngspice 45
# took 3.6-4.4 s of CPU to load the tt section so (the file has nineteen
# sections) and 0.17 s for the same lines written in (two runs each of an
# inverter's operating point on this project's machine); the cards are the
# same, so are the models.
proc fetsize::spice::models {corner} {
    variable section
    set s [dict get [::fetsize::tech corners] $corner models]
    if {![info exists section($s)]} {
        set section($s) [lib_section [file join [::fetsize::kit] libs.tech combined sky130.lib.spice] $s]
    }
    return $section($s)
}

# The lines between `.lib name` and `.endl name` of a model library file,
# each `.include` given the file's folder where its path is relative.
proc fetsize::spice::lib_section {lib name} {
    if {![file readable $lib]} { ::fetsize::fail 0303 "model library $lib: not found" }
    set out {}
    set in 0
    foreach line [split [::fetsize::read_file $lib] \n] {
        set w [string tolower [lindex [regexp -inline {^\s*\S+} $line] 0]]
        if {!$in} {
            if {$w eq ".lib" && [string trim [lindex $line 1]] eq $name} { set in 1 }
            continue
        }
        if {$w eq ".endl"} { return [join $out \n] }
        if {$w eq ".include" || $w eq ".inc"} {
            set f [string trim [lindex $line 1] {"'}]
            if {[file pathtype $f] eq "relative"} { set f [file join [file dirname $lib] $f] }
            set line ".include \"$f\""
        }
        lappend out $line
    }
    ::fetsize::fail 0304 "model library $lib: no section '$name' (.lib $name ... .endl $name)"
}

proc fetsize::spice::corner {corner key} {
    return [dict get [::fetsize::tech corners] $corner $key]
}

# Write the deck and run it. circuit: cards after the models (includes,
# sources, instances); control: lines inside .control. Returns the FSR dict.
proc fetsize::spice::run {dir corner circuit control {name bench}} {
    return [collect [launch $dir $corner $circuit $control $name]]
}

# Several sessions at once (one per corner, say), each on its own core:
# jobs is a list of {dir corner circuit control name}; returns the FSR dicts
# in the same order. The caller keeps to two at a time (RULES: heavy jobs).
proc fetsize::spice::parallel {jobs} {
    set hs [lmap j $jobs { launch {*}$j }]
    return [lmap h $hs { collect $h }]
}

# Many sessions, at most max at once (a batch's: tcl/batch.tcl): jobs as
# for parallel; returns the FSR dicts in the same order.
proc fetsize::spice::pool {jobs max} {
    set items {}
    foreach j $jobs {
        lassign $j dir corner circuit control name
        if {$name eq ""} { set name bench }
        deck $dir $corner $circuit $control $name
        lappend items [dict create dir $dir cmd [list ngspice -b $name.sp] log [file join $dir $name.log]]
    }
    ::fetsize::batch::pool $items $max
    return [lmap j $jobs {
        lassign $j dir corner - - name
        if {$name eq ""} { set name bench }
        parse $dir $corner $name
    }]
}

# Write the deck <dir>/<name>.sp (and the folder's .spiceinit).
proc fetsize::spice::deck {dir corner circuit control name} {
    file mkdir $dir
    ::fetsize::write_file [file join $dir .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set temp [corner $corner temp]
    set vdd  [corner $corner vdd]
    set deck "* fetsize $name, corner $corner\n[models $corner]\n"
    append deck ".temp $temp\n.param vdd=$vdd\n.options savecurrents=0\n"
    append deck "$circuit\n.control\nset num_threads=1\n$control\necho FSR-END\nquit\n.endc\n.end\n"
    ::fetsize::write_file [file join $dir $name.sp] $deck
}

# Write the deck and start ngspice on it in batch mode; returns a handle
# for collect.
proc fetsize::spice::launch {dir corner circuit control {name bench}} {
    deck $dir $corner $circuit $control $name
    set cwd [pwd]
    cd $dir
    # the output goes to the log, so the pipe stays empty and close waits
    set ch [open |[list ngspice -b $name.sp >& $name.log] w]
    cd $cwd
    return [dict create ch $ch dir $dir corner $corner name $name]
}

# Wait for a batch run and collect its `echo FSR <name> <value>` lines.
proc fetsize::spice::collect {h} {
    dict with h {}
    catch {close $ch}
    return [parse $dir $corner $name]
}

# The FSR dict of a finished run's log <dir>/<name>.log.
proc fetsize::spice::parse {dir corner name} {
    set lg [file join $dir $name.log]
    set out [expr {[file exists $lg] ? [::fetsize::read_file $lg] : ""}]
    if {![string match "*FSR-END*" $out]} {
        ::fetsize::fail 0301 "ngspice $name at $corner did not finish (see $lg): [lrange [split [string trim $out] \n] end-4 end]"
    }
    set res [dict create]
    foreach line [split $out \n] {
        if {[regexp {^FSR\s+(\S+)\s+(\S+)} $line -> k v]} {
            if {![string is double -strict $v]} {
                ::fetsize::fail 0302 "ngspice $name at $corner: measure $k failed ($v), see $lg"
            }
            dict set res $k $v
        }
    }
    return $res
}

# ---------------------------------------------------------------- sessions
# A session is one ngspice in pipe mode, the models and circuit loaded once,
# driven a block of control lines at a time (so the next block can depend on
# the last one's measures). Everything sent and received goes to <name>.log.

proc fetsize::spice::start {dir corner circuit {name bench}} {
    file mkdir $dir
    ::fetsize::write_file [file join $dir .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset noaskquit\n"
    set deck "* fetsize $name, corner $corner\n[models $corner]\n"
    append deck ".temp [corner $corner temp]\n.param vdd=[corner $corner vdd]\n.options savecurrents=0\n"
    append deck "$circuit\n.end\n"
    ::fetsize::write_file [file join $dir $name.sp] $deck
    set cwd [pwd]
    cd $dir
    set ch [::open |[list ngspice -p $name.sp 2>@1] r+]
    cd $cwd
    fconfigure $ch -buffering line
    set log [::open [file join $dir $name.log] w]
    set s [dict create ch $ch log $log dir $dir name $name corner $corner n 0]
    send s {}
    return $s
}

# Send control lines; returns the FSR dict of what they echoed. A block
# that does not come back, or a figure that is not a number, is an error.
proc fetsize::spice::send {sVar lines} {
    upvar 1 $sVar s
    set ch [dict get $s ch]
    set mark "FSR-SYNC-[dict incr s n]"
    foreach l $lines { puts $ch $l }
    puts $ch "echo $mark"
    flush $ch
    set res [dict create]
    set log [dict get $s log]
    set lg [file join [dict get $s dir] [dict get $s name].log]
    while {1} {
        if {[gets $ch line] < 0} {
            flush $log
            ::fetsize::fail 0301 "ngspice [dict get $s name] at [dict get $s corner] ended (see $lg)"
        }
        puts $log $line
        if {$line eq $mark} break
        if {[regexp {^FSR\s+(\S+)\s*(\S*)} $line -> k v]} {
            if {![string is double -strict $v]} {
                flush $log
                ::fetsize::fail 0302 "ngspice [dict get $s name] at [dict get $s corner]: measure $k failed ($v), see $lg"
            }
            dict set res $k $v
        }
    }
    flush $log
    return $res
}

proc fetsize::spice::stop {sVar} {
    upvar 1 $sVar s
    catch {puts [dict get $s ch] quit; flush [dict get $s ch]}
    catch {read [dict get $s ch]}
    catch {::close [dict get $s ch]}
    ::close [dict get $s log]
}
