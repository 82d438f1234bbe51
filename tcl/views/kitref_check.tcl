# Kit references, checked (tcl/views/kitref.tcl writes and reads them):
# the fixed list of points CI re-simulates, every figure of a report
# against the points it states, and the re-simulated points against the
# report's (tests/02_cells/47_kitref.tcl).

namespace eval fetsize::kitref {}

# The fixed points CI re-simulates, the same on every run: the ring at the
# slowest, the two after it, the middle pair and the fastest code; each
# density corner's first interval of every code (edge_runs); tau at two
# offsets past each edge's balance point.
proc fetsize::kitref::points {cell kind} {
    switch -- $kind {
        ring {
            set n [expr {1 << [llength [dict get [::fetsize::codes::settings $cell] bits]]}]
            return [lsort -integer -unique [list 0 1 2 [expr {$n / 2 - 1}] [expr {$n / 2}] [expr {$n - 1}]]]
        }
        tau { return {offsets {1e-14 1e-16}} }
    }
}

# A density corner's fixed runs: at each START edge the first interval of
# each code met ({{edge x} code ...}), from its figures' codes lists.
proc fetsize::kitref::edge_runs {cf} {
    set out {}
    foreach e [::fetsize::density::edges] {
        if {![dict exists $cf $e]} continue
        set last -1
        foreach {x c} [dict get $cf $e codes] {
            if {$c != $last} { lappend out [list $e $x] $c; set last $c }
        }
    }
    return $out
}

# x and y agree within rel of y or abs (the spec's regeneration tolerance,
# given by the caller: tests read spec.yaml).
proc fetsize::kitref::near {x y rel abs} { expr {abs($x - $y) <= max($rel * abs($y), $abs)} }

# Every figure of a report against the points it states (no simulation):
# the tables are the figures' own rendering; the ring's LSB, DNL and
# margin follow from its periods; a density corner's widths, LSB, DNL,
# INL, order and end codes from its codes and step; each tau edge is the
# fit of its points and the corner's tau the larger edge. Returns the
# misses as sentences.
proc fetsize::kitref::consistent {cell text} {
    set out {}
    set figs [parse $text "of $cell"]
    if {![regexp {Made by `[^`]*`[^:]*: ([^\n]*)\.\n} $text -> run]} { return [list "no line naming the run"] }
    if {[text $cell $figs $run] ne $text} { lappend out "the tables are not the figures' own (edited by hand?)" }
    if {[dict exists $figs ring]} {
        dict for {c f} [dict get $figs ring] {
            set p [dict get $f period]
            # the margin is kept to three decimals (codes::datasheet_figs)
            foreach {k want a} [list lsb [::fetsize::codes::lsb $p] 1e-12 margin [::fetsize::codes::margin $p] 0.0005] {
                if {![near [dict get $f $k] $want 1e-6 $a]} { lappend out "ring $c: $k [dict get $f $k] is not its periods' $want" }
            }
            foreach d [dict get $f dnl] w [::fetsize::codes::dnl $p] {
                if {$d eq "" || $w eq "" || ![near $d $w 1e-6 1e-9]} { lappend out "ring $c: a DNL is not its periods'"; break }
            }
        }
    }
    if {[dict exists $figs density]} {
        dict for {c cf} [dict get $figs density] {
          foreach e [::fetsize::density::edges] {
            if {![dict exists $cf $e]} { lappend out "density $c: no [::fetsize::density::edge_name $e] START"; continue }
            set f [dict get $cf $e]
            set cn "$c [::fetsize::density::edge_name $e]"
            set n [expr {[llength [dict get $f widths]] + 1}]
            set count [lrepeat [expr {$n + 1}] 0]
            set mono 1
            set last -1
            foreach {x k} [dict get $f codes] {
                if {$k < $last} { set mono 0 }
                set last $k
                lset count $k [expr {[lindex $count $k] + 1}]
            }
            # the widths between the refined edges (the sweep's counts where none)
            set ed [dict get $f edges]
            if {[llength $ed] == $n} {
                # each refined edge within the sweep's bracket of it
                for {set k 1} {$k <= $n} {incr k} {
                    set h ""
                    foreach {x kk} [dict get $f codes] { if {$kk >= $k} { set h $x; break } }
                    set ek [lindex $ed $k-1]
                    if {$h eq "" || $ek > $h * (1 + 1e-9) + 1e-18 || $ek < $h - [dict get $f step] * (1 + 1e-9) - 1e-18} {
                        lappend out "density $cn: code edge $k is not inside its sweep's bracket"
                    }
                }
                set lin [::fetsize::density::linearity [lmap a [lrange $ed 0 end-1] b [lrange $ed 1 end] { expr {$b - $a} }]]
            } else {
                set lin [::fetsize::density::linearity [lmap k [lrange $count 1 end-1] { expr {$k * [dict get $f step]} }]]
            }
            foreach k {widths dnl inl} {
                foreach a [dict get $f $k] b [dict get $lin $k] {
                    if {$a eq "" || $b eq "" || ![near $a $b 1e-6 1e-15]} { lappend out "density $cn: $k not its codes'"; break }
                }
            }
            foreach k {lsb worst_dnl worst_inl} {
                if {![near [dict get $f $k] [dict get $lin $k] 1e-6 1e-15]} { lappend out "density $cn: $k [dict get $f $k] is not its codes' [dict get $lin $k]" }
            }
            if {$mono != [dict get $f monotonic]} { lappend out "density $cn: monotonic [dict get $f monotonic] is not its codes'" }
            if {[lindex [dict get $f codes] 1] != [dict get $f first] || [lindex [dict get $f codes] end] != [dict get $f final]} {
                lappend out "density $cn: first and final codes are not its codes'"
            }
          }
        }
    }
    if {[dict exists $figs tau]} {
        dict for {c r} [dict get $figs tau] {
            set es [::fetsize::tau::data edges]
            foreach e $es {
                if {[catch {::fetsize::tau::fit [dict get $r $e points] "tau $c $e"} fit]} { lappend out $fit; continue }
                if {![near [dict get $r $e tau] [lindex $fit 0] 1e-6 1e-18]} { lappend out "tau $c $e: [dict get $r $e tau] is not its points' fit [lindex $fit 0]" }
            }
            set big [tcl::mathfunc::max {*}[lmap e $es { dict get $r $e tau }]]
            if {![near [dict get $r tau] $big 1e-9 1e-20]} { lappend out "tau $c: [dict get $r tau] is not the larger edge's $big" }
        }
    }
    return $out
}

# The fixed points (kitref::points) of a report's figures re-simulated:
# {ring {corner {code period}} density {corner {x code}} tau {corner {edge
# {dt tcq ...}}}}, s; the kinds the figures hold.
proc fetsize::kitref::resim {cell figs} {
    set out {}
    set corners [::fetsize::corners 1]
    if {[dict exists $figs ring]} {
        dict set out ring [sim_ring $cell $corners [points $cell ring]]
    }
    if {[dict exists $figs density]} {
        set nets {}
        set xs {}
        foreach c $corners {
            set f [dict get $figs density $c]
            lappend nets $c [dict get [::fetsize::views::kit::bin $cell $c] path]
            dict set xs $c [dict keys [edge_runs $f]]
        }
        dict set out density {}
        if {[llength $nets]} {
            dict set out density [::fetsize::density::codes_at ${cell}_kit $nets {} $xs \
                                      [::fetsize::run_dir $cell kitref_density_points]]
        }
    }
    if {[dict exists $figs tau]} {
        set offs [dict get [points $cell tau] offsets]
        foreach c $corners {
            set r [dict get $figs tau $c]
            set s0s [dict create {*}[concat {*}[lmap e [::fetsize::tau::data edges] { list $e [dict get $r $e s0] }]]]
            lassign [::fetsize::tau::subject $cell kit $c] path sub
            dict set out tau $c [::fetsize::tau::at_offsets $path $sub $c $s0s $offs [::fetsize::run_dir $cell kitref_tau_$c]]
        }
    }
    return $out
}

# A report's figures against re-simulated points (resim), each within rel
# or abs (s; spec.yaml's regeneration tolerance, given by the caller).
# Returns {misses {sentences} seen {a line per point}}.
proc fetsize::kitref::compare {figs sims rel abs} {
    set out {}
    set seen {}
    if {[dict exists $sims ring]} {
        dict for {c got} [dict get $sims ring] {
            dict for {k p} $got {
                set want [expr {[lindex [dict get $figs ring $c period] $k] * 1e-9}]
                lappend seen "ring $c code $k: [format %.4f [expr {$p * 1e9}]] ns, the report [format %.4f [expr {$want * 1e9}]]"
                if {![near $want $p $rel $abs]} { lappend out "ring $c code $k: the report's period [format %.5g $want] s against [format %.5g $p] s simulated" }
            }
        }
    }
    if {[dict exists $sims density]} {
        dict for {c got} [dict get $sims density] {
            dict for {p k} $got {
                lassign [::fetsize::density::point $p] e x
                # the report's code at x: its last run at or before x
                set want ""
                foreach {rx rc} [dict get $figs density $c $e codes] { if {$rx <= $x * (1 + 1e-12)} { set want $rc } }
                set at "density $c [::fetsize::density::edge_name $e] START at [format %.2f [expr {$x * 1e12}]] ps"
                lappend seen "$at: code $k, the report $want"
                if {$want eq "" || $k != $want} { lappend out "$at: the report's code $want against $k simulated" }
            }
        }
    }
    if {[dict exists $sims tau]} {
        dict for {c got} [dict get $sims tau] {
            dict for {e pts} $got {
                foreach {dt t} $pts {
                    set want ""
                    foreach {x y} [dict get $figs tau $c $e points] { if {abs($x / $dt - 1) < 1e-6} { set want $y } }
                    lappend seen "tau $c $e at $dt s: CLK->Q [expr {$t eq "" ? "none" : [format %.2f [expr {$t * 1e12}]]}] ps, the report [expr {$want eq "" ? "none" : [format %.2f [expr {$want * 1e12}]]}]"
                    if {$want eq ""} { lappend out "tau $c $e: the report has no point at $dt s"; continue }
                    if {$t eq "" || ![near $want $t $rel $abs]} {
                        lappend out "tau $c $e: the report's CLK->Q at $dt s [format %.5g $want] against [expr {$t eq "" ? "no capture" : [format %.5g $t]}] simulated"
                    }
                }
            }
        }
    }
    return [dict create misses $out seen $seen]
}

