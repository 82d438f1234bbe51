# Blocks: a short ORFS-style config.mk over the sky130hd platform (make
# evaluates both), placed and routed by the standalone OpenROAD scripts in
# tcl/openroad/, then the gates: route DRC and pin access (DRT-0073), the
# merged GDS through the kit's KLayout deck, Magic extraction + netgen LVS
# against the block's own netlist, OpenSTA with OpenRCX parasitics.
# Everything is written under build/blocks/<block>/<run>/.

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

# Evaluate makefiles as make does; vars: command-line variables (they win).
# Returns every variable the files set, as a dict.
proc fetsize::block::make_vars {files vars} {
    set mk ""
    foreach f $files { append mk "include $f\n" }
    append mk {$(foreach v,$(sort $(.VARIABLES)),$(if $(filter file command line,$(origin $(v))),$(info FEVAR $(v)=$($(v)))))}
    append mk "\nfe-none: ;\n"
    set cmd [list make -s --no-print-directory -f - fe-none]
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

# The block's configuration: its config.mk, then the platform's, with the
# views of the project's cells (lef/lib/gds, see views) on the command
# line. The result is the environment the OpenROAD scripts read; openroad
# reads the Liberty of PNR_CORNER, and each STA corner gets the OpenRCX
# rules of its RC corner (FE_RCX_RULES_<corner>).
proc fetsize::block::config {block run} {
    set bdir [dir $block]
    set base [dict create BLOCK_DIR $bdir FE_ROOT $::fetsize::root]
    set c [make_vars [list [file join $bdir config.mk]] $base]
    set platform_dir [file join $::env(FLOW_HOME) platforms [dict get $c PLATFORM]]
    set v [views $block $run [dict get $c FE_CELLS]]
    set libs [dict get $v libs [dict get $c PNR_CORNER]]
    set cl [dict merge $base [dict create PLATFORM_DIR $platform_dir \
        ADDITIONAL_LEFS [dict get $v lefs] ADDITIONAL_LIBS $libs \
        ADDITIONAL_GDS [dict get $v gds]]]
    set c [make_vars [list [file join $bdir config.mk] [file join $platform_dir config.mk]] $cl]
    dict set c FE_VIEWS $v
    foreach corner [dict get $c STA_CORNERS] {
        dict set c FE_RCX_RULES_$corner [rcx_rules $c [::fetsize::tech corners] $corner]
    }
    return $c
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

# Views of the project's cells for a run: the layout painted from source into
# the run's own folder (its GDS goes into the merge), the committed LEF and
# the Liberty of each sign-off corner from cells/<c>/.
proc fetsize::block::views {block run cells} {
    set v [dict create lefs {} gds {} libs {}]
    foreach cell $cells {
        set cd [::fetsize::cell_dir $cell]
        set vd [file join [run_dir $block $run] cells $cell]
        set r [::fetsize::extract::paint $cell {} $vd]
        dict lappend v gds [dict get $r gds]
        set lef [file join $cd $cell.lef]
        if {![file exists $lef]} { ::fetsize::fail 0612 "$cell has no LEF (cells/$cell/$cell.lef)" }
        dict lappend v lefs $lef
        foreach corner [::fetsize::corners 1] {
            set lib [file join $cd $cell.$corner.lib]
            if {![file exists $lib]} { ::fetsize::fail 0613 "$cell has no $corner Liberty (cells/$cell/[file tail $lib])" }
            dict set v libs $corner [concat [expr {[dict exists $v libs $corner] ? [dict get $v libs $corner] : {}}] $lib]
        }
    }
    return $v
}

# ---- place and route --------------------------------------------------------

# The configuration as env arguments (exec env K=V ... tool).
proc fetsize::block::env_args {c} {
    set out {}
    dict for {k v} $c {
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $k] && $k ne "FE_VIEWS"} { lappend out $k=$v }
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

# Run a script inside openroad in rd: {log text, how it ended (ended)}.
proc fetsize::block::openroad {c rd script log} {
    variable scripts
    set cmd [list env {*}[env_args $c] FE_RUN_DIR=$rd openroad -no_init -no_splash -exit \
                 -threads [dict get $c NUM_CORES] [file join $scripts $script]]
    set cwd [pwd]
    cd $rd
    set rc [catch {exec {*}$cmd >$log 2>@1} msg opts]
    cd $cwd
    return [list [log_text [file join $rd $log]] [ended $rc $msg $opts]]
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

# P&R of a configuration into rd: metrics (util, core...) plus done (the
# script's last line printed and openroad exited 0), ended (how openroad
# ended, "" for status 0), drt0073, route_drc (-1: no report, routing never
# finished), errors and, when not done, the log's last lines (tail). What
# an earlier run left in rd is removed first: a script that stops early
# leaves no stale result behind.
proc fetsize::block::pnr {c rd} {
    file mkdir $rd
    set top [dict get $c DESIGN_NAME]
    file delete -force {*}[lmap f {pnr.metrics route_drc.rpt pnr.log} { file join $rd $f }] \
        {*}[lmap e {odb def v} { file join $rd $top.$e }] {*}[glob -nocomplain -directory $rd $top.*.spef]
    lassign [openroad $c $rd pnr.tcl pnr.log] log how
    set r [dict create done [expr {[string match *FE-PNR-DONE* $log] && $how eq ""}] ended $how \
               drt0073 [count_drt0073 $log] \
               route_drc [count_drc_report [file join $rd route_drc.rpt]] \
               errors [regexp -all -inline -line {^.*(?:FE-06\d\d|\[ERROR [A-Z]+-\d+\]|^Error).*$} $log]]
    if {![dict get $r done]} {
        dict set r tail [lrange [lsearch -all -inline -regexp [split $log \n] {\S}] end-2 end]
    }
    set m [file join $rd pnr.metrics]
    if {[file exists $m]} { set r [dict merge $r [::fetsize::read_file $m]] }
    return $r
}

# ---- netlists for LVS -------------------------------------------------------

# A gate-level netlist as written by hand here (one module, named port
# connections): {module m ports {..} insts {{name cell {pin net ..}} ..}}.
proc fetsize::block::read_verilog {path} {
    set t [::fetsize::read_file $path]
    regsub -all {//[^\n]*} $t "" t
    regsub -all {/\*.*?\*/} $t "" t
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)endmodule} $t -> m ports body]} {
        ::fetsize::fail 0620 "$path: no module"
    }
    set insts {}
    foreach stmt [split $body ";"] {
        set stmt [string trim $stmt]
        if {$stmt eq "" || [regexp {^(input|output|inout|wire)\M} $stmt]} continue
        if {![regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $stmt -> cell name conns]} {
            ::fetsize::fail 0621 "$path: cannot read '$stmt'"
        }
        # nothing but .pin(net) pairs and commas: two statements run
        # together (a lost semicolon) are not one instance
        if {[string trim [regsub -all {\.\w+\s*\(\s*\w+\s*\)|,} $conns ""]] ne ""} {
            ::fetsize::fail 0621 "$path: cannot read '$stmt'"
        }
        set pins {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $conns] {
            dict set pins $pin $net
        }
        lappend insts [list $name $cell $pins]
    }
    return [dict create module $m ports [regexp -all -inline {\w+} $ports] insts $insts]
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

# Bulk and rail pins of a cell tie to the block's rails (the bulks through
# the kit's taps), as the template names them.
proc fetsize::block::supply {pin} {
    return [dict get {VPWR VPWR VPB VPWR VGND VGND VNB VGND} $pin]
}

# The LVS schematic of a block, written from its own netlist (never from the
# layout): the kit's CDL for the kit cells it uses, its devices called by
# their full model names as the extractor names them (the CDL says nfet_01v8
# where Magic says sky130_fd_pr__nfet_01v8), the project's hand CDL, and the
# top subcircuit with the rails as ports.
proc fetsize::block::schematic {c path} {
    set n [read_verilog [lindex [dict get $c SYNTH_NETLIST_FILES] 0]]
    set kit [read_subckts [file join [::fetsize::kit] libs.ref sky130_fd_sc_hd cdl sky130_fd_sc_hd.cdl]]
    set own [dict create]
    foreach cell [dict get $c FE_CELLS] {
        set own [dict merge $own [read_subckts [file join [::fetsize::cell_dir $cell] $cell.cdl]]]
    }
    set out "* LVS schematic of [dict get $n module], from [file tail [lindex [dict get $c SYNTH_NETLIST_FILES] 0]]\n"
    set top ".subckt [dict get $n module] [dict get $n ports] VPWR VGND\n"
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
        set nets {}
        foreach p [dict get $s pins] {
            if {[dict exists $pins $p]} { lappend nets [dict get $pins $p]
            } else { lappend nets [supply $p] }
        }
        append top "X$name $nets $cell\n"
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

# LVS of a merged GDS against the block's netlist: the list of problems
# (empty: match).
proc fetsize::block::lvs {c gds dir} {
    set top [dict get $c DESIGN_NAME]
    set cells [dict get $c FE_CELLS]
    # an earlier run's reports must not be read as this one's
    file delete -force {*}[lmap f [list lvs.out lvs.json $top.lay.spice $top.sch.spice] { file join $dir $f }]
    set lay [extract $gds $top $cells $dir]
    set sch [schematic $c [file join $dir $top.sch.spice]]
    return [::fetsize::signoff::compare $dir $lay $sch $top $cells]
}

# ---- merged GDS, DRC, STA -----------------------------------------------------

# DEF + the cells' GDS -> <rd>/<design>.gds (klayout/block_merge.py).
proc fetsize::block::merge {c rd} {
    set top [dict get $c DESIGN_NAME]
    set out [file join $rd $top.gds]
    set lefs [concat [dict get $c TECH_LEF] [dict get $c SC_LEF] [dict get $c ADDITIONAL_LEFS]]
    set gds [concat [dict get $c GDS_FILES]]
    ::fetsize::klayout::python block_merge.py [dict get $c KLAYOUT_TECH_FILE] \
        [file join $rd $top.def] $top $out --lef {*}$lefs --gds {*}$gds
    return $out
}

# The Liberty files of a corner: the kit's (spec kit_lib, tech/corners.tcl),
# then the project's cells'.
proc fetsize::block::corner_libs {c corner} {
    set kit [dict get [::fetsize::tech corners] $corner kit_lib]
    set libs [list [file join [::fetsize::kit] libs.ref sky130_fd_sc_hd lib $kit]]
    return [concat $libs [dict get $c FE_VIEWS libs $corner]]
}

# OpenSTA on the routed netlist, every corner of STA_CORNERS with its
# SPEF (tcl/openroad/sta.tcl), log in <rd>/sta.log: what sta_log reads from
# it, and how sta ended (ended: "" for status 0).
proc fetsize::block::sta {c rd} {
    variable scripts
    set e [env_args $c]
    foreach corner [dict get $c STA_CORNERS] {
        lappend e FE_LIBS_$corner=[corner_libs $c $corner]
    }
    set log [file join $rd sta.log]
    file delete -force $log
    set cwd [pwd]
    cd $rd
    set rc [catch {exec env {*}$e FE_RUN_DIR=$rd sta -no_init -no_splash -exit [file join $scripts sta.tcl] >$log 2>@1} msg opts]
    cd $cwd
    set r [sta_log [log_text $log]]
    dict set r ended [ended $rc $msg $opts]
    return $r
}

# What sta's output says: {done 0|1 errors {..} warnings {..} slack {corner
# {setup hold}} parasitics {corner {drivers without parasitics}} limits
# {violator lines}}, each as printed; parasitics has a corner only where
# its report was whole, and limits exists only when the output has its
# "FE-STA limits:" section (the gate fails on what is missing).
proc fetsize::block::sta_log {t} {
    set lines [split $t \n]
    set r [dict create done [expr {"FE-STA-DONE" in $lines}] \
        errors [regexp -all -inline -line {^Error.*$} $t] \
        warnings [regexp -all -inline -line {^Warning.*$} $t] slack {} parasitics {}]
    foreach {- corner s h} [regexp -all -inline -line {^FE-STA (\S+) setup (\S+) hold (\S+)$} $t] {
        dict set r slack $corner [list $s $h]
    }
    # report_parasitic_annotation: "Found N unannotated drivers." and
    # "Found N partially unannotated drivers.", each followed by the
    # drivers, one a line with a leading space
    foreach i [lsearch -all -regexp $lines {^FE-STA parasitics \S+:$}] {
        regexp {^FE-STA parasitics (\S+):$} [lindex $lines $i] -> corner
        set found 0
        set bare {}
        foreach l [lrange $lines [expr {$i + 1}] end] {
            if {[regexp {^Found \d+ (?:partially )?unannotated drivers\.$} $l]} { incr found; continue }
            if {[regexp {^ (\S+)$} $l -> d]} { lappend bare $d; continue }
            break
        }
        if {$found == 2} { dict set r parasitics $corner $bare }
    }
    set i [lsearch -exact $lines "FE-STA limits:"]
    set j [lsearch -exact $lines "FE-STA-DONE"]
    if {$i >= 0 && $j > $i} {
        dict set r limits [lsearch -all -inline -regexp [lrange $lines [expr {$i + 1}] [expr {$j - 1}]] {VIOLATED}]
    }
    return $r
}

# The kit's KLayout deck on the merged GDS (fetsize::klayout::drc).
proc fetsize::block::drc {gds top dir} {
    return [::fetsize::klayout::drc $gds $top $dir]
}

# ---- gates ------------------------------------------------------------------
# Each returns the list of what fails (empty: pass), each item "<gate>:
# <reason>" (gates route, util, drc, lvs, sta). A check that could not run
# says "<gate>: did not run: <why>"; it fails like any other.

# Route: place and route finished, no DRT-0073 (the router's pin access,
# which also stops it), a detailed-route DRC report with no violation.
proc fetsize::block::gate_route {p} {
    set out {}
    if {[dict get $p drt0073]} { lappend out "route: [dict get $p drt0073] DRT-0073 (no access point)" }
    if {![dict get $p done]} {
        if {![llength $out]} {
            set why [expr {[llength [dict get $p errors]] ? [dict get $p errors] : [dict get $p tail]}]
            if {[dict get $p ended] ne ""} { lappend why "openroad [dict get $p ended]" }
            lappend out "route: did not run: place and route stopped: [join $why {; }]"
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

# Utilisation: cells without taps over the core (ORFS's meaning), at least
# the config's CORE_UTILIZATION percent.
proc fetsize::block::gate_util {util percent} {
    if {![string is double -strict $util]} {
        return [list "util: did not run: utilisation '$util' is not a number"]
    }
    if {$util < $percent / 100.0 - 1e-9} {
        return [list [format "util: utilisation %.4f below %s%%" $util $percent]]
    }
    return {}
}

proc fetsize::block::gate_drc {d} {
    if {[dict get $d count]} { return [list "drc: [dict get $d count] KLayout DRC errors: [dict get $d rules]"] }
    return {}
}

# LVS: the problems fetsize::block::lvs lists (netgen's verdict, property
# errors, pin matching, the JSON's bad nets and elements), each a failure.
proc fetsize::block::gate_lvs {problems} {
    return [lmap x $problems { string cat "lvs: " $x }]
}

# The rails: the nets the template's supply pins tie to. They carry no
# parasitics in the SPEF (OpenRCX extracts signal nets).
proc fetsize::block::rails {} {
    return [lsort -unique [lmap p {VPWR VPB VGND VNB} { supply $p }]]
}

# Timing: sta ran to its end and exited 0, with no error or warning, no
# limit violated, every driver but the rails' with parasitics at every
# corner, and a setup and hold slack of 0 or more at every corner, each a
# number.
proc fetsize::block::gate_sta {s corners} {
    set out {}
    if {[dict get $s ended] ne ""} { lappend out "sta: did not run: sta [dict get $s ended]" }
    if {![dict get $s done]} { lappend out "sta: did not run: its output has no FE-STA-DONE" }
    if {![dict exists $s limits]} { lappend out "sta: did not run: its output has no 'FE-STA limits:' section" }
    foreach {k what} {errors error warnings warning limits "limit violated"} {
        if {![dict exists $s $k]} continue
        foreach l [dict get $s $k] { lappend out "sta: $what: $l" }
    }
    foreach corner $corners {
        if {![dict exists $s parasitics $corner]} {
            lappend out "sta: did not run: no parasitic annotation report at $corner"
        } else {
            set bare [lmap d [dict get $s parasitics $corner] { if {$d in [rails]} continue; set d }]
            if {[llength $bare]} { lappend out "sta: $corner: [llength $bare] drivers without parasitics: [join $bare {, }]" }
        }
        if {![dict exists $s slack $corner]} { lappend out "sta: did not run: no slack at $corner"; continue }
        foreach kind {setup hold} v [dict get $s slack $corner] {
            if {![string is double -strict $v]} {
                lappend out "sta: did not run: $corner $kind slack '$v' is not a number"
            } elseif {$v < 0} {
                lappend out "sta: $corner: $kind slack $v ns below 0"
            }
        }
    }
    return $out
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

# P&R, merge, DRC, LVS and STA of a block in a fresh run folder. Returns
# (and writes to <run>/result.tcl) {pnr drc lvs sta times fails}; fails
# lists every gate that does not hold (gate_*), a step that failed as its
# gate's "did not run".
proc fetsize::block::flow {block args} {
    set o [::fetsize::parse_args block::flow {-run main} $args]
    set run [dict get $o run]
    dir $block   ;# an unknown block fails before its run folder is made
    set rd [run_dir $block $run]
    file delete -force $rd
    file mkdir $rd
    set times {}
    set t0 [clock milliseconds]
    set c [config $block $run]
    lappend times [list config [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set fails {}
    set r [dict create block $block run $run]
    if {[ran route { pnr $c $rd } p]} {
        dict set r pnr $p
        lappend fails {*}[gate_route $p]
    }
    if {[dict exists $r pnr] && [dict get $r pnr done]} {
        lappend fails {*}[gate_util [dict get $r pnr util_logic] [dict get $c CORE_UTILIZATION]]
        set top [dict get $c DESIGN_NAME]
        if {[ran merge { merge $c $rd } gds]} {
            if {[ran drc { drc $gds $top [file join $rd drc] } d]} {
                dict set r drc $d
                lappend fails {*}[gate_drc $d]
            }
            if {[ran lvs { lvs $c $gds [file join $rd lvs] } l]} {
                dict set r lvs $l
                lappend fails {*}[gate_lvs $l]
            }
        }
        if {[ran sta { sta $c $rd } s]} {
            dict set r sta $s
            lappend fails {*}[gate_sta $s [dict get $c STA_CORNERS]]
        }
    }
    dict set r times $times
    dict set r fails $fails
    ::fetsize::write_file [file join $rd result.tcl] "$r\n"
    return $r
}

# The inputs a block's result depends on: its folder, the scripts, and the
# sources and views of its cells.
proc fetsize::block::inputs {block} {
    set root $::fetsize::root
    set files [glob -nocomplain [file join [dir $block] *]]
    lappend files {*}[glob [file join $root tcl *.tcl]] {*}[glob [file join $root tcl openroad *.tcl]]
    lappend files {*}[glob -nocomplain [file join $root klayout block_*.py]] {*}[glob [file join $root tech *.tcl]]
    set c [make_vars [list [file join [dir $block] config.mk]] [dict create BLOCK_DIR [dir $block] FE_ROOT $root]]
    foreach cell [dict get $c FE_CELLS] {
        lappend files {*}[glob -nocomplain [file join [::fetsize::cell_dir $cell] *]]
    }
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
        lappend lines [format "utilisation %.1f%% (cells; %.1f%% with taps), core %s x %s um, %s rows" \
            [expr {100 * [dict get $p util_logic]}] [expr {100 * [dict get $p util]}] \
            [dict get $p core_w] [dict get $p core_h] [dict get $p core_rows]]
    }
    lappend lines "route: [dict get $p drt0073] DRT-0073, [dict get $p route_drc] DRC violations"
    if {[dict exists $r drc]} { lappend lines "KLayout DRC (feol beol): [dict get $r drc count] errors [dict get $r drc rules]" }
    if {[dict exists $r lvs]} {
        lappend lines "LVS: [expr {[llength [dict get $r lvs]] ? [join [dict get $r lvs] {; }] : {Circuits match uniquely}}]"
    }
    if {[dict exists $r sta]} {
        dict for {corner s} [dict get $r sta slack] {
            lappend lines "sta $corner: setup slack [lindex $s 0] ns, hold slack [lindex $s 1] ns"
        }
    }
    lappend lines "times (s): [dict get $r times]"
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

# ---- the spec compare ---------------------------------------------------------

# What an SDC sets, read by running it in a safe interpreter whose SDC
# commands only record: {clock_name period uncertainty input_delay
# output_delay driving_cell load derate_early derate_late max_transition
# max_fanout}.
proc fetsize::block::sdc_values {path} {
    set i [interp create -safe]
    foreach q {get_pins get_ports get_clocks all_inputs all_outputs current_design} {
        interp alias $i $q {} list $q
    }
    foreach cmd {create_clock set_clock_uncertainty set_input_delay set_output_delay
                 set_driving_cell set_load set_timing_derate set_max_transition set_max_fanout} {
        interp alias $i $cmd {} ::fetsize::block::sdc_record $i $cmd
    }
    $i eval {set ::fe_sdc {}}
    if {[catch {$i eval [::fetsize::read_file $path]} msg]} {
        interp delete $i
        ::fetsize::fail 0640 "$path: $msg"
    }
    set v [$i eval {set ::fe_sdc}]
    interp delete $i
    return $v
}

proc fetsize::block::sdc_record {i cmd args} {
    set opt {}
    set pos {}
    for {set k 0} {$k < [llength $args]} {incr k} {
        set a [lindex $args $k]
        if {$a in {-name -period -clock -lib_cell -pin -waveform}} {
            dict set opt $a [lindex $args [incr k]]
        } elseif {[string match -* $a] && ![string is double -strict $a]} {
            dict set opt $a 1
        } else { lappend pos $a }
    }
    set v [$i eval {set ::fe_sdc}]
    switch -- $cmd {
        create_clock { dict set v clock_name [dict get $opt -name]; dict set v period [dict get $opt -period] }
        set_clock_uncertainty { dict set v uncertainty [lindex $pos 0] }
        set_input_delay  { dict set v input_delay [lindex $pos 0] }
        set_output_delay { dict set v output_delay [lindex $pos 0] }
        set_driving_cell { dict set v driving_cell [dict get $opt -lib_cell] }
        set_load { dict set v load [lindex $pos 0] }
        set_timing_derate {
            foreach e {early late} { if {[dict exists $opt -$e]} { dict set v derate_$e [lindex $pos 0] } }
        }
        set_max_transition { dict set v max_transition [lindex $pos 0] }
        set_max_fanout { dict set v max_fanout [lindex $pos 0] }
    }
    $i eval [list set ::fe_sdc $v]
}

proc fetsize::block::same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}]
    }
    return [expr {$a eq $b}]
}

# Every difference between a block's set-up and the spec (spec: the parsed
# spec.yaml; sdc: sdc_values; cfg: the block's config.mk as make_vars reads
# it; corners: tech/corners.tcl). Empty: all agree.
proc fetsize::block::spec_diffs {spec sdc cfg corners} {
    set d {}
    set s [dict get $spec sdc]
    set want [dict create clock_name [dict get $s clock name] period [dict get $s clock period] \
        uncertainty [dict get $s clock uncertainty] driving_cell [dict get $s driving_cell] \
        load [dict get $s load] derate_early [dict get $s derate early] \
        derate_late [dict get $s derate late] max_transition [dict get $s max_transition] \
        max_fanout [dict get $s max_fanout]]
    foreach k {input output} {
        set f [dict get $s ${k}_delay_fraction]
        dict set want ${k}_delay [expr {$f * [dict get $s clock period]}]
    }
    dict for {k v} $want {
        set got [expr {[dict exists $sdc $k] ? [dict get $sdc $k] : "(not set)"}]
        if {![same $got $v]} { lappend d "SDC $k: $got, spec $v" }
    }
    dict for {b bs} [dict get $spec blocks] {
        set u [expr {[dict get $cfg CORE_UTILIZATION] / 100.0}]
        if {![same $u [dict get $bs utilisation]]} {
            lappend d "config CORE_UTILIZATION [dict get $cfg CORE_UTILIZATION]%, spec $b utilisation [dict get $bs utilisation]"
        }
        if {[dict get $cfg PLATFORM] ne [dict get $bs platform]} {
            lappend d "config PLATFORM [dict get $cfg PLATFORM], spec $b platform [dict get $bs platform]"
        }
    }
    if {[dict get $cfg PLATFORM] ne [dict get $spec kit platform]} {
        lappend d "config PLATFORM [dict get $cfg PLATFORM], spec kit platform [dict get $spec kit platform]"
    }
    # corner -> RC pairs: Magic's extract style, and the OpenRCX rules file
    # the flow reads (spec rc_rules with the corner's rcx in the braces)
    set pattern [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [dict get $spec rc_rules]]
    dict for {corner sc} [dict get $spec corners] {
        if {![dict exists $corners $corner]} { lappend d "corner $corner missing from tech/corners.tcl"; continue }
        set got [dict get $corners $corner magic_ext]
        if {$got ne [dict get $sc magic_ext]} { lappend d "corner $corner magic_ext: $got, spec [dict get $sc magic_ext]" }
        set w [regsub {\{[^\}]*\}} $pattern [dict get $sc rcx]]
        set got [rcx_rules $cfg $corners $corner]
        if {$got ne $w} { lappend d "corner $corner OpenRCX rules: $got, spec $w" }
    }
    return $d
}
