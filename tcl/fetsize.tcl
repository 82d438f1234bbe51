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
# missing values are errors. Returns a dict without the dashes. -help raises
# errorcode {FE HELP name spec} (main.tcl prints the command's usage). A
# keyword means the same in every command, so its value is checked here, by
# kind, before the command writes anything (see check_arg).
proc fetsize::parse_args {proc_name spec argv} {
    set h [lsearch -exact $argv -help]
    if {$h >= 0 && $h % 2 == 0} {
        return -code error -level 2 -errorcode [list FE HELP $proc_name $spec] \
            "$proc_name: keywords [join [dict keys $spec] {, }]"
    }
    set opts [dict create]
    foreach {k v} $spec { dict set opts [string range $k 1 end] $v }
    if {[llength $argv] % 2} {
        # a value of several words typed unquoted splits into words
        # (-widths wn 0.5 wp 0.6): say how to quote it
        set hint ""
        foreach k [dict keys $spec] {
            set i [lsearch -exact $argv $k]
            if {$i >= 0 && $i + 2 < [llength $argv] && [string index [lindex $argv $i+2] 0] ne "-"} {
                set hint "; a value of several words is one shell word: quote it, as $k '[lrange $argv $i+1 $i+2] ...'"
                break
            }
        }
        fail 0002 "$proc_name: keyword without a value in '$argv'$hint"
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
    variable kinds
    dict for {k kind} $kinds {
        if {[dict exists $argv $k]} { check_arg $proc_name $k $kind $opts }
    }
    return $opts
}

# The kind of each keyword that is checked on its own, in this order (a
# cell before its widths).
namespace eval fetsize {
    variable kinds {-cell cell -block block -widths widths -start widths
                    -force boolean -run name}
}

proc fetsize::check_arg {proc_name key kind opts} {
    set v [dict get $opts [string range $key 1 end]]
    switch -- $kind {
        cell    { cell_dir $v }
        block   { block::dir $v }
        widths  {
            if {[dict exists $opts cell]} { check_widths $proc_name $key [dict get $opts cell] $v }
        }
        boolean {
            if {![string is boolean -strict $v]} {
                fail 0008 "$proc_name: $key must be 0 or 1, not '$v'"
            }
        }
        name {
            if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $v]} {
                fail 0009 "$proc_name: $key must be a plain folder name (letters, digits, _ . -), not '$v'"
            }
        }
    }
}

# A widths value: a dict of the cell's own width names with numbers, then
# the cell's _check (below the device minimum is its FE-0103 and so on).
proc fetsize::check_widths {proc_name key cell v} {
    extract::load_cell $cell
    set eg [::${cell}::_defaults]
    set known [dict keys $eg]
    if {![string is list $v]} {
        fail 0005 "$proc_name: $key must be a dict of $cell widths in um such as {$eg}, not '$v' (not a Tcl list)"
    }
    if {[llength $v] % 2} {
        set why "[llength $v] words, not key value pairs"
        if {[llength $v] == 1} {
            # {wn 0.3 wp 0.6} quoted once more: a one-element list
            set why "one word, not key value pairs"
            if {[string is list [lindex $v 0]] && [llength [lindex $v 0]] % 2 == 0} { append why "; drop the outer braces" }
        }
        fail 0005 "$proc_name: $key must be a dict of $cell widths in um such as {$eg}, not '$v' ($why)"
    }
    dict for {k w} $v {
        if {$k ni $known} {
            fail 0006 "$proc_name: $key: unknown width '$k' of $cell (known: [join $known {, }])"
        }
        if {![string is double -strict $w]} {
            fail 0007 "$proc_name: $key: $k '$w' is not a number (um)"
        }
    }
    extract::params $cell $v
}

# Tech data (tech/*.tcl) as one dict: rules, template, devices, corners,
# tune, signoff, liberty, codes, line.
proc fetsize::tech {{what ""}} {
    variable tech
    variable root
    if {![dict size $tech]} {
        foreach f {rules template devices corners tune signoff liberty codes line} {
            set v [apply {{file var} { source $file; set $var }} \
                       [file join $root tech $f.tcl] $f]
            dict set tech $f $v
        }
    }
    if {$what eq ""} { return $tech }
    return [dict get $tech $what]
}

# The only kit this project knows is sky130A under $PDK_ROOT. Anything else
# is "nokit", raised before any file is written. PDK_ROOT unset means the
# default the README and the help state, /opt/pdk (where the machine image
# puts the kit, as .ci/run does); it is set in the environment then, so
# the tools and benches this process starts see the same kit.
namespace eval fetsize { variable pdk_root_default /opt/pdk }
proc fetsize::kit {} {
    global env
    variable pdk_root_default
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    if {$pdk ne "sky130A"} {
        fail 0010 "nokit: PDK '$pdk' is not supported (only sky130A)"
    }
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : $pdk_root_default}]
    if {![file isdir [file join $root sky130A]]} {
        set why [expr {[info exists env(PDK_ROOT)] ? "PDK_ROOT '$root'" : "the default PDK_ROOT '$root' (PDK_ROOT is not set)"}]
        fail 0011 "nokit: no sky130A under $why (export PDK_ROOT=<the folder that holds sky130A>)"
    }
    set env(PDK_ROOT) $root
    return [file join $root sky130A]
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

# Every command writes under build/: a folder that cannot be made or
# written is a numbered error naming it, before anything else runs.
proc fetsize::build_writable {} {
    set d [build_dir]
    if {[catch {file mkdir $d}] || ![file writable $d]} {
        fail 0012 "the build folder $d cannot be written (every command writes its results under it): make it writable or remove it"
    }
}

proc fetsize::build_dir {args} {
    variable root
    return [file join $root build {*}$args]
}

# A cell's folder: cells/<c>/ (the library), else a study's studies/*/<c>.tcl
# (cells drawn for a study, kept out of the library: `cells` lists only the
# library, so its tests and `make` never see them).
proc fetsize::cell_dir {cell} {
    variable root
    set d [file join $root cells $cell]
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        fail 0020 "unknown cell '$cell': not a cell name (cells: [join [cells] {, }])"
    }
    if {[file exists [file join $d $cell.tcl]]} { return $d }
    set s [glob -nocomplain -types f -directory [file join $root studies] */$cell.tcl]
    if {[llength $s] == 1} { return [file dirname [lindex $s 0]] }
    fail 0020 "unknown cell '$cell': no cells/$cell/$cell.tcl (cells: [join [cells] {, }])"
}

# The cells present: every cells/<c>/<c>.tcl.
proc fetsize::cells {} {
    variable root
    set out {}
    foreach d [lsort [glob -nocomplain -type d -directory [file join $root cells] *]] {
        set c [file tail $d]
        if {[file exists [file join $d $c.tcl]]} { lappend out $c }
    }
    return $out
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

# A cached result that parallel processes may want at once (the test
# runner's workers: one ring, code density or tau run read by several
# tests). Before computing key, claim it: 1 when this process is to
# compute it (key.lock holds its pid; release it once key is written),
# 0 when key is there, waiting while another live process computes it
# (a lock whose process has ended is taken over, so a failed run never
# blocks the others).
proc fetsize::cache_claim {key} {
    while {1} {
        if {[file exists $key]} { return 0 }
        if {![catch {open $key.lock {WRONLY CREAT EXCL}} fh]} {
            puts $fh [pid]
            close $fh
            return 1
        }
        if {[catch {string trim [read_file $key.lock]} owner]} continue
        if {$owner eq [pid]} { return 1 }
        if {[string is integer -strict $owner] && ![file exists /proc/$owner]} {
            file delete -force $key.lock
            continue
        }
        after 1000
    }
}

proc fetsize::cache_release {key} { file delete -force $key.lock }

proc fetsize::read_file {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# Batch Magic exits 0 on script errors and waits on stdin: feed /dev/null,
# end the script with a marker and judge the run by it.
# Magic with its address space not randomised (setarch -R) and an
# environment of its own (env -i: the kit, a PATH to Magic, nothing of the
# caller's). Its extractor keeps capacitances in hash tables ordered by
# address, so the .ext cards come in another order and their sums differ in
# the last digit from run to run (the trim cell at tt: 2 runs of 6 gave one
# node's 0.1318f against 0.13181f). With setarch -R alone the addresses
# still followed the caller's environment (8 runs: the same bytes for
# equal environments, other bytes where one variable was longer); with both,
# the same bytes whatever the caller's environment, in the same folder (the
# folder's path still counts: one 25 characters longer gave the other
# bytes). Where the system refuses setarch -R, Magic runs as is, with a
# warning.
proc fetsize::magic_cmd {} {
    variable magic_cmd
    if {[info exists magic_cmd]} { return $magic_cmd }
    set bin [auto_execok magic]
    if {$bin eq ""} { fail 0031 "magic not found on PATH" }
    set arch [exec uname -m]
    set env [list env -i PATH=[file dirname [lindex $bin 0]]:/usr/bin:/bin \
                 PDK_ROOT=[file dirname [kit]] PDK=[file tail [kit]] HOME=/nonexistent]
    if {[catch {exec {*}$env setarch $arch -R true}]} {
        puts stderr "fetsize: setarch -R is refused here: Magic runs with its address space randomised, and extractions may differ in their last digits from run to run"
        return [set magic_cmd [list {*}$env {*}$bin]]
    }
    return [set magic_cmd [list {*}$env setarch $arch -R {*}$bin]]
}

proc fetsize::magic {dir script {log magic.log}} {
    set kit [kit]
    set rc [file join $kit libs.tech magic sky130A.magicrc]
    write_file [file join $dir run.tcl] "$script\nputs stdout FETSIZE-MAGIC-DONE\nquit -noprompt\n"
    set cwd [pwd]
    cd $dir
    set rcode [catch {exec {*}[magic_cmd] -dnull -noconsole -rcfile $rc run.tcl \
                          </dev/null >$log 2>@1} msg]
    cd $cwd
    set out [read_file [file join $dir $log]]
    if {$rcode && [string trim $out] eq ""} { set out $msg }   ;# magic did not start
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
