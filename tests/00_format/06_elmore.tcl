# The loop's Elmore model on the textbook's four-high stack (Weste &
# Harris, exercises 8.15-8.16): the widths and node capacitances are read
# from the solution's own RC sums (tests/fixtures/textbook_8_14-16.txt, a
# copy of the lines), the model's delays and parasitic delays compared with
# spec.yaml elmore_stack within its rel_tolerance: all ten figures. Each
# figure's comparison is shown to fail just past the tolerance on either
# side and to pass just inside; the stack drawn upside down (widest device
# at the output) and a node left out must miss.
source [file join [file dirname [info script]] .. lib.tcl]

# The two bracketed sums "[C1*(..) + C2*(..) ...]RC" of 8.15: each term is
# a node's capacitance times its resistance to the rail, written "k/W" (k
# devices of width W) or "1/Wk + ... + 1/W1" (the rail's device last).
# Returns {widths caps} per stack, widths from the rail up.
proc textbook_stacks {text} {
    set text [string map {\n " "} $text]
    set out {}
    foreach {- sum} [regexp -all -inline {\[([^\]]*)\]RC} $text] {
        set caps {}; set widths {}
        foreach {- c r} [regexp -all -inline {(\d+)\*\(([^)]*)\)} $sum] {
            lappend caps $c
            set r [string map {" " ""} $r]
            if {[regexp {^(\d+)/(\d+)$} $r -> k w] && $k > 1} {
                set widths [lrepeat $k $w]
            } else {
                set widths [lreverse [lmap t [split $r +] {lindex [split $t /] 1}]]
            }
        }
        lappend out [list $widths $caps]
    }
    return $out
}

set text [fetsize::read_file [file join $root tests fixtures textbook_8_14-16.txt]]
set stacks [textbook_stacks $text]
check {[llength $stacks] >= 2} "8.15: two RC sums read from the textbook's text"
lassign [lindex $stacks 0] wu cu
lassign [lindex $stacks 1] wt ct
check {$wu eq {30 30 30 30} && $cu eq {15 15 15 38}} "untapered: widths $wu, node capacitances $cu (rail up)"
check {$wt eq {30 27 24 22} && $ct eq {22 20 18 30}} "tapered: widths $wt, node capacitances $ct (rail up; the textbook tapers from the rail, 30 at A, to 22 at D by the output)"

set tol [spec elmore_stack rel_tolerance]
# the comparison the gate makes: a model figure against spec's
proc within {got want tol} { expr {abs($got - $want) <= $tol * abs($want)} }

foreach {name w c} [list untapered $wu $cu tapered $wt $ct] {
    set m [fetsize::elmore::stack $w $c]
    set want [spec elmore_stack $name]
    set figs [list "$name delay" [dict get $m delay] [dict get $want delay_rc]]
    foreach inp {D C B A} got [dict get $m parasitic] exp [dict get $want parasitic_D_to_A] {
        lappend figs "$name parasitic delay from $inp" $got $exp
    }
    set i 0
    foreach {what got exp} $figs {
        check {[within $got $exp $tol]} [format "%s: %.4f against %s (%.2f %%, limit %.1f %%)" \
            $what $got $exp [expr {100 * ($got - $exp) / $exp}] [expr {100 * $tol}]]
        # the model run on every capacitance scaled so that this figure (linear
        # in them) lands just past, then just inside the tolerance, each side
        foreach side {1 -1} {
            foreach k {1.02 0.98} {
                set s [expr {$exp * (1 + $side * $tol * $k) / $got}]
                set m2 [fetsize::elmore::stack $w [lmap x $c {expr {$x * $s}}]]
                set g2 [lindex [concat [dict get $m2 delay] [dict get $m2 parasitic]] $i]
                set ok [within $g2 $exp $tol]
                if {$k > 1 && $ok} { error "not caught: $what at [format %.5f $g2], just past the tolerance" }
                if {$k < 1 && !$ok} { error "$what at [format %.5f $g2], just inside the tolerance, fails" }
            }
        }
        puts "caught: $what with the capacitances scaled just past the tolerance, either side (just inside passes)"
        incr i
    }
}

# Faults the comparison must see: the tapered stack upside down, the
# untapered output node's capacitance taken as an inner node's.
set flip [fetsize::elmore::stack [lreverse $wt] $ct]
if {[within [dict get $flip delay] [spec elmore_stack tapered delay_rc] $tol]} {
    error "not caught: the tapered stack drawn upside down"
}
puts "caught: tapered stack upside down (widest device at the output): [format %.2f [dict get $flip delay]] RC against 8.88"
set miss [fetsize::elmore::stack $wu {15 15 15 15}]
if {[within [dict get $miss delay] [spec elmore_stack untapered delay_rc] $tol]} {
    error "not caught: the output node's capacitance lost"
}
puts "caught: untapered stack with the output's 38 taken as 15: [format %.2f [dict get $miss delay]] RC against 8.07"

# Numbered errors on bad input, nothing computed.
must_fail {FE-0953:*} { fetsize::elmore::stack {30 30} {15} } "a stack with fewer capacitances than devices"
must_fail {FE-0954:*} { fetsize::elmore::stack {30 0} {15 38} } "a zero width"
must_fail {FE-0952:*} { fetsize::elmore::network {a b 1.0} {a 1.0} a } "a network with no path to the rail"
