# Kit references: the figures of circuits built of the kit's own cells that
# a datasheet sets beside a cell (a trim cell's ring with its stage built
# of kit cells; a TDC bin's line of kit-built bins and the kit flop's tau).
# They change only when the kit (or the bench) does, so they are simulated
# by `make kitref CELL=<cell>` (tclsh tcl/main.tcl kitref -cell <cell>)
# into a short committed report, cells/<cell>/<cell>.kitref.md, which
# names its run (command, date, commit, kit version) and ends with its
# figures as one Tcl dict. The views read them from there; CI re-simulates
# a fixed list of the report's points (kitref::points, check) and compares
# them, and checks every figure of the report against the points it states.
#
#   ring     {corner {period {ns per code} lsb ns dnl {LSB} margin LSB
#            energy pJ}}: the ring bench (tcl/codes.tcl) of the kit stage
#   density  {corner {rise figures fall figures}}: the code-density bench
#            (tcl/density.tcl) of the kit bin at both START edges
#   tau      {corner {..tau::measure..}}: tcl/tau.tcl on the kit bin

namespace eval fetsize::kitref {}

proc fetsize::kitref::path {cell} {
    file join [::fetsize::cell_dir $cell] $cell.kitref.md
}

# What a cell's report holds: ring (a cell with the ring bench and a
# kit_stage), density and tau (a cell with `ff`: a TDC bin).
proc fetsize::kitref::kinds {cell} {
    set info [::fetsize::char::cell $cell]
    set out {}
    if {[::fetsize::codes::has_ring $cell] && [dict exists $info kit_stage]} { lappend out ring }
    if {[dict exists $info ff]} { lappend out density tau }
    return $out
}

# ---------------------------------------------------------------- simulate

# The kit ring of a trim cell at the corners: {corner datasheet figures}.
proc fetsize::kitref::sim_ring {cell corners {codes ""}} {
    set s [::fetsize::codes::settings $cell]
    set info [::fetsize::char::cell $cell]
    set nets {}
    foreach corner $corners {
        set st [::fetsize::views::kit::stage $cell $corner $info]
        set sub [dict get $st subckt]
        lappend nets $corner [dict create $sub [dict get $st path] \
                                  start [::fetsize::codes::start_netlist [dict get $s start] $corner]]
    }
    set ks [dict merge $s [dict create tstep [dict get $s kit_tstep] tstop0 [dict get $s kit_tstop0]]]
    if {$codes eq ""} {
        return [::fetsize::codes::datasheet_figs [::fetsize::codes::sessions $sub $nets $ks \
                                                     [::fetsize::run_dir $cell kitref_ring]]]
    }
    return [::fetsize::codes::periods_at $sub $nets $ks $codes [::fetsize::run_dir $cell kitref_ring_points]]
}

# The kit bin's code density at the corners: {corner figures}. A kit flop
# whose CLK->Q is not shorter than the bench's Q read is a numbered error
# (its sweep could never reach the last code), not a row left out.
proc fetsize::kitref::sim_density {cell corners} {
    set out {}
    set nets {}
    foreach corner $corners {
        set why [::fetsize::views::q_read_short [::fetsize::views::lib::kit_cell \
                     [::fetsize::views::kit::lib $corner] [::fetsize::views::kit_flop]] $corner]
        if {$why ne ""} { ::fetsize::fail 0853 "the kit bin of $cell at $corner: the code-density bench cannot read its flop: $why" }
        lappend nets $corner [dict get [::fetsize::views::kit::bin $cell $corner] path]
    }
    if {[llength $nets]} {
        dict for {corner f} [::fetsize::density::run ${cell}_kit $nets \
                                 -rundir [::fetsize::run_dir $cell kitref_density]] {
            # no seconds: a committed figure that changes every run
            dict set out $corner [dict remove $f cached seconds]
        }
    }
    return [dict create {*}[concat {*}[lmap c $corners { list $c [dict get $out $c] }]]]
}

# The whole report's figures, every kind of the cell at the phase-1 corners.
proc fetsize::kitref::simulate {cell} {
    set corners [::fetsize::corners 1]
    set out {}
    foreach k [kinds $cell] {
        switch -- $k {
            ring    { dict set out ring [sim_ring $cell $corners] }
            density { dict set out density [sim_density $cell $corners] }
            tau     { dict set out tau [::fetsize::tau::figures $cell kit $corners] }
        }
    }
    return $out
}

# ---------------------------------------------------------------- report

# The kit's version as its build states it (open_pdks and the standard
# cells' commit), for the report's header.
proc fetsize::kitref::kit_version {} {
    set f [file join [::fetsize::kit] .config nodeinfo.json]
    if {[catch {::fetsize::read_file $f} t]} { return "sky130A (no .config/nodeinfo.json)" }
    set v ?
    set sc ?
    regexp {"open_pdks":\s*"([0-9.]+)"} $t -> v
    regexp {"sky130_fd_sc_hd":\s*"([0-9a-f]{7})} $t -> sc
    return "sky130A, open_pdks $v, sky130_fd_sc_hd $sc"
}

proc fetsize::kitref::commit {} {
    if {[catch {exec git -C $::fetsize::root rev-parse --short HEAD} c]} { return "(no git)" }
    if {![catch {exec git -C $::fetsize::root status --porcelain} st] && $st ne ""} { append c " with local changes" }
    return $c
}

# The report's text from its figures (and the run's line).
proc fetsize::kitref::text {cell figs run} {
    set info [::fetsize::char::cell $cell]
    set L [list "# $cell: kit reference" ""]
    lappend L "Figures of circuits built of the kit's own cells, each extracted R+C by Magic from the kit's\
        layout, in the benches this cell is measured in: what its datasheet sets beside it. They change only\
        when the kit or the bench does, so they are simulated here once and read by the views. CI re-simulates\
        the points listed below and compares them with this report (tests/02_cells/47_kitref.tcl)." "" \
        "Made by `make kitref CELL=$cell` (`tclsh tcl/main.tcl kitref -cell $cell`): $run." ""
    if {[dict exists $figs ring]} {
        set st [join [lmap {k m} [dict get $info kit_stage] {string map {sky130_fd_sc_hd__ {}} $k}] " + "]
        set cs [dict keys [dict get $figs ring]]
        lappend L "## Ring of kit-built stages" "" \
            "The ring bench (tcl/codes.tcl, tech/codes.tcl kit_tstep, kit_tstop0) with the cell's stage built of\
             $st. Re-simulated in CI: codes [join [points $cell ring] {, }]." "" \
            "| code | [join [lmap c $cs {string cat "period $c ns"}] { | }] |" "|[string repeat { --- |} [expr {1 + [llength $cs]}]]"
        set n [llength [dict get $figs ring [lindex $cs 0] period]]
        for {set k 0} {$k < $n} {incr k} {
            lappend L "| $k | [join [lmap c $cs {format %.4f [lindex [dict get $figs ring $c period] $k]}] { | }] |"
        }
        foreach {label key fmt} {"LSB ns" lsb %.4f "margin LSB" margin %.3f "energy per period pJ" energy %.4f} {
            lappend L "| $label | [join [lmap c $cs {format $fmt [dict get $figs ring $c $key]}] { | }] |"
        }
        lappend L ""
    }
    if {[dict exists $figs density]} {
        lappend L "## Code density of a line of kit-built bins" "" \
            "The code-density bench (tcl/density.tcl) on the kit bin ([join [lmap {k m} [::fetsize::tau::data kit_bin] {string map {sky130_fd_sc_hd__ {}} $k}] { + }]).\
             Both START edges (named as driven into the bin before the line, which inverts them), each code edge bisected after the sweep. Re-simulated in CI: the first interval of each code at each edge, [join [lmap {c x} [dict get $figs density] {string cat $c " " [expr {[llength [edge_runs $x]] / 2}] " runs"}] {, }]." "" \
            "| corner | START | LSB ps | code widths ps | DNL LSB | INL LSB | worst DNL LSB | worst INL LSB | runs |" "|[string repeat { --- |} 9]"
        dict for {c cf} [dict get $figs density] {
            foreach e [::fetsize::density::edges] {
                set f [dict get $cf $e]
                lappend L [format "| %s | %s | %.2f | %s | %s | %s | %.3f | %.3f | %d |" $c [::fetsize::density::edge_name $e] [expr {[dict get $f lsb] * 1e12}] \
                    [join [lmap w [dict get $f widths] {format %.2f [expr {$w * 1e12}]}] " "] \
                    [join [lmap d [dict get $f dnl] {format %+.3f $d}] " "] [join [lmap d [dict get $f inl] {format %+.3f $d}] " "] \
                    [dict get $f worst_dnl] [dict get $f worst_inl] [dict get $f runs]]
            }
        }
        lappend L ""
    }
    if {[dict exists $figs tau]} {
        lappend L "## Metastability of the kit flop" "" \
            "tcl/tau.tcl on the kit bin. Re-simulated in CI: CLK->Q at [join [dict get [points $cell tau] offsets] { and }] s past\
             each edge's balance point." "" \
            "| corner | tau ps D rise / fall | balance point s0 ps rise / fall | runs |" "| --- | --- | --- | --- |"
        dict for {c r} [dict get $figs tau] {
            set es [::fetsize::tau::data edges]
            lappend L "| $c | [join [lmap e $es {format %.2f [expr {[dict get $r $e tau] * 1e12}]}] { / }] |\
                [join [lmap e $es {format %.4f [expr {[dict get $r $e s0] * 1e12}]}] { / }] | [dict get $r runs] |"
        }
        lappend L ""
    }
    lappend L "## Figures" "" "Read by the views and the tests; written with the tables above, do not edit." "" \
        "```tcl" [list figures $figs] "```"
    return "[join $L \n]\n"
}

# Simulate and write the report; returns its path.
proc fetsize::kitref::write {cell} {
    set kinds [kinds $cell]
    if {![llength $kinds]} {
        ::fetsize::fail 0860 "$cell: nothing of the kit to set beside it (no ring bench with a kit_stage, no ff)"
    }
    set t0 [clock seconds]
    set figs [simulate $cell]
    set ng ngspice
    regexp {ngspice-\S+} [exec ngspice -v] ng
    set run "[clock format $t0 -format {%Y-%m-%d} -gmt 1], commit [commit], [kit_version], $ng;\
        the phase-1 corners [join [::fetsize::corners 1] {, }], [expr {[clock seconds] - $t0}] s"
    set f [path $cell]
    ::fetsize::write_file $f [text $cell $figs $run]
    return $f
}

# The figures of a report's text; a report without them, or with a block
# that does not read, is an error that names the file.
proc fetsize::kitref::parse {text what} {
    if {![regexp {```tcl\n(figures .*)\n```} $text -> block]
        || [catch {dict get [lrange $block 0 1] figures} figs] || [llength $block] != 2} {
        ::fetsize::fail 0861 "kit reference $what: no figures block (regenerate it: make kitref)"
    }
    return $figs
}

# The committed figures of a cell, every kind its report must hold.
proc fetsize::kitref::read {cell} {
    set f [path $cell]
    if {![file exists $f]} {
        ::fetsize::fail 0862 "$cell: no kit reference [file tail $f] (make kitref CELL=$cell)"
    }
    set figs [parse [::fetsize::read_file $f] [file tail $f]]
    foreach k [kinds $cell] {
        if {![dict exists $figs $k]} { ::fetsize::fail 0863 "$cell: [file tail $f] holds no $k figures (make kitref CELL=$cell)" }
        foreach c [::fetsize::corners 1] {
            if {![dict exists $figs $k $c]} { ::fetsize::fail 0863 "$cell: [file tail $f] holds no $k figures at $c (make kitref CELL=$cell)" }
        }
    }
    return $figs
}

proc fetsize::kitref::figures {cell kind} { dict get [read $cell] $kind }

namespace eval fetsize::cmd {}

proc fetsize::cmd::kitref {args} {
    set o [::fetsize::parse_args kitref {-cell !required} $args]
    set cell [dict get $o cell]
    # a cell with nothing of the kit beside it is refused before anything runs
    if {![llength [::fetsize::kitref::kinds $cell]]} {
        ::fetsize::fail 0860 "$cell: nothing of the kit to set beside it (no ring bench with a kit_stage, no ff)"
    }
    set t0 [clock milliseconds]
    set f [::fetsize::kitref::write $cell]
    puts "kitref $cell ([format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s): $f"
}
