# Code-to-period bench of a trim cell: a ring of the start gate (its enable
# pins step to their `hold` level after the start edge; its A from the last
# stage) and N trim stages, every stage at the same code, each cell from its
# R+C extracted netlist at the corner. One ngspice session per corner runs
# every code: the code sources are altered between transients, one `tran`
# each with a bounded step; the period is read over whole cycles after the
# ring has settled, and the trim stages' supply charge over the same cycles
# gives the energy per transition of a stage. Settings: tech/codes.tcl
# under the cell's `bench` entry. It is the bench kind `ring` (the
# interface: tcl/score.tcl); a deck may hold several candidates' rings,
# each with its own supplies and nodes, the code sources shared, each
# transient run until the slowest ring's periods are in (a shared step
# bounded at tstep: the periods as alone within 2e-5).
#
# Figures per corner: the period of each code, LSB = (P0 - Plast) / (n - 1),
# the DNL of each step in LSB (step / LSB - 1), the monotonic margin
# (smallest step / LSB), the energy per transition of a trim stage and the
# whole ring's energy per period (each the mean over codes).

namespace eval fetsize::codes {
    variable cache 1   ;# reuse a ring run's figures (sessions below); 0: always simulate
}

proc fetsize::codes::data {args} { dict get [::fetsize::tech codes] {*}$args }

# The ring settings of a cell: tech/codes.tcl under its own `bench` entry.
proc fetsize::codes::settings {cell} {
    ::fetsize::extract::load_cell $cell
    set b [dict get [set ::${cell}::cell] bench]
    if {[::fetsize::score::kind $b] ne "ring"} {
        ::fetsize::fail 0480 "$cell: its bench is [::fetsize::score::kind $b], not a ring"
    }
    set s [dict merge [::fetsize::tech codes] $b]
    if {![string is true -strict [dict get $s same_code]]} {
        ::fetsize::fail 0481 "$cell: the ring bench drives every stage from the same code (same_code true)"
    }
    if {[dict get $s stages] % 2} {
        ::fetsize::fail 0484 "$cell: [dict get $s stages] inverting stages and the start gate make an even ring, which does not oscillate"
    }
    if {[dict get $s monotonic] ne "strict"} {
        ::fetsize::fail 0485 "$cell: monotonic '[dict get $s monotonic]' is not known (strict)"
    }
    return $s
}

# ---- figures and the gate, on a list of periods (any unit) -----------------

# Steps P(k) - P(k+1): positive while the period falls as the code grows.
proc fetsize::codes::steps {periods} {
    set out {}
    foreach a [lrange $periods 0 end-1] b [lrange $periods 1 end] { lappend out [expr {$a - $b}] }
    return $out
}

proc fetsize::codes::lsb {periods} {
    expr {([lindex $periods 0] - [lindex $periods end]) / double([llength $periods] - 1)}
}

# DNL of each step in LSB; empty when the LSB is not positive.
proc fetsize::codes::dnl {periods} {
    set q [lsb $periods]
    if {$q <= 0} { return {} }
    return [lmap s [steps $periods] { expr {$s / $q - 1} }]
}

proc fetsize::codes::worst_dnl {periods} {
    set d [dnl $periods]
    if {![llength $d]} { return Inf }
    return [tcl::mathfunc::max {*}[lmap x $d { expr {abs($x)} }]]
}

# Smallest step in LSB (> 0 when strictly monotonic).
proc fetsize::codes::margin {periods} {
    set q [lsb $periods]
    set m [tcl::mathfunc::min {*}[steps $periods]]
    if {$q <= 0} { return [expr {$m > 0 ? "Inf" : "-Inf"}] }
    return [expr {$m / $q}]
}

# The steps that break strict monotonicity (each must be > 0), as sentences.
proc fetsize::codes::monotonic_fails {periods} {
    set out {}
    set k 0
    foreach s [steps $periods] {
        if {!($s > 0)} { lappend out "code $k -> [expr {$k + 1}]: step [format %.4g $s] is not > 0 (not strictly monotonic)" }
        incr k
    }
    return $out
}

# The steps whose |DNL| exceeds the limit, compared as |step - LSB| >
# limit x LSB (no division: a step exactly at the limit stays inside).
proc fetsize::codes::dnl_fails {periods limit} {
    set q [lsb $periods]
    if {$q <= 0} { return [list "LSB $q is not positive"] }
    set out {}
    set k 0
    foreach s [steps $periods] {
        if {abs($s - $q) > $limit * $q} {
            lappend out "code $k -> [expr {$k + 1}]: DNL [format %.4f [expr {$s / $q - 1}]] LSB exceeds $limit"
        }
        incr k
    }
    return $out
}

# The gate: strictly monotonic and every |DNL| within dnl_lsb_max.
proc fetsize::codes::gate {periods {limit ""}} {
    if {$limit eq ""} { set limit [data dnl_lsb_max] }
    return [concat [monotonic_fails $periods] [dnl_fails $periods $limit]]
}

# ---- the ring -------------------------------------------------------------
# A deck holds one ring per candidate (prefix p, "" alone): the start
# edge's and the code bits' sources are shared (ideal sources: sharing
# couples nothing), each ring has its own supplies, start gate and nodes.

# Cards once per deck: the start gate's netlist (start_nl, "" when the
# caller includes it) and the shared sources. s: the settings; bit i
# drives pin [lindex bits i] of every stage.
proc fetsize::codes::ring_shared {s vdd start_nl} {
    set start [dict get $s start]
    ::fetsize::extract::load_cell $start
    set sb [dict get [set ::${start}::cell] bench]
    set t0 [dict get $s t_start]
    set t1 [expr {$t0 + [dict get $s edge]}]
    # KLU: a ring of R+C stages solves about a third faster than with the
    # default solver, its periods the same to 0.0001 ps (trim ring, tt)
    set ckt [list ".options noinit klu"]
    if {$start_nl ne ""} { lappend ckt ".include $start_nl" }
    # the start edge: each held pin of the start gate steps to its level
    dict for {p v} [dict get $sb hold] {
        set a [expr {$v ? 0 : $vdd}]
        set b [expr {$v ? $vdd : 0}]
        lappend ckt "VS_$p s_$p 0 PWL(0 $a $t0 $a $t1 $b)"
    }
    set i 0
    foreach pin [dict get $s bits] { lappend ckt "VB$i b$i 0 0"; incr i }
    return [join $ckt \n]
}

# One ring: its supplies (V${p}DD the start gate's, V${p}TRIM the
# stages'), the start gate and the stages of subcircuit sub (netlist nl).
proc fetsize::codes::ring_cards {s sub nl start_nl vdd p} {
    set start [dict get $s start]
    ::fetsize::extract::load_cell $start
    set sb [dict get [set ::${start}::cell] bench]
    set n [dict get $s stages]
    set ckt [list "V${p}DD ${p}vdd 0 $vdd" "V${p}TRIM ${p}vtrim 0 $vdd"]
    set map [dict create [dict get $sb in] ${p}r$n [dict get $sb out] ${p}r0]
    dict for {pin v} [dict get $sb hold] { dict set map $pin s_$pin }
    lappend ckt [::fetsize::score::inst X${p}S $start [::fetsize::score::pins $start_nl $start] $map ${p}vdd]
    set order [::fetsize::score::pins $nl $sub]
    for {set k 1} {$k <= $n} {incr k} {
        set map [dict create [dict get $s in] ${p}r[expr {$k - 1}] [dict get $s out] ${p}r$k]
        set i 0
        foreach pin [dict get $s bits] { dict set map $pin b$i; incr i }
        lappend ckt [::fetsize::score::inst X${p}$k $sub $order $map ${p}vtrim]
    }
    if {[dict get $s wire_cap] > 0} {
        for {set k 0} {$k <= $n} {incr k} { lappend ckt "CW${p}$k ${p}r$k 0 [dict get $s wire_cap]" }
    }
    return [join $ckt \n]
}

# Control lines: every code (or the codes listed), one transient each,
# shared by the rings of prefixes ps; FSR ${p}p<k> (s), ${p}e<k> (J per
# transition of a trim stage), ${p}r<k> (J per period of the whole ring,
# every supply). The first code listed must be the slowest: it runs from
# tstop0, twice as long until every ring's periods are in; every later
# code for the slowest ring's span.
proc fetsize::codes::ring_control {s vdd nbits ps {codes ""}} {
    if {$codes eq ""} { for {set k 0} {$k < (1 << $nbits)} {incr k} { lappend codes $k } }
    set n [dict get $s stages]
    set S [dict get $s settle]
    set M [dict get $s measure]
    set h [expr {$vdd / 2.0}]
    set dt [dict get $s tstep]
    set L [list "save [join [lmap p $ps { list ${p}r0 v${p}trim#branch v${p}dd#branch }]]"]
    foreach k $codes {
        for {set i 0} {$i < $nbits} {incr i} {
            lappend L "alter vb$i dc = [expr {($k >> $i) & 1 ? $vdd : 0}]"
        }
        set meas {}
        foreach p $ps {
            lappend meas "let ${p}tb$k = 0" \
                "meas tran ${p}ta$k when v(${p}r0)=$h rise=[expr {$S + 1}]" \
                "meas tran ${p}tb$k when v(${p}r0)=$h rise=[expr {$S + $M + 1}]"
        }
        set first [expr {$k == [lindex $codes 0]}]
        if {$first} {
            # a failed measure leaves its tb at 0
            lappend L "let tfirst = [dict get $s tstop0]" "let pend = 1" "let tries = 0" \
                "while pend > 0" "tran $dt \$&tfirst 0 $dt" {*}$meas "let pend = 0"
            foreach p $ps { lappend L "if ${p}tb$k = 0" "let pend = 1" "end" }
            lappend L "let tfirst = tfirst * 2" "let tries = tries + 1" \
                "if tries >= [dict get $s tstop_tries]" "break" "end" "end"
        } else {
            lappend L "tran $dt \$tst 0 $dt" {*}$meas
        }
        foreach p $ps {
            lappend L "meas tran ${p}q$k integ i(v${p}trim) from=\$&${p}ta$k to=\$&${p}tb$k" \
                "meas tran ${p}qs$k integ i(v${p}dd) from=\$&${p}ta$k to=\$&${p}tb$k" \
                "let ${p}p$k = (${p}tb$k - ${p}ta$k) / $M" \
                "let ${p}e$k = -${p}q$k * $vdd / (2 * $M * $n)" \
                "let ${p}er$k = -(${p}q$k + ${p}qs$k) * $vdd / $M"
        }
        if {$first} {
            # the slowest ring sets the later spans; a shell variable
            # outlives `destroy all`
            lappend L "let pmax = 0"
            foreach p $ps { lappend L "if ${p}p$k > pmax" "let pmax = ${p}p$k" "end" }
            lappend L "let tst = [dict get $s t_start] + [expr {$S + $M + 1}] * pmax * [dict get $s tstop_margin]" \
                "set tst = \$&tst"
        }
        foreach p $ps {
            lappend L "if ${p}tb$k > 0" "echo FSR ${p}p$k \$&${p}p$k" "echo FSR ${p}e$k \$&${p}e$k" \
                "echo FSR ${p}r$k \$&${p}er$k" "end"
        }
        lappend L "destroy all"
    }
    return [join $L \n]
}

# The figures of one ring at one corner from its session's FSR dict
# (prefix p).
proc fetsize::codes::ring_figures {res nbits s {p ""}} {
    set res [::fetsize::score::strip $res $p]
    set per {}
    set e {}
    set r {}
    for {set k 0} {$k < (1 << $nbits)} {incr k} {
        foreach q {p e r} {
            if {![dict exists $res $q$k]} {
                ::fetsize::fail 0482 "ring bench: code $k not measured: fewer than [expr {[dict get $s settle] + [dict get $s measure] + 1}] rises of the ring node within the transient (raise tstop0 in tech/codes.tcl) or no oscillation; see the ring log"
            }
        }
        lappend per [dict get $res p$k]
        lappend e [dict get $res e$k]
        lappend r [dict get $res r$k]
    }
    return [dict create periods $per energies $e lsb [lsb $per] dnl [dnl $per] \
                worst_dnl [worst_dnl $per] margin [margin $per] e [mean $e] \
                ring_energies $r ring_e [mean $r] \
                monotonic [expr {![llength [monotonic_fails $per]]}]]
}

# ---- the bench kind `ring` (tcl/score.tcl states the interface) -----------

# The candidate's R+C netlist, compared with its layout (FE-0492).
proc fetsize::codes::prepare {cell dir corner} {
    set nl [::fetsize::extract::rc $cell $dir $corner]
    return [::fetsize::netlist::verify $cell $nl $dir]
}

proc fetsize::codes::shared {cell corner} {
    set s [settings $cell]
    return [ring_shared $s [::fetsize::spice::corner $corner vdd] [start_netlist [dict get $s start] $corner]]
}

proc fetsize::codes::cards {cell sub netlist corner p} {
    set s [settings $cell]
    return [ring_cards $s $sub $netlist [start_netlist [dict get $s start] $corner] \
                [::fetsize::spice::corner $corner vdd] $p]
}

proc fetsize::codes::control {cell corner ps} {
    set s [settings $cell]
    return [ring_control $s [::fetsize::spice::corner $corner vdd] [llength [dict get $s bits]] $ps]
}

proc fetsize::codes::figures {cell res p} {
    set s [settings $cell]
    return [ring_figures $res [llength [dict get $s bits]] $s $p]
}

# A candidate alone: the cached bench below.
proc fetsize::codes::alone {cell dir} {
    return [bench $cell -dir $dir -rundir [file join $dir ring]]
}

# Rejected: a ring that is not strictly monotonic at a phase-1 corner (spec
# codes.monotonic).
proc fetsize::codes::reject {cell figs} {
    set out {}
    dict for {corner f} $figs {
        set bad [monotonic_fails [dict get $f periods]]
        if {[llength $bad]} { lappend out "not strictly monotonic at $corner ([lindex $bad 0])" }
    }
    return $out
}

# The score: the delay step first, then energy and area (tech/tune.tcl
# `ring`):
#   w_dnl * worst-corner |DNL| + w_lsb * |ln(LSB / lsb_target)|
#   + w_energy * mean over corners of ln(E / 1 fJ) + w_area * ln(area / 1 um2)
# with the LSB at lsb_corner.
proc fetsize::codes::value {cell figs area} {
    set w [dict get [::fetsize::tech tune] ring]
    set dnl [tcl::mathfunc::max {*}[lmap {c f} $figs { dict get $f worst_dnl }]]
    set lsb [expr {[dict get $figs [dict get $w lsb_corner] lsb] * 1e12}]
    if {$lsb <= 0 || $dnl eq "Inf"} { return Inf }
    set le 0.0
    dict for {c f} $figs { set le [expr {$le + log([dict get $f e] * 1e15)}] }
    set le [expr {$le / [dict size $figs]}]
    return [expr {[dict get $w w_dnl] * $dnl
                  + [dict get $w w_lsb] * abs(log($lsb / [::fetsize::score::lsb_target $cell]))
                  + [dict get $w w_energy] * $le + [dict get $w w_area] * log($area)}]
}

proc fetsize::codes::mean {xs} {
    expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$xs]] / [llength $xs]}
}

# The ring at several corners, each corner's session started at once (one
# core each): nets {corner {cell path start path}}. Returns {corner figures}
# with each corner's wall seconds. Netlists are taken as given: `bench`
# checks them first. A corner whose netlists, settings and bench code are
# unchanged since a run reuses that run's figures (build/ring_cache/).
proc fetsize::codes::sessions {cell nets s dir} {
    set bits [dict get $s bits]
    set jobs {}
    set out [dict create]
    foreach {corner nl} $nets {
        set key [key $cell $nl $s $corner]
        if {$::fetsize::codes::cache && ![::fetsize::cache_claim $key]} {
            dict set out $corner [dict merge [::fetsize::read_file $key] {seconds cached}]
            continue
        }
        set vdd [::fetsize::spice::corner $corner vdd]
        set start_nl [dict get $nl start]
        set ckt [list ".include [dict get $nl $cell]" \
                     [ring_shared $s $vdd [expr {$start_nl eq [dict get $nl $cell] ? "" : $start_nl}]] \
                     [ring_cards $s $cell [dict get $nl $cell] $start_nl $vdd ""]]
        lappend jobs $corner $key [list [file join $dir $corner] $corner [join $ckt \n] \
                                       [ring_control $s $vdd [llength $bits] {""}] ring_$corner]
    }
    set t0 [clock seconds]
    try {
        set hs [lmap {corner key j} $jobs { ::fetsize::spice::launch {*}$j }]
        foreach h $hs {corner key j} $jobs {
            set f [ring_figures [::fetsize::spice::collect $h] [llength $bits] $s]
            ::fetsize::write_file $key "$f\n"
            set log [file join [dict get $h dir] ring_$corner.log]
            dict set f seconds [expr {[file mtime $log] - $t0}]
            dict set out $corner $f
        }
    } finally {
        foreach {corner key j} $jobs { ::fetsize::cache_release $key }
    }
    return [dict create {*}[concat {*}[lmap {corner nl} $nets { list $corner [dict get $out $corner] }]]]
}

# The periods (s) of the listed codes only, the first the slowest (a kit
# reference's fixed points, tcl/views/kitref.tcl): nets and settings as
# for sessions, a session per corner at once, never cached. Returns
# {corner {code period ...}}.
proc fetsize::codes::periods_at {sub nets s codes dir} {
    set bits [dict get $s bits]
    set hs {}
    foreach {corner nl} $nets {
        set vdd [::fetsize::spice::corner $corner vdd]
        set start_nl [dict get $nl start]
        set ckt [list ".include [dict get $nl $sub]" [ring_shared $s $vdd $start_nl] \
                     [ring_cards $s $sub [dict get $nl $sub] $start_nl $vdd ""]]
        lappend hs $corner [::fetsize::spice::launch [file join $dir $corner] $corner [join $ckt \n] \
                                [ring_control $s $vdd [llength $bits] {""} $codes] ring_$corner]
    }
    set out {}
    foreach {corner h} $hs {
        set res [::fetsize::spice::collect $h]
        foreach k $codes {
            if {![dict exists $res p$k]} { ::fetsize::fail 0482 "ring bench at $corner: code $k not measured (see [dict get $h dir])" }
            dict set out $corner $k [dict get $res p$k]
        }
    }
    return $out
}

# The cache file of a ring run: its netlists' elements (names stripped and
# sorted: Magic numbers them differently each run), the settings, the
# corner's models and this file.
proc fetsize::codes::key {cell nets s corner} {
    set text "$cell $corner [lsort -stride 2 $s] [::fetsize::spice::models $corner]\n"
    foreach f [lsort -unique [dict values $nets]] {
        set lines [lmap l [split [::fetsize::read_file $f] \n] {
            if {$l eq "" || [string match {\**} $l]} continue
            lrange $l 1 end
        }]
        append text [join [lsort $lines] \n]
    }
    foreach p {ring_shared ring_cards ring_control ring_figures} { append text [info body ::fetsize::codes::$p] }
    set dir [::fetsize::build_dir ring_cache]
    file mkdir $dir
    return [file join $dir $cell.$corner.[format %08x [zlib crc32 $text]]]
}

# The start gate's R+C netlist of a corner, from its own build.
proc fetsize::codes::start_netlist {start corner} {
    set path [::fetsize::char::netlist $start $corner]
    return [::fetsize::netlist::verify $start $path [::fetsize::build_dir $start]]
}

# The code-to-period bench of a cell at the phase-1 corners.
#   -dir      the folder of the cell's layout and its R+C netlists
#             (<cell>.mag, <cell>.<corner>.rc.spice; default build/<cell>)
#   -rundir   the run folder (default build/<cell>/run/codes)
#   -corners  the corners (default the phase-1 ones)
# A netlist missing or older than the layout is extracted again; every
# netlist is compared with its layout first (FE-0492 refuses one that is
# not the R+C extraction). Returns {corner figures}.
proc fetsize::codes::bench {cell args} {
    set o [::fetsize::parse_args codes::bench {-dir "" -rundir "" -corners ""} $args]
    set s [settings $cell]
    dict with o {}
    if {$dir eq ""} { set dir [::fetsize::build_dir $cell] }
    if {$rundir eq ""} { set rundir [::fetsize::run_dir $cell codes] }
    if {$corners eq ""} { set corners [::fetsize::corners 1] }
    set nets {}
    ::fetsize::netlist::lvs_of $cell $dir   ;# the layout must be there
    foreach corner $corners {
        set nl [file join $dir $cell.$corner.rc.spice]
        if {![file exists $nl] || [file mtime $nl] < [file mtime [file join $dir $cell.mag]]} {
            set nl [::fetsize::extract::rc $cell $dir $corner]
        }
        ::fetsize::netlist::verify $cell $nl $dir
        lappend nets $corner [dict create $cell $nl start [start_netlist [dict get $s start] $corner]]
    }
    return [sessions $cell $nets $s $rundir]
}

# One line per corner for logs and tests: P0, Plast, LSB (ps), worst |DNL|,
# margin, energy (fJ), seconds.
proc fetsize::codes::summary {figs} {
    set out {}
    dict for {corner f} $figs {
        set p [dict get $f periods]
        lappend out [format "%s: P0 %.1f ps, P%d %.1f ps, LSB %.2f ps, worst |DNL| %.3f, margin %.3f, E %.2f fJ (%s s)" \
            $corner [expr {[lindex $p 0] * 1e12}] [expr {[llength $p] - 1}] [expr {[lindex $p end] * 1e12}] \
            [expr {[dict get $f lsb] * 1e12}] [dict get $f worst_dnl] [dict get $f margin] \
            [expr {[dict get $f e] * 1e15}] [dict get $f seconds]]
    }
    return $out
}

# Whether a cell of the project has the ring bench (its `bench` kind).
proc fetsize::codes::has_ring {name} {
    if {![file exists [file join $::fetsize::root cells $name $name.tcl]]} { return 0 }
    ::fetsize::extract::load_cell $name
    expr {[::fetsize::score::kind [dict get [set ::${name}::cell] bench]] eq "ring"}
}

# The ring figures of a cell for its datasheet (views::ring_figures):
# {cell {corner F} kit {corner F}}, F = {period {ns, per code} lsb ns dnl
# {LSB} margin LSB energy pJ}, energy being the whole ring's supply energy
# per period (start gate and stages), mean over the codes. kit: the same
# ring with the cell's stage built of kit cells (info kit_stage), from the
# cell's committed kit reference (tcl/views/kitref.tcl: make kitref);
# empty without a kit_stage.
proc fetsize::codes::ring {name} {
    set out [dict create cell [datasheet_figs [bench $name]] kit {}]
    if {[dict exists [::fetsize::char::cell $name] kit_stage]} {
        dict set out kit [::fetsize::kitref::figures $name ring]
    }
    return $out
}

proc fetsize::codes::datasheet_figs {figs} {
    dict map {corner f} $figs {
        dict create period [lmap p [dict get $f periods] { expr {$p * 1e9} }] \
            lsb [expr {[dict get $f lsb] * 1e9}] dnl [dict get $f dnl] \
            margin [format %.3f [dict get $f margin]] energy [expr {[dict get $f ring_e] * 1e12}]
    }
}
