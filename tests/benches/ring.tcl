# The driver of the benches' own trim ring (ring.sp): one ngspice session per
# corner runs every code in turn (alter the code sources, tran, measure), so
# the models load once. Shares no code with tcl/codes.tcl.
# Needs bench.tcl loaded first.

# The ring's step bound and window: periods after the start edge left to
# settle, periods measured (rise to rise; fall to fall). Chosen by the
# convergence check (tests/bench/converge.md, bench bring).
namespace eval bench { variable ring_settings {tmax 5e-12 skip 1 count 1} }

# The wrapper of the start gate: ring_start a en y p, its ring input and
# enable from cells/<cell>/<cell>.bench.tcl (ring_start), the rest by the model.
proc bench::ring_start_wrapper {start} {
    set m [model $start]
    set net [slurp [netlist $start [lindex [corners] 0]]]
    set rs [table $start ring_start]
    if {![dict exists $rs a] || ![dict exists $rs en]} { error "bench: $start has no ring_start {a .. en ..} in cells/$start/$start.bench.tcl" }
    set map [dict merge [pg_map $m p] [dict create [dict get $rs a] a [dict get $rs en] en [dict get $m output] y]]
    foreach pin [dict get $m inputs] {
        if {![dict exists $map $pin]} { error "bench: start gate $start input $pin is neither its ring input nor its enable" }
    }
    join [list ".subckt ring_start a en y p" [inst X0 $start [pins $net $start] $map] ".ends ring_start"] \n
}

# The wrapper of a trim stage: ring_stage a y p b0 .. b<n-1>.
proc bench::ring_stage_wrapper {cell} {
    set m [model $cell]
    set net [slurp [netlist $cell [lindex [corners] 0]]]
    set bus [dict get $m code]
    set map [dict merge [pg_map $m p] [dict create [dict get $m output] y]]
    set bs {}
    foreach b $bus k [lsearch -all $bus *] { dict set map $b b$k; lappend bs b$k }
    set rest [lmap p [dict get $m inputs] {expr {$p in $bus ? [continue] : $p}}]
    if {[llength $rest] != 1} { error "bench: $cell has inputs $rest beside its code: which is the ring's?" }
    dict set map [lindex $rest 0] a
    join [list ".subckt ring_stage a y p $bs" [inst X0 $cell [pins $net $cell] $map] ".ends ring_stage"] \n
}

# ring.sp's stages, and the code width its stage wrapper takes.
proc bench::ring_shape {} {
    variable dir
    set t [slurp [file join $dir ring.sp]]
    set stages [llength [regexp -all -inline -line {^X\S+\s.*\sring_stage$} $t]]
    regexp -line {^\.subckt ring_dco en (.*) p ps n0} $t -> bits
    list $stages [llength $bits]
}

# The deck of a corner: every code in one session, each run to its tstop (a
# dict code -> s, or one time for all). Periods measured at 50% of VDD from
# rising edge skip+1 to skip+1+count of n0 (and from falling edge skip+2, the
# first fall being the start edge's), and the time from a rise to the next
# fall (an unlike-edge interval, for the planted copies).
proc bench::ring_deck {corner cell codes tstops tmax {skip 1} {count 1}} {
    variable dir
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set start [spec codes trim_bench start]
    lassign [ring_shape] stages width
    if {$stages != [spec codes trim_bench stages]} {
        error "bench: ring.sp has $stages stages, spec.yaml codes.trim_bench $stages"
    }
    set bus [dict get [model $cell] code]
    if {[llength $bus] != $width} { error "bench: ring.sp takes a $width-bit code, $cell has [llength $bus] bits" }
    set out [list "* independent trim ring: $start + $stages x $cell, $corner" \
        [model_cards [dict get $c models]] ".temp [dict get $c temp]" ".param vdd=$vdd" \
        [string trim [slurp [netlist $start $corner]]] [string trim [slurp [netlist $cell $corner]]] \
        [ring_start_wrapper $start] [ring_stage_wrapper $cell] ".include [file join $dir ring.sp]" \
        "Vp p 0 {vdd}" "Vps ps 0 {vdd}" "Ven en 0 PWL(0 0 0.1n 0 0.12n {vdd})"]
    foreach k [lsearch -all $bus *] { lappend out "Vb$k b$k 0 0" }
    # KLU: the ring of R+C cells solves a third faster (93 s against 59 s
    # at tt, every period the same)
    lappend out "Xr en [join [lmap k [lsearch -all $bus *] {format b%d $k}] { }] p ps n0 n1 n2 n3 n4 ring_dco" \
        ".options klu" ".control" "set num_threads=1"
    set v [expr {$vdd / 2}]
    set r1 [expr {$skip + 1}]
    set r2 [expr {$skip + 1 + $count}]
    foreach code $codes {
        foreach k [lsearch -all $bus *] {
            lappend out "alter vb$k dc = [expr {(($code >> $k) & 1) * $vdd}]"
        }
        set tstop [expr {[llength $tstops] > 1 ? [dict get $tstops $code] : $tstops}]
        lappend out [format "tran %g %g 0 %g" $tmax $tstop $tmax] \
            "meas tran pr$code trig v(n0) val=$v rise=$r1 targ v(n0) val=$v rise=$r2" \
            "meas tran pf$code trig v(n0) val=$v fall=[expr {$r1 + 1}] targ v(n0) val=$v fall=[expr {$r2 + 1}]" \
            "meas tran ph$code trig v(n0) val=$v rise=$r1 targ v(n0) val=$v fall=[expr {$r1 + 1}]" \
            "meas tran ta$code when v(n0)=$v rise=$r1" "meas tran tb$code when v(n0)=$v rise=$r2" \
            "meas tran qs$code integ i(vp) from=\$&ta$code to=\$&tb$code" \
            "meas tran qg$code integ i(vps) from=\$&ta$code to=\$&tb$code"
        foreach m {pr pf ph qs qg} { lappend out "echo BENCH $m$code \$&$m$code" }
        lappend out "destroy all"
    }
    lappend out "echo BENCH done 1" "quit" ".endc" ".end"
    return [join $out \n]\n
}

# Bench figures of a corner's run: code -> {period (rise to rise, averaged
# over count) period_fall unlike (a rise to the next fall) energy_stages
# energy_ring (supply energy per period of the trim stages, of the whole ring)}.
proc bench::ring_figures {r codes count vdd} {
    set out {}
    foreach code $codes {
        set es [expr {-[get $r qs$code] * $vdd / $count}]
        set eg [expr {-[get $r qg$code] * $vdd / $count}]
        dict set out $code [dict create period [expr {[get $r pr$code] / $count}] \
            period_fall [expr {[get $r pf$code] / $count}] unlike [get $r ph$code] \
            energy_stages $es energy_ring [expr {$es + $eg}]]
    }
    return $out
}

# LSB (mean step, s) and DNL per step (LSB) of periods by code (0 .. n-1):
# the steps P(k) - P(k+1), as the delay falls with the code.
proc bench::lsb_dnl {periods} {
    set codes [lsort -integer [dict keys $periods]]
    set n [llength $codes]
    set lsb [expr {([dict get $periods [lindex $codes 0]] - [dict get $periods [lindex $codes end]]) / double($n - 1)}]
    set dnl {}
    foreach a [lrange $codes 0 end-1] b [lrange $codes 1 end] {
        dict set dnl $a [expr {([dict get $periods $a] - [dict get $periods $b]) / $lsb - 1}]
    }
    list $lsb $dnl
}
