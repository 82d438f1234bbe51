# Blocks: a design's config.mk over the sky130hd platform with the library's
# fragment (orfs/fetsize.mk), run through the stock ORFS Makefile in a run
# folder, then the gates on what it made: route (DRT-0073, the router's DRC
# report), utilisation, rails (no supply pin on the other supply's rail),
# the final GDS through the kit's KLayout deck, Magic extraction + netgen
# LVS against the flow's final netlist (block_lvs.tcl), OpenSTA with a SPEF
# per corner from OpenRCX (block_sta.tcl). Everything is written under
# build/blocks/<block>/<run>/ (the flow's results/, logs/, reports/ there).

namespace eval fetsize::block {
    # the scripts run inside openroad and sta
    variable scripts [file join $::fetsize::root tcl openroad]
}

proc fetsize::block::dir {block} {
    set d [file join $::fetsize::root blocks $block]
    if {![regexp {^[A-Za-z0-9_]+$} $block]} {
        ::fetsize::fail 0610 "unknown block '$block': not a block name (blocks: [join [names] {, }])"
    }
    if {![file exists [file join $d config.mk]]} {
        ::fetsize::fail 0610 "unknown block '$block': no blocks/$block/config.mk (blocks: [join [names] {, }])"
    }
    return $d
}

# The blocks present: every blocks/<b>/config.mk.
proc fetsize::block::names {} {
    set out {}
    foreach f [lsort [glob -nocomplain [file join $::fetsize::root blocks * config.mk]]] {
        lappend out [file tail [file dirname $f]]
    }
    return $out
}

# OpenROAD-flow-scripts' flow folder: FLOW_HOME, else the machine's.
proc fetsize::block::flow_home {} {
    set fh [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {![file exists [file join $fh Makefile]]} {
        ::fetsize::fail 0655 "no OpenROAD-flow-scripts: $fh/Makefile not found (set FLOW_HOME to its flow folder)"
    }
    return [file normalize $fh]
}

# Evaluate makefiles as make does; vars: command-line variables (they win).
# Returns every variable the files set, as a dict.
proc fetsize::block::make_vars {files vars} {
    set mk ""
    foreach f $files { append mk "include $f\n" }
    append mk {$(foreach v,$(sort $(.VARIABLES)),$(if $(filter file command line,$(origin $(v))),$(info FEVAR $(v)=$($(v)))))}
    append mk "\nfe-none: ;\n"
    set cmd [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s --no-print-directory -f - fe-none]
    dict for {k v} $vars { lappend cmd $k=$v }
    if {[catch {exec {*}$cmd << $mk 2>@1} out]} {
        ::fetsize::fail 0611 "make could not read [join $files {, }]: $out"
    }
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^FEVAR ([^=]+)=(.*)$} $line -> k v]} { dict set d $k [string trim $v] }
    }
    return $d
}

# What ORFS sees of a design: its config.mk (with orfs/fetsize.mk, which
# it includes) over the platform's config.mk, as the ORFS Makefile reads
# them (DESIGN_CONFIG, FLOW_HOME and FETSIZE_HOME given). Adds CONFIG (the
# file) and STA_CORNERS (the sign-off corners, tech/corners.tcl), each
# with the OpenRCX rules of its RC corner (FE_RCX_RULES_<corner>).
proc fetsize::block::config_of {cfg} {
    set cfg [file normalize $cfg]
    set base [dict create DESIGN_CONFIG $cfg FLOW_HOME [flow_home] FETSIZE_HOME $::fetsize::root]
    set c [make_vars [list $cfg] $base]
    foreach k {DESIGN_NAME PLATFORM} {
        if {![dict exists $c $k]} { ::fetsize::fail 0656 "$cfg sets no $k" }
    }
    set pd [file join [flow_home] platforms [dict get $c PLATFORM]]
    set c [make_vars [list $cfg [file join $pd config.mk]] [dict merge $base [dict create PLATFORM_DIR $pd]]]
    dict set c CONFIG $cfg
    dict set c PLATFORM_DIR $pd
    if {![dict exists $c STA_CORNERS]} { dict set c STA_CORNERS [::fetsize::corners 1] }
    foreach corner [dict get $c STA_CORNERS] {
        dict set c FE_RCX_RULES_$corner [rcx_rules $c [::fetsize::tech corners] $corner]
    }
    return $c
}

proc fetsize::block::config {block} {
    return [config_of [file join [dir $block] config.mk]]
}

# The OpenRCX rules of a corner: the config's file for the RC corner that
# tech/corners.tcl pairs with it.
proc fetsize::block::rcx_rules {cfg corners corner} {
    set rc [dict get $corners $corner rcx]
    return [dict get $cfg RCX_RULES_[string toupper $rc]]
}

# Run folder of a block: build/blocks/<block>/<run>/.
proc fetsize::block::run_dir {block run} {
    return [::fetsize::build_dir blocks $block $run]
}

# Where ORFS puts a design's results, logs and reports in a run folder.
proc fetsize::block::orfs_dir {c rd kind} {
    return [file join $rd $kind [dict get $c PLATFORM] [dict get $c DESIGN_NAME] base]
}

# ---- the stock flow ---------------------------------------------------------

# The configuration as env arguments (exec env K=V ... tool).
proc fetsize::block::env_args {c} {
    set out {}
    dict for {k v} $c {
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $k]} { lappend out $k=$v }
    }
    return $out
}

# How a tool run by exec ended: "" when it exited 0, else why not (its
# exit status, a signal, or that it did not start). rc, msg and opts are
# what catch gave.
proc fetsize::block::ended {rc msg opts} {
    if {!$rc} { return "" }
    set e [dict get $opts -errorcode]
    switch -- [lindex $e 0] {
        CHILDSTATUS { return "exited with status [lindex $e 2]" }
        CHILDKILLED { return "was killed by [lindex $e 2]" }
        default     { return "did not start: $msg" }
    }
}

# The text of a tool's log; empty when the tool wrote none.
proc fetsize::block::log_text {path} {
    if {![file exists $path]} { return "" }
    return [::fetsize::read_file $path]
}

# Routing violations in a detailed_route -output_drc report.
proc fetsize::block::count_drc_report {path} {
    if {![file exists $path]} { return -1 }
    return [regexp -all -line {^\s*violation type:} [::fetsize::read_file $path]]
}

# Pin-access errors (one DRT-0073 line per pin of an instance class).
proc fetsize::block::count_drt0073 {log} {
    return [regexp -all -line {^\[ERROR DRT-0073\]} $log]
}

# The areas ORFS reports at the end (logs/.../6_report.json): util (its
# instance utilisation: cells with taps, without fill, over the core),
# util_logic (the same without taps), core_area, taps.
proc fetsize::block::areas {c rd} {
    package require json
    set f [file join [orfs_dir $c $rd logs] 6_report.json]
    if {![file exists $f]} { return {} }
    set j [json::json2dict [::fetsize::read_file $f]]
    if {![dict exists $j finish__design__core__area]} { return {} }
    set core [dict get $j finish__design__core__area]
    set cells [dict get $j finish__design__instance__area]
    set taps [expr {[dict exists $j finish__design__instance__area__class:tap_cell] ? [dict get $j finish__design__instance__area__class:tap_cell] : 0.0}]
    return [dict create util [dict get $j finish__design__instance__utilization] \
        util_logic [expr {($cells - $taps) / $core}] core_area $core \
        taps [expr {[dict exists $j finish__design__instance__count__class:tap_cell] ? [dict get $j finish__design__instance__count__class:tap_cell] : 0}]]
}

# The stock ORFS Makefile on a design into rd (WORK_HOME), log rd/flow.log,
# HOME and XDG_RUNTIME_DIR inside rd (KLayout and the screenshot step write
# there; nothing goes to the user's HOME). When the flow stops in its final
# report (its IR-drop analysis: PSM-0069 when a supply does not reach
# every cell) after writing the final database and DEF, the final GDS is
# still merged from them (the flow's do-gds), so that the gates judge what
# was routed; the report's errors are kept (stopped). Returns done (the
# final GDS and database exist), ended (how make ended), stopped, drt0073,
# route_drc (-1: no report, routing never finished), errors and, when not
# done, the log's last lines (tail); with the areas ORFS reports.
proc fetsize::block::orfs {c rd} {
    file mkdir $rd [file join $rd home] [file join $rd xdg]
    file attributes [file join $rd xdg] -permissions 0700
    set log [file join $rd flow.log]
    set make [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL HOME=[file join $rd home] \
        XDG_RUNTIME_DIR=[file join $rd xdg] FETSIZE_HOME=$::fetsize::root \
        make -f [file join [flow_home] Makefile] DESIGN_CONFIG=[dict get $c CONFIG] \
        WORK_HOME=$rd FLOW_HOME=[flow_home]]
    set res [orfs_dir $c $rd results]
    set cwd [pwd]
    cd $rd
    set rc [catch {exec {*}$make >$log 2>@1} msg opts]
    set how [ended $rc $msg $opts]
    set stopped {}
    set report [log_text [file join [orfs_dir $c $rd logs] 6_report.log]]
    if {$how ne "" && [file exists [file join $res 6_final.odb]] && [file exists [file join $res 6_final.def]]
        && ![file exists [file join $res 6_final.gds]] && [regexp -line {^\[ERROR PSM-\d+\]} $report]} {
        set stopped [regexp -all -inline -line {^\[ERROR [A-Z]+-\d+\].*$} $report]
        catch {exec {*}$make do-gds >>$log 2>@1}
    }
    cd $cwd
    set text [log_text $log]
    set logs [join [lmap f [glob -nocomplain -directory [orfs_dir $c $rd logs] *.log] { log_text $f }] \n]
    set r [dict create done [expr {[file exists [file join $res 6_final.gds]] && [file exists [file join $res 6_final.odb]]}] \
        ended $how stopped $stopped drt0073 [count_drt0073 $logs] \
        route_drc [count_drc_report [file join [orfs_dir $c $rd reports] 5_route_drc.rpt]] \
        errors [lsort -unique [regexp -all -inline -line {^.*(?:FE-06\d\d|\[ERROR [A-Z]+-\d+\]|^Error|\mERROR: ).*$} $text]]]
    if {![dict get $r done]} {
        dict set r tail [lrange [lsearch -all -inline -regexp [split $text \n] {\S}] end-2 end]
    }
    return [dict merge $r [areas $c $rd]]
}

# ---- gates ------------------------------------------------------------------
# Each returns the list of what fails (empty: pass), each item "<gate>:
# <reason>" (gates route, report, util, rails, drc, lvs, sta, and skew
# for a TDC: a config with FETSIZE_TDC_BINS). A check that could
# not run says "<gate>: did not run: <why>"; it fails like any other.

# Route: the flow finished, no DRT-0073 (the router's pin access, which
# also stops it), a detailed-route DRC report with no violation.
proc fetsize::block::gate_route {p} {
    set out {}
    if {[dict get $p drt0073]} { lappend out "route: [dict get $p drt0073] DRT-0073 (no access point)" }
    if {![dict get $p done]} {
        if {![llength $out]} {
            set why [expr {[llength [dict get $p errors]] ? [dict get $p errors] : [dict get $p tail]}]
            if {[dict get $p ended] ne ""} { lappend why "make [dict get $p ended]" }
            lappend out "route: did not run: the flow stopped: [join $why {; }]"
        }
        return $out
    }
    set n [dict get $p route_drc]
    if {$n < 0} {
        lappend out "route: did not run: no detailed-route DRC report"
    } elseif {$n} {
        lappend out "route: $n routing DRC violations"
    }
    return $out
}

# Report: the flow's own final report ran to its end (its IR-drop
# analysis stops it when a supply does not reach every cell).
proc fetsize::block::gate_report {p} {
    if {[llength [dict get $p stopped]]} { return [list "report: the flow's final report stopped: [join [dict get $p stopped] {; }]"] }
    return {}
}

# Utilisation: cells without taps over the core, from ORFS's report, at
# least percent (the config's FETSIZE_UTILISATION).
proc fetsize::block::gate_util {util percent} {
    if {![string is double -strict $util]} {
        return [list "util: did not run: utilisation '$util' is not a number"]
    }
    if {$util < $percent / 100.0 - 1e-9} {
        return [list [format "util: utilisation %.4f below %s%%" $util $percent]]
    }
    return {}
}

# The rail check (tcl/openroad/rails.tcl) on a database into dir/rails.log:
# {done 0|1 pins N own N other N none N offenders {lines} ended how}.
proc fetsize::block::rails_check {odb dir} {
    variable scripts
    file mkdir $dir
    set log [file join $dir rails.log]
    file delete -force $log
    set rc [catch {exec env FE_ODB=[file normalize $odb] openroad -no_init -no_splash -exit \
                       [file join $scripts rails.tcl] >$log 2>@1} msg opts]
    set t [log_text $log]
    set r [dict create done [regexp -line {^FE-RAILS-DONE$} $t] ended [ended $rc $msg $opts] \
               offenders [regexp -all -inline -line {^FE-RAIL .*$} $t]]
    if {[regexp -line {^FE-RAILS (\d+) pins: own (\d+) other (\d+) none (\d+)$} $t -> n own other none]} {
        dict set r pins $n
        dict set r own $own
        dict set r other $other
        dict set r none $none
    }
    if {![dict get $r done]} { dict set r tail [lrange [lsearch -all -inline -regexp [split $t \n] {\S}] end-1 end] }
    return $r
}

# Rails: the check ran to its end, and no supply pin lies on the other
# supply's rail or on no rail.
proc fetsize::block::gate_rails {r} {
    if {![dict get $r done] || ![dict exists $r other]} {
        set why [expr {[dict exists $r tail] ? [join [dict get $r tail] { | }] : {no count}}]
        return [list "rails: did not run: [string trim "$why [dict get $r ended]"]"]
    }
    set out {}
    if {[dict get $r other]} {
        set some [lrange [lsearch -all -inline -glob [dict get $r offenders] {FE-RAIL other *}] 0 2]
        lappend out "rails: [dict get $r other] supply pins on the other supply's rail[expr {[llength $some] ? ": [join $some {; }]" : ""}]"
    }
    if {[dict get $r none]} { lappend out "rails: [dict get $r none] supply pins on no rail" }
    return $out
}

# The kit's KLayout deck on the final GDS (fetsize::klayout::drc).
proc fetsize::block::drc {gds top dir} {
    return [::fetsize::klayout::drc $gds $top $dir]
}

proc fetsize::block::gate_drc {d} {
    if {[dict get $d count]} { return [list "drc: [dict get $d count] KLayout DRC errors: [dict get $d rules]"] }
    return {}
}

# ---- the flow -----------------------------------------------------------------

# One step of the flow, timed (a {step seconds} pair onto times): 1 when
# it ran, its result in the caller's res; 0 when it failed, with
# "<gate>: did not run: <error>" onto fails (the gate it feeds fails).
proc fetsize::block::ran {gate body resv} {
    upvar 1 $resv res fails fails times times
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $body} res]
    lappend times [list $gate [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {$rc} { lappend fails "$gate: did not run: $res"; return 0 }
    return 1
}

# The stock flow on a design config into a fresh rd, then the gates (all
# of route util rails drc lvs sta, or those of -gates). The flow's final
# netlist and the SPEFs go to rd/<design>.v, rd/<design>.<corner>.spef.
# Returns (and writes to rd/result.tcl) {pnr rails drc lvs sta gds times
# fails}; fails lists every gate that does not hold, a step that failed
# as its gate's "did not run".
proc fetsize::block::flow_of {cfg rd args} {
    set o [::fetsize::parse_args block::flow_of {-gates {route util rails drc lvs sta}} $args]
    set gates [dict get $o gates]
    file delete -force $rd
    file mkdir $rd
    set times {}
    set fails {}
    set r [dict create config $cfg]
    if {![ran route { config_of $cfg } c]} {
        dict set r fails $fails
        ::fetsize::write_file [file join $rd result.tcl] "$r\n"
        return $r
    }
    if {[ran route { orfs $c $rd } p]} {
        dict set r pnr $p
        lappend fails {*}[gate_route $p] {*}[gate_report $p]
    }
    if {[dict exists $r pnr] && [dict get $r pnr done]} {
        set top [dict get $c DESIGN_NAME]
        set res [orfs_dir $c $rd results]
        set gds [file join $res 6_final.gds]
        dict set r gds $gds
        if {[file exists [file join $res 6_final.v]]} { file copy -force [file join $res 6_final.v] [file join $rd $top.v] }
        if {"util" in $gates && ![dict exists $c FETSIZE_UTILISATION]} {
            lappend fails "util: did not run: [dict get $c CONFIG] sets no FETSIZE_UTILISATION"
        } elseif {"util" in $gates} {
            lappend fails {*}[gate_util [expr {[dict exists $p util_logic] ? [dict get $p util_logic] : "(no report)"}] \
                                  [dict get $c FETSIZE_UTILISATION]]
        }
        if {"rails" in $gates && [ran rails { rails_check [file join $res 6_final.odb] [file join $rd rails] } rl]} {
            dict set r rails $rl
            lappend fails {*}[gate_rails $rl]
        }
        if {"drc" in $gates && [ran drc { drc $gds $top [file join $rd drc] } d]} {
            dict set r drc $d
            lappend fails {*}[gate_drc $d]
        }
        if {"lvs" in $gates && [ran lvs { lvs $c [file join $rd $top.v] $gds [file join $rd lvs] } l]} {
            dict set r lvs $l
            lappend fails {*}[gate_lvs $l]
        }
        if {"sta" in $gates && [ran sta { rcx $c [file join $res 6_final.odb] $rd; sta $c $rd } s]} {
            dict set r sta $s
            lappend fails {*}[gate_sta $s [dict get $c STA_CORNERS]]
            if {[dict exists $c FETSIZE_TDC_BINS]} {
                lappend fails {*}[gate_skew $s [dict get $c STA_CORNERS] [dict get $c FETSIZE_TDC_BINS]]
            }
        }
    }
    dict set r times $times
    dict set r fails $fails
    ::fetsize::write_file [file join $rd result.tcl] "$r\n"
    return $r
}

proc fetsize::block::flow {block args} {
    set o [::fetsize::parse_args block::flow {-run main} $args]
    set cfg [file join [dir $block] config.mk]   ;# an unknown block fails before its run folder is made
    return [flow_of $cfg [run_dir $block [dict get $o run]]]
}

# The inputs a block's result depends on: its folder, the fragment and the
# scripts, tech data, and the library the fragment reads (build/lib/).
proc fetsize::block::inputs {block} {
    set root $::fetsize::root
    set files [glob -nocomplain [file join [dir $block] *]]
    lappend files {*}[glob [file join $root tcl *.tcl]] {*}[glob [file join $root tcl openroad *.tcl]]
    lappend files {*}[glob [file join $root orfs *]] {*}[glob [file join $root tech *.tcl]]
    lappend files {*}[glob -nocomplain [file join [::fetsize::build_dir lib] fetsize.*] [file join [::fetsize::build_dir lib] * *.gds]]
    return $files
}

# The main run's result, running the flow when any input is newer.
proc fetsize::block::ensure {block} {
    set res [file join [run_dir $block main] result.tcl]
    if {[file exists $res]} {
        set t [file mtime $res]
        set stale 0
        foreach f [inputs $block] { if {[file mtime $f] > $t} { set stale 1; break } }
        if {!$stale} { return [::fetsize::read_file $res] }
    }
    return [flow $block]
}

# ---- command line -------------------------------------------------------------

proc fetsize::block::summary {r} {
    set p [expr {[dict exists $r pnr] ? [dict get $r pnr] : {drt0073 - route_drc -}}]
    set lines {}
    if {[dict exists $p util]} {
        lappend lines [format "utilisation %.1f%% (cells; %.1f%% with taps, as ORFS reports it), core %.1f um2, %s taps" \
            [expr {100 * [dict get $p util_logic]}] [expr {100 * [dict get $p util]}] [dict get $p core_area] [dict get $p taps]]
    }
    lappend lines "route: [dict get $p drt0073] DRT-0073, [dict get $p route_drc] DRC violations"
    if {[dict exists $r rails other]} {
        lappend lines "rails: [dict get $r rails pins] supply pins, [dict get $r rails other] on the other supply's rail, [dict get $r rails none] on none"
    }
    if {[dict exists $r drc]} { lappend lines "KLayout DRC (feol beol): [dict get $r drc count] errors [dict get $r drc rules]" }
    if {[dict exists $r lvs]} {
        lappend lines "LVS: [expr {[llength [dict get $r lvs]] ? [join [dict get $r lvs] {; }] : {Circuits match uniquely}}]"
    }
    if {[dict exists $r sta]} {
        dict for {corner s} [dict get $r sta slack] {
            lappend lines "sta $corner: setup slack [lindex $s 0] ns, hold slack [lindex $s 1] ns"
        }
        dict for {corner bins} [dict get $r sta bins] {
            if {[dict size $bins] < 2 || [catch {skew_of $bins} k]} continue
            lappend lines [format "sta %s: STOP skew %.1f ps across %d bins (earliest %s, latest %s), bin %.1f ps" \
                $corner [dict get $k skew_ps] [dict get $k bins] [dict get $k early] [dict get $k late] [dict get $k bin_ps]]
        }
    }
    if {[dict exists $r times]} { lappend lines "times (s): [dict get $r times]" }
    return $lines
}

namespace eval fetsize::cmd {}

proc fetsize::cmd::block {args} {
    set o [::fetsize::parse_args block {-block !required -run main} $args]
    set b [dict get $o block]
    set r [::fetsize::block::flow $b -run [dict get $o run]]
    foreach l [::fetsize::block::summary $r] { puts "$b: $l" }
    if {[llength [dict get $r fails]]} {
        ::fetsize::fail 0630 "$b fails: [join [dict get $r fails] {; }]"
    }
    puts "$b: all gates pass"
}
