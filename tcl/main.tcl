# Command line of the fetsize package: tclsh tcl/main.tcl <command> ?-key value ...?
# `tclsh tcl/main.tcl help` prints the usage, `<command> -help` one command's.
# Bad input ends in a numbered error (FE-nnnn) before anything is written; an
# unexpected error prints FE-0000 and leaves its trace in build/last_error.txt.

namespace eval main {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable me "tclsh tcl/main.tcl"
    # command -> {what it does} {where it writes, unless -dir/-srcdir}
    #            {what is there} {example}
    variable commands {
        paint   {"paint a cell from its generator, with its tuned widths unless -widths"
                 build/<cell>/ "<cell>.mag, <cell>.gds"
                 "-cell fe_dcoen_1 -widths 'wn 0.5 wp 0.6'"}
        extract {"paint, then extract the LVS netlist and the R+C netlist of each sign-off corner"
                 build/<cell>/ "<cell>.lvs.spice, <cell>.<corner>.rc.spice"
                 "-cell fe_dcoen_1"}
        signoff {"rebuild from source; DRC (Magic, KLayout), LVS, pin access, XOR against the kit"
                 build/<cell>/ "<cell>.gds, lvs.out; drc/: the arrangements, drc_magic.log, KLayout *.lyrdb"
                 "-cell fe_dcoen_1"}
        tune    {"the width loop: paint, extract, simulate, score; writes the chosen widths back"
                 cells/<cell>/ "<cell>.tcl, <cell>.cdl, the report <cell>.tune.md; runs in build/<cell>/run/tune/"
                 "-cell fe_dcoen_1 -iterations 4"}
        views   {"LEF, Liberty (each sign-off corner), Verilog and datasheet of a cell"
                 cells/<cell>/ "<cell>.lef, <cell>.<corner>.lib, <cell>.v, <cell>.datasheet.md"
                 "-cell fe_dcoen_1"}
        lib     {"the build stage: every cell rebuilt from source, its figures (Liberty, ring, code density, tau) and views, cells x corners in parallel"
                 build/lib/ "<cell>/ with <cell>.lef, <cell>.<corner>.lib, <cell>.v, <cell>.datasheet.md; weights"
                 "-cells fe_dcoen_1 -jobs 2"}
        kitref  {"simulate the kit-built circuits a cell's datasheet sets beside it (kit ring, kit bin)"
                 cells/<cell>/ "<cell>.kitref.md"
                 "-cell fe_dcotrim4_1"}
        block   {"blocks/<block> through the stock ORFS Makefile on sky130hd; route DRC, rails, KLayout DRC, LVS, STA"
                 build/blocks/<block>/<run>/ "result.tcl, flow.log, the flow's results/ (6_final.gds), rails/, drc/, lvs/, sta.log"
                 "-block dco64"}
        blockreport {"the routed block's ring from its merged GDS, R+C at each sign-off corner, every code simulated: period, LSB, DNL, INL, margins"
                 blocks/<block>/ "<block>.codes.md, <block>.period.png; runs in build/blocks/<block>/codes/"
                 "-block dco64"}
    }
    # how the usage names a keyword's value
    variable metavar {cell <cell> block <block> widths <widths> start <widths>
                      iterations <n> seed <n> dir <dir> srcdir <dir> run <run> force 0|1
                      cells <cells> jobs <n>}
    # what an empty default means
    variable empty {widths "the cell's tuned widths" start "the cell's tuned widths"
                    dir "see writes" srcdir cells/<cell>/ cells "every cell" jobs "one per core (FETSIZE_JOBS)"}
}

# A command's keywords as parse_args knows them: {-key default ...}.
proc main::spec {cmd} {
    catch {::fetsize::cmd::$cmd -help} - opts
    lassign [dict get $opts -errorcode] fe help name spec
    if {$help ne "HELP"} { error "$cmd -help: [dict get $opts -errorinfo]" }
    return $spec
}

proc main::synopsis {cmd} {
    variable metavar
    set s $cmd
    foreach {k v} [spec $cmd] {
        set m [string range $k 1 end]
        set m [expr {[dict exists $metavar $m] ? [dict get $metavar $m] : [string toupper $m]}]
        append s [expr {$v eq "!required" ? " $k $m" : " ?$k $m?"}]
    }
    return $s
}

proc main::usage {} {
    variable commands
    variable me
    set cells [::fetsize::cells]
    set blocks [::fetsize::block::names]
    set u "fetsize: post-layout transistor-width tuning of SKY130 (sky130A) cells\n\n"
    append u "usage: $me <command> ?-keyword value ...?\n"
    append u "       $me <command> -help       (or: $me help <command>)\n\ncommands:\n"
    dict for {cmd c} $commands {
        lassign $c what where files
        append u "  [synopsis $cmd]\n      $what\n      writes $where ($files)\n"
    }
    append u "\n  <cell>: [join $cells {, }] (cells/); <block>: [join $blocks {, }] (blocks/)\n"
    append u "  <widths>: in um, key value pairs as one shell word: -widths 'wn 0.5 wp 0.6'\n"
    append u "\nexamples:\n"
    foreach cmd {paint tune block} {
        append u "  $me $cmd [lindex [dict get $commands $cmd] 3]\n"
    }
    append u "\nthrough make, from the project root (PDK_ROOT must hold sky130A; default /opt/pdk):\n"
    append u "  make         install what is missing, then build the library from the committed widths (make lib: build/lib/)\n"
    append u "  make test    the test suite; ends with \"N passed, N failed\"\n"
    append u "  make help    this text\n"
    append u "  make tune    the width loop on every cell (CELL=<cell>: one)\n"
    append u "  make signoff|views|kitref CELL=<cell>, make block|block-report BLOCK=<block>: one command\n"
    return $u
}

proc main::command_usage {cmd} {
    variable commands
    variable me
    variable empty
    lassign [dict get $commands $cmd] what where files example
    set u "usage: $me [synopsis $cmd]\n  $what\n  writes $where ($files)\n  keywords:\n"
    foreach {k v} [spec $cmd] {
        set e [string range $k 1 end]
        set e [expr {[dict exists $empty $e] ? [dict get $empty $e] : "none"}]
        set d [expr {$v eq "!required" ? "required" : $v eq "" ? "default: $e" : "default: $v"}]
        append u [format "    %-12s %s\n" $k $d]
    }
    append u "  example: $me $cmd $example\n"
    # the make target and its variable, where make has one
    set mk [dict get {paint {} extract {} signoff {signoff CELL} tune {tune CELL} views {views CELL}
                      kitref {kitref CELL} lib {} block {block BLOCK} blockreport {block-report BLOCK}} $cmd]
    if {[llength $mk]} {
        append u "  make:    make [lindex $mk 0] [lindex $mk 1]=[lindex $example 1]\n"
    }
    return $u
}

# Where a command's results are, from its keywords: {folder what-is-there}.
proc main::results {cmd o} {
    variable commands
    variable root
    lassign [dict get $commands $cmd] - where files
    set map {}
    foreach k {cell block run} {
        if {[dict exists $o $k]} { lappend map <$k> [dict get $o $k] }
    }
    set d [file join $root [string map $map $where]]
    foreach k {dir srcdir} {
        if {[dict exists $o $k] && [dict get $o $k] ne ""} { set d [file normalize [dict get $o $k]] }
    }
    return [list $d [string map $map $files]]
}

# Runs a command line; returns the exit status.
proc main::run {argv} {
    variable commands
    variable me
    set cmd [lindex $argv 0]
    set args [lrange $argv 1 end]
    if {$cmd eq "help" && [llength $args]} {
        set cmd [lindex $args 0]
        set args -help
    } elseif {$cmd in {"" -h -help --help help}} {
        if {$cmd eq ""} {
            puts -nonewline stderr [usage]
            return 1
        } else {
            puts -nonewline [usage]
        }
        return 0
    }
    if {![dict exists $commands $cmd]} {
        ::fetsize::fail 0004 "unknown command '$cmd' (known: [join [dict keys $commands] {, }]); see: $me help"
    }
    set h [lsearch -exact $args -help]
    if {$h >= 0 && $h % 2 == 0} {
        puts -nonewline [command_usage $cmd]
        return 0
    }
    ::fetsize::kit
    ::fetsize::build_writable
    set t0 [clock seconds]
    set o [dict create]
    foreach {k v} [spec $cmd] { dict set o [string range $k 1 end] $v }
    if {[catch {::fetsize::cmd::$cmd {*}$args} msg opts]} {
        # a long step that failed on the way: say where it got to
        set d [expr {[llength $args] % 2 ? "" : [lindex [results $cmd [dict merge $o [options $args]]] 0]}]
        if {$d ne "" && [file isdir $d] && [file mtime $d] >= $t0} {
            append msg "\n$cmd: results so far in $d/"
        }
        return -options $opts $msg
    }
    lassign [results $cmd [dict merge $o [options $args]]] d files
    puts "$cmd: results in $d/ ($files)"
    return 0
}

# {-key value ...} -> {key value ...}
proc main::options {argl} {
    set o [dict create]
    foreach {k v} $argl { dict set o [string range $k 1 end] $v }
    return $o
}

# A numbered error as it is; a keyword error with a pointer to the help;
# anything else is internal: one line, and the trace in build/last_error.txt.
proc main::report {msg opts argv} {
    variable root
    variable me
    set code [dict get $opts -errorcode]
    if {[regexp {^FE-\d{4}:} $msg]} {
        puts stderr $msg
        if {[lindex $code 0] eq "FE" && [regexp {^000[1-35-9]$} [lindex $code 1]]} {
            puts stderr "see: $me [lindex $argv 0] -help"
        }
        return
    }
    set f [file join $root build last_error.txt]
    set where "the trace could not be written to $f"
    catch {
        file mkdir [file dirname $f]
        set fh [open $f w]
        puts $fh "[clock format [clock seconds]]\n$me $argv\n\n[dict get $opts -errorinfo]"
        close $fh
        set where "full trace in $f"
    }
    puts stderr "FE-0000: internal error: [lindex [split $msg \n] 0]"
    puts stderr "  ($where)"
}

if {[catch {
    lappend auto_path [file dirname [file normalize [info script]]]
    package require fetsize
    main::run $argv
} rc opts]} {
    main::report $rc $opts $argv
    exit 1
}
exit $rc
