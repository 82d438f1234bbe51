# fetsize: post-layout transistor-width tuning for SKY130 delay cells.
# This file loads the tclsh-side concerns; paint.tcl and template.tcl run
# inside Magic and are sourced there by the scripts that extract.tcl writes.
package require Tcl 8.6
package provide fetsize 0.1

namespace eval fetsize {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tech [dict create]
}

# Numbered errors in the OpenSTA style: FE-nnnn: message.
proc fetsize::fail {code msg} {
    return -code error -level 2 -errorcode [list FE $code] "FE-$code: $msg"
}

# Keyword arguments parsed once: spec is {-key default ...}; unknown keys and
# missing values are errors. Returns a dict without the dashes.
proc fetsize::parse_args {proc_name spec argv} {
    set opts [dict create]
    foreach {k v} $spec { dict set opts [string range $k 1 end] $v }
    if {[llength $argv] % 2} {
        fail 0002 "$proc_name: keyword without a value in '$argv'"
    }
    foreach {k v} $argv {
        if {![dict exists $spec $k]} {
            fail 0001 "$proc_name: unknown keyword $k (known: [join [dict keys $spec] {, }])"
        }
        dict set opts [string range $k 1 end] $v
    }
    foreach {k v} $opts {
        if {$v eq "!required"} { fail 0003 "$proc_name: -$k is required" }
    }
    return $opts
}

# Tech data (tech/*.tcl) as one dict: rules, template, devices, corners,
# tune, signoff, liberty.
proc fetsize::tech {{what ""}} {
    variable tech
    variable root
    if {![dict size $tech]} {
        foreach f {rules template devices corners tune signoff liberty} {
            set v [apply {{file var} { source $file; set $var }} \
                       [file join $root tech $f.tcl] $f]
            dict set tech $f $v
        }
    }
    if {$what eq ""} { return $tech }
    return [dict get $tech $what]
}

# The only kit this project knows is sky130A under $PDK_ROOT. Anything else
# is "nokit", raised before any file is written.
proc fetsize::kit {} {
    global env
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    if {$pdk ne "sky130A"} {
        fail 0010 "nokit: PDK '$pdk' is not supported (only sky130A)"
    }
    if {![info exists env(PDK_ROOT)] || ![file isdir [file join $env(PDK_ROOT) sky130A]]} {
        fail 0011 "nokit: sky130A not found under PDK_ROOT"
    }
    return [file join $env(PDK_ROOT) sky130A]
}

# Corners of a phase (1: tt and ss sign-off; 2: ff and temperature extremes).
proc fetsize::corners {{phase 1}} {
    set out {}
    dict for {name c} [tech corners] {
        if {[dict get $c phase] <= $phase} { lappend out $name }
    }
    return $out
}

# A length in um on the 0.005 grid, written without trailing zeros.
proc fetsize::um {v} {
    set s [format %.3f [expr {round($v / 0.005) * 0.005}]]
    return [string trimright [string trimright $s 0] .]
}

proc fetsize::build_dir {args} {
    variable root
    return [file join $root build {*}$args]
}

proc fetsize::cell_dir {cell} {
    variable root
    set d [file join $root cells $cell]
    if {![file exists [file join $d $cell.tcl]]} {
        fail 0020 "unknown cell '$cell': no cells/$cell/$cell.tcl"
    }
    return $d
}

# A fresh run folder for one worker: build/<cell>/run/<tag>/
proc fetsize::run_dir {cell tag} {
    set d [build_dir $cell run $tag]
    file delete -force $d
    file mkdir $d
    return $d
}

proc fetsize::write_file {path text} {
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path   ;# never leave a half-written file
}

proc fetsize::read_file {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# Batch Magic exits 0 on script errors and waits on stdin: feed /dev/null,
# end the script with a marker and judge the run by it.
proc fetsize::magic {dir script {log magic.log}} {
    set kit [kit]
    set rc [file join $kit libs.tech magic sky130A.magicrc]
    write_file [file join $dir run.tcl] "$script\nputs stdout FETSIZE-MAGIC-DONE\nquit -noprompt\n"
    set cwd [pwd]
    cd $dir
    set rcode [catch {exec magic -dnull -noconsole -rcfile $rc run.tcl \
                          </dev/null >$log 2>@1} msg]
    cd $cwd
    set out [read_file [file join $dir $log]]
    if {![string match *FETSIZE-MAGIC-DONE* $out]} {
        fail 0030 "magic failed in $dir (see $log): [lrange [split [string trim $out] \n] end-5 end]"
    }
    return $out
}

# Every concern is a file of its own (a large one split under a folder of
# its name: char/, views/); paint.tcl and template.tcl run inside Magic,
# main.tcl is the command line.
foreach f [concat [lsort [glob -directory [file join $fetsize::root tcl] *.tcl]] \
               [lsort [glob -directory [file join $fetsize::root tcl char] *.tcl]] \
               [lsort [glob -directory [file join $fetsize::root tcl views] *.tcl]]] {
    if {[file tail $f] ni {fetsize.tcl pkgIndex.tcl main.tcl paint.tcl template.tcl}} {
        source $f
    }
}
unset -nocomplain f
