# Checks over several items with one item failing and the rest passing, on
# each side of the limit, fed made-up figures (nothing painted or
# simulated): the verdict must fail and name that item alone, wherever it
# stands among the others.
#   the ring's monotonicity over corners (fetsize::codes::reject): one
#     corner's ring with a step of zero, then one with a step below zero;
#   the code gate over codes (fetsize::codes::gate, spec.yaml
#     codes.dnl_lsb_max): one step too large, then one too small, first
#     and last among the codes;
#   the code-density gate over codes and bins (fetsize::density::gate):
#     one code too wide, then one too narrow, first and last;
#   pin access over pins (fetsize::access::short, spec.yaml
#     tolerances.pin_access_min) and over placements
#     (fetsize::access::worst): one pin short of the limit by one, in one
#     placement only;
#   DRC over arrangements (taps, array, kit rows, kit mix) and tools
#     (Magic, KLayout) (fetsize::signoff::drc, spec.yaml
#     tolerances.drc_errors): one arrangement with one error from one tool,
#     the rest clean; the tools' runs are replaced by made-up results.
source [file join [file dirname [info script]] .. lib.tcl]

# A planted case the verdict must catch as it says: a "caught:" line.
proc planted {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error "not caught as it should be: $msg" }
    puts "caught: $msg"
}

# ---- monotonicity over corners ----
proc periods {steps} {
    set p 500.0
    set out [list $p]
    foreach s $steps { lappend out [set p [expr {$p - $s}]] }
    return $out
}
set good [periods [lrepeat 15 10.0]]
lassign [fetsize::corners 1] k1 k2
foreach bad_step {0.0 -1.0} {
    foreach bad [list $k1 $k2] {
        set figs {}
        foreach k [list $k1 $k2] {
            set st [lrepeat 15 10.0]
            if {$k eq $bad} { lset st 7 $bad_step }
            dict set figs $k [dict create periods [periods $st]]
        }
        set r [fetsize::codes::reject fe_ring $figs]
        planted {[llength $r] == 1 && [string match "*at $bad *code 7 -> 8*" [lindex $r 0]]} \
            "ring not monotonic at $bad only (code 7 -> 8 step $bad_step): rejected for $bad alone ([lindex $r 0])"
    }
}
check {![llength [fetsize::codes::reject fe_ring [dict create $k1 [dict create periods $good] $k2 [dict create periods $good]]]]} \
    "ring monotonic at both corners: not rejected"

# ---- the code gate over codes: one step past each side ----
set lim [spec codes dnl_lsb_max]
foreach {s side} {17.0 above 4.0 below} {
    foreach at {0 14} {
        set st [lrepeat 15 10.0]
        lset st $at $s
        set m [fetsize::codes::gate [periods $st] $lim]
        set q [expr {(140.0 + $s) / 15}]
        planted {[llength $m] == 1 && [string match "code $at -> [expr {$at + 1}]: DNL*" [lindex $m 0]]} \
            "code gate: step $at -> [expr {$at + 1}] at DNL [format %+.3f [expr {$s / $q - 1}]] ($side the limit $lim), the rest within: that step alone ([lindex $m 0])"
    }
}
check {![llength [fetsize::codes::gate $good $lim]]} "code gate: equal steps pass"

# ---- the code-density gate over codes (bins): one code past each side ----
# counts of sweep steps per code, 8 codes (9 with the end codes), step 1 ps
proc dens {counts} {
    set step 1e-12
    set widths [lmap c $counts { expr {$c * $step} }]
    dict merge [fetsize::density::linearity $widths] \
        [dict create counts $counts step $step first 0 final [expr {[llength $counts] + 1}] monotonic 1 bubbles 0]
}
set dlim [spec codes dnl_lsb_max]
foreach {c side} {20 above 4 below} {
    foreach at {0 7} {
        set counts [lrepeat 8 10]
        lset counts $at $c
        set m [fetsize::density::gate [dens $counts] $dlim]
        planted {[llength $m] == 1 && [string match "code [expr {$at + 1}]: *" [lindex $m 0]]} \
            "code density: code [expr {$at + 1}] $c steps wide ($side), the rest 10: that code alone ([lindex $m 0])"
    }
}
check {![llength [fetsize::density::gate [dens [lrepeat 8 10]] $dlim]]} "code density: equal codes pass"
# both START edges: one code past on one edge, the other edge equal: that
# edge's code alone, each edge in turn
foreach e {rise fall} o {fall rise} {
    set counts [lrepeat 8 10]
    lset counts 3 20
    set m [fetsize::density::gate_both [dict create $e [dens $counts] $o [dens [lrepeat 8 10]]] $dlim]
    set name [fetsize::density::edge_name $e]
    planted {[llength $m] == 1 && [string match "$name START: code 4: *" [lindex $m 0]]} \
        "code density: code 4 20 steps wide at the $name START edge only: that edge's code alone ([lindex $m 0])"
}
check {![llength [fetsize::density::gate_both [dict create rise [dens [lrepeat 8 10]] fall [dens [lrepeat 8 10]]] $dlim]]} "code density: both edges equal pass"

# ---- pin access over pins and placements ----
set amin [spec tolerances pin_access_min]
rename fetsize::access::orient orient_real
rename fetsize::access::count count_real
proc fetsize::access::orient {rects o w h} { list [lindex $rects 0 0] $o }
proc fetsize::access::count {pr pm w h xoff} {
    # pin A (its rect's x0 is 0) and B (x0 1) each have amin + 1 points in
    # every placement but the planted one, which has amin - 1
    set n [expr {[list {*}$pr $xoff] eq $::short_at ? $::amin - 1 : $::amin + 1}]
    lrepeat $n p
}
foreach short [list [list 0 R0 0] [list 1 MY 24]] {
    set ::short_at [list [expr {[lindex $short 0] / 0.005 == 0 ? 0 : 200}] [lindex $short 1] [lindex $short 2]]
    set r [fetsize::access::worst {A {{0 0 1 1}} B {{1 0 2 1}}} {} 2.76 5.44]
    set m [fetsize::access::short $r {A B} $amin]
    set pin [expr {[lindex $short 0] == 0 ? "A" : "B"}]
    planted {[llength $m] == 1 && [string match "$pin has [expr {$amin - 1}] access point*" [lindex $m 0]]} \
        "pin access: $pin short by one in one placement ([lrange $short 1 2]), every other pin and placement [expr {$amin + 1}]: $pin alone ([lindex $m 0])"
}
rename fetsize::access::orient ""; rename orient_real fetsize::access::orient
rename fetsize::access::count ""; rename count_real fetsize::access::count
set r [dict create A [dict create min $amin] B [dict create min $amin]]
check {![llength [fetsize::access::short $r {A B} $amin]]} "pin access: every pin at exactly $amin points passes"

# ---- DRC over arrangements and tools ----
set dir [fetsize::build_dir fe_oneitem drc_case]
file delete -force $dir
file mkdir $dir
fetsize::write_file [file join $dir fe_oneitem.mag] "magic\n"
proc fetsize::extract::width {cell {widths {}}} { return 6 }
proc fetsize::signoff::arrangements {cell dir w} {
    set tops [lmap a {taps array kit mix} { string cat ${cell}_ $a }]
    foreach t $tops { fetsize::write_file [file join $dir $t.mag] "magic\nuse $cell c0\n" }
    return $tops
}
proc fetsize::signoff::magic_drc {dir tops all} {
    set out {}
    foreach t $tops { dict set out $t [expr {$t eq $::magic_bad ? {li.3 {{0 0 1 1}}} : {}}] }
    return $out
}
proc fetsize::klayout::drc {gds top dir} {
    if {$::klayout_bad eq ""} { return [dict create count 0 items {}] }
    dict create count 1 items [list [list $::klayout_bad li.3]]
}
foreach {tool bad} {magic fe_oneitem_taps magic fe_oneitem_mix klayout fe_oneitem_kit} {
    set ::magic_bad [expr {$tool eq "magic" ? $bad : ""}]
    set ::klayout_bad [expr {$tool eq "klayout" ? $bad : ""}]
    set d [fetsize::signoff::drc fe_oneitem $dir]
    set rep [dict get $d report]
    set mine [lsearch -all -inline $rep "$tool $bad:*"]
    planted {[dict get $d errors] == 1 && [llength $mine] == 1 && [llength $rep] == 1} \
        "DRC: one $tool error in $bad, every other arrangement and tool clean: [dict get $d errors] error over [spec tolerances drc_errors] ([join $rep {; }])"
}
set ::magic_bad ""; set ::klayout_bad ""
set d [fetsize::signoff::drc fe_oneitem $dir]
check {[dict get $d errors] == [spec tolerances drc_errors]} "DRC: every arrangement clean in both tools: [dict get $d errors] errors"
