# The code density of a TDC line (numbers in tech/tdc.tcl
# under density_*, step_frac, tail, max_runs, t_start, q_read): N bins in a
# line, one more before them as START's driver (the line's own slew on the
# first bin read, as a START buffer gives it) and one after as the last
# one's load, START (an ideal ramp) into the first D, STOP (an ideal ramp)
# on every CLK after one initial pulse (every flop holds the idle line, as
# in the line-of-bins bench). One ngspice session per corner, the models
# loaded once: a first transient with STOP late gives the line's crossings
# and the expected bin; then STOP is altered and a short transient rerun
# for each START-STOP interval, stepping back a bin at a time until the
# code is 0, then forward by step_frac of the expected bin until the code
# is N for `tail` steps; every Q is read q_read after STOP.
#
# The code of a run is the count of bins the START edge passed: the element
# inverts, so the idle line alternates; a bin whose Z idles high (Q = Z as
# sampled) has passed when its Q is low, its neighbours when it is high. The histogram of the
# codes over the intervals gives the width of codes 1..N-1 (code 0 and N
# are open); LSB = their mean; DNL = width / LSB - 1; INL the running sum
# of the DNL (end points fitted: INL 0 before code 1 and after code N-1).
#
# Any bin whose subcircuit has the pins D CLK Q Z and supplies runs here
# (a bin built of kit cells, for the datasheet): density::run.

namespace eval fetsize::density {
    variable cache 1   ;# reuse a run's figures (run below); 0: always simulate
}

proc fetsize::density::data {args} { ::fetsize::tdc::data {*}$args }

# The roles of a bin's pins; supplies as tcl/score.tcl's inst takes them.
proc fetsize::density::roles {} { list D CLK Q Z }

# One corner's deck: the line of subckt sub (its pins in order as roles).
proc fetsize::density::circuit {nl sub order vdd} {
    set n [data density_bins]
    set f [::fetsize::tdc::full]
    set t0 [data t_start]
    # KLU: a line of ten R+C bins solves about a quarter faster, the
    # codes the same
    set ckt [list ".include $nl" ".options klu" "VDD vdd 0 $vdd" "VSTART st 0 PWL(0 0 $t0 0 [expr {$t0 + $f}] $vdd)" \
                 "VSTOP ck 0 [::fetsize::tdc::pulse_pwl $vdd [list [data t_init] [data clk_high]]]"]
    # bin 0 drives the line from START; bin n + 1 loads it
    for {set k 0} {$k <= $n + 1} {incr k} {
        set map [dict create D [expr {$k == 0 ? "st" : "z[expr {$k - 1}]"}] Z z$k Q q$k CLK ck]
        lappend ckt [::fetsize::score::inst X$k $sub $order $map vdd] "CW$k z$k 0 [data wire_cap]"
    }
    return [join $ckt \n]
}

proc fetsize::density::range {n} {
    set out {}
    for {set k 1} {$k <= $n} {incr k} { lappend out $k }
    return $out
}

# The START edges swept, each in the same session: START rises (the line
# idles low at its input) or falls (it idles high).
proc fetsize::density::edges {} { list rise fall }

# START's source for an edge: idle until t_start, then a ramp of full.
proc fetsize::density::start_pwl {vdd edge} {
    set t0 [data t_start]
    set t1 [expr {$t0 + [::fetsize::tdc::full]}]
    if {$edge eq "rise"} { return "0 0 $t0 0 $t1 $vdd" }
    return "0 $vdd $t0 $vdd $t1 0"
}

# The control lines: per START edge, the line's crossings, the sweep, then
# each code edge bisected. Each run echoes a line FSR <edge>r<i> x q1 .. qN
# (STOP's 50 % after START's, every Q); each code edge k (the interval where
# the code reaches k) FSR <edge>_e<k> lo hi, bracketing it.
proc fetsize::density::control {vdd} {
    set n [data density_bins]
    set L [list "let x = 0" "let eb = 0" "let code = 0" "let i = 0" "let tails = 0" "let back = 0" \
               "let ts0 = 0" "let ts1 = 0" "let tread = 0" "let tend = 0" "let lo = 0" "let hi = 0" "let step = 0" \
               "save [join [lmap k [range $n] { list z$k q$k }]]"]
    foreach e [edges] { lappend L {*}[edge_control $vdd $e] }
    return [join $L \n]
}

proc fetsize::density::edge_control {vdd e} {
    set n [data density_bins]
    set h [expr {$vdd / 2.0}]
    set f [::fetsize::tdc::full]
    set dt [data density_tstep]
    set s50 [expr {[data t_start] + $f / 2}]
    set L [list "alter @vstart\[pwl\] = \[ [start_pwl $vdd $e] \]" "let i = 0" "let tails = 0" "let back = 0"]
    foreach k [range $n] { lappend L "let f$k = 0" "let h$k = 0" }
    # the line alone: STOP never comes
    set tl [expr {[data t_start] + 2e-9}]
    lappend L "tran $dt $tl 0 $dt"
    foreach k [list 1 $n] { lappend L "meas tran zc$k when v(z$k)=$h cross=1" }
    lappend L "let eb = (zc$n - zc1) / [expr {$n - 1}]" "let x = zc1 - $s50" \
        "echo FSR ${e}_eb \$&eb" "echo FSR ${e}_x0 \$&x" "destroy all"
    set run [one_run $vdd $e]
    # back a bin at a time until the code is 0
    lappend L {*}$run "while code gt 0" "destroy all" "let back = back + 1" "if back gt $n" "break" "end" \
        "let x = x - eb" {*}$run "end"
    lappend L "echo FSR ${e}_back \$&back" "destroy all" "let step = eb * [data step_frac]" "echo FSR ${e}_step \$&step"
    # forward until the code is n for tail runs; h<k>: the first interval
    # whose code is k or more (the one before it: under k)
    set first [concat {*}[lmap k [range $n] { list "if (code ge $k) & (f$k eq 0)" "let h$k = x" "let f$k = 1" "end" }]]
    lappend L "while i lt [data max_runs]" {*}$run {*}$first \
        "echo FSR ${e}r\$&i \$&x [join [lmap k [range $n] { string cat {$&q} $k }]]" "if code eq $n" "let tails = tails + 1" "end" "destroy all" "let i = i + 1" \
        "if tails ge [data tail]" "break" "end" "let x = x + step" "end" "echo FSR ${e}_runs \$&i"
    # each code edge halved `bisect` times between its last interval under
    # k and its first at k or more
    foreach k [range $n] {
        lappend L "if f$k eq 1" "let lo = h$k - step" "let hi = h$k" "repeat [data bisect]" "let x = (lo + hi) / 2" \
            {*}$run "if code ge $k" "let hi = x" "else" "let lo = x" "end" "destroy all" "end" \
            "echo FSR ${e}_e$k \$&lo \$&hi" "end"
    }
    return $L
}

# One run at the interval in vector x (STOP's 50 % after START's): STOP
# altered, a transient to q_read past STOP, every Q measured into q<k>
# and the code counted into `code` (START's edge e: which bins idle high).
proc fetsize::density::one_run {vdd {e rise}} {
    set n [data density_bins]
    set h [expr {$vdd / 2.0}]
    set f [::fetsize::tdc::full]
    set dt [data density_tstep]
    set ti [data t_init]
    set w [data clk_high]
    set init [list 0 0 $ti 0 [expr {$ti + $f}] $vdd [expr {$ti + $f + $w}] $vdd [expr {$ti + 2 * $f + $w}] 0]
    set s50 [expr {[data t_start] + $f / 2}]
    set run [list "let ts0 = $s50 + x - [expr {$f / 2}]" "let ts1 = ts0 + $f" \
                 "let tread = ts0 + [expr {$f / 2}] + [data q_read]" "let tend = tread + [expr {2 * $dt}]" \
                 "set tend = \$&tend" "alter @vstop\[pwl\] = \[ [join $init] \$&ts0 0 \$&ts1 $vdd \]" \
                 "tran $dt \$tend 0 $dt" "let code = 0"]
    for {set k 1} {$k <= $n} {incr k} {
        lappend run "meas tran q$k find v(q$k) at=\$&tread" "let code = code + (q$k [expr {[idle_high $k $e] ? "lt" : "gt"}] $h)"
    }
    return $run
}

# The codes at the listed intervals only (a kit reference's fixed points,
# tcl/views/kitref.tcl): xs {corner {p ...}}, each p an interval x (START
# rising) or {edge x}; netlists and order as for run; a session per corner
# at once, never cached. Returns {corner {p code ...}} (each x written
# %.17g), each code counted as the sweep counts it.
proc fetsize::density::codes_at {sub netlists order xs rundir} {
    set n [data density_bins]
    set hs {}
    foreach {corner nl} $netlists {
        set vdd [::fetsize::spice::corner $corner vdd]
        set L [list "let x = 0" "let code = 0" "let ts0 = 0" "let ts1 = 0" "let tread = 0" "let tend = 0" \
                   "save [join [lmap k [range $n] { list z$k q$k }]]"]
        set i 0
        foreach p [dict get $xs $corner] {
            lassign [point $p] e x
            lappend L "alter @vstart\[pwl\] = \[ [start_pwl $vdd $e] \]" "let x = [format %.17g $x]" {*}[one_run $vdd $e] \
                "echo FSR c$i \$&code" "destroy all"
            incr i
        }
        set ord [expr {$order eq "" ? [::fetsize::score::pins $nl $sub] : $order}]
        lappend hs $corner [::fetsize::spice::launch [file join $rundir $corner] $corner \
                                [circuit $nl $sub $ord $vdd] [join $L \n] points]
    }
    set out {}
    foreach {corner h} $hs {
        set res [::fetsize::spice::collect $h]
        set i 0
        foreach p [dict get $xs $corner] {
            lassign [point $p] e x
            set x [format %.17g $x]
            dict set out $corner [expr {[llength $p] == 2 ? [list $e $x] : $x}] [expr {int([dict get $res c$i])}]
            incr i
        }
    }
    return $out
}

# A point of codes_at as {edge x}.
proc fetsize::density::point {p} {
    expr {[llength $p] == 2 ? $p : [list rise $p]}
}

# ---- figures and the gate -----------------------------------------------------

# The runs of a session's log for START edge e: {x {q1 .. qN}} in the
# order run.
proc fetsize::density::runs {log n {e rise}} {
    set out {}
    foreach line [split [::fetsize::read_file $log] \n] {
        if {[regexp "^FSR ${e}r\\d+\\s+(.*)\$" $line -> rest]} {
            set v [regexp -all -inline {\S+} $rest]
            if {[llength $v] != $n + 1} { ::fetsize::fail 0731 "code density: a run line of $log has [llength $v] values, not [expr {$n + 1}]" }
            lappend out [list [lindex $v 0] [lrange $v 1 end]]
        }
    }
    return $out
}

# The refined code edges of a session's log for START edge e: the midpoint
# of each bracket FSR <e>_e<k> lo hi, k = 1..N; {} where any is missing
# (the sweep never reached that code).
proc fetsize::density::refined {log n e} {
    set got {}
    foreach line [split [::fetsize::read_file $log] \n] {
        if {[regexp "^FSR ${e}_e(\\d+)\\s+(\\S+)\\s+(\\S+)" $line -> k lo hi]} {
            if {![string is double -strict $lo] || ![string is double -strict $hi]} {
                ::fetsize::fail 0737 "code density: code edge $k of the $e START in $log is unreadable ($lo $hi)"
            }
            dict set got $k [expr {($lo + $hi) / 2.0}]
        }
    }
    set out {}
    for {set k 1} {$k <= $n} {incr k} {
        if {![dict exists $got $k]} { return {} }
        lappend out [dict get $got $k]
    }
    return $out
}

# Whether bin k's Z idles high: a rising START idles low and bin 0 inverts
# it, so even bins (1-based after bin 0: bin 2, 4 ...) idle high; a
# falling START idles high, so the odd ones do.
proc fetsize::density::idle_high {k {e rise}} { expr {$k % 2 == ($e eq "rise" ? 0 : 1)} }

# A run's thermometer: 1 for each bin the edge passed (Q, Z as sampled,
# away from its idle level).
proc fetsize::density::passed {qs h {e rise}} {
    set k 0
    lmap q $qs { incr k; expr {[idle_high $k $e] ? $q < $h : $q > $h} }
}

# The figures of one START edge (e) at one corner from its runs ({x qs},
# x ascending), the sweep's step (s) and the refined code edges (s, codes
# 1..N; {}: none, the widths then the sweep's counts times its step):
# codes {x code ...}, edges, widths of codes 1..N-1 (s), lsb, dnl and inl
# (LSB, per code 1..N-1), worst_dnl, worst_inl, monotonic, bubbles (runs
# whose thermometer is not a prefix).
proc fetsize::density::figures {runs step vdd {e rise} {edges {}}} {
    set h [expr {$vdd / 2.0}]
    set codes {}
    set bubbles 0
    set mono 1
    set last -1
    set n 0
    foreach r [lsort -real -index 0 $runs] {
        lassign $r x qs
        set n [llength $qs]
        set t [passed $qs $h $e]
        set c [::tcl::mathop::+ {*}$t]
        if {$t ne [concat [lrepeat $c 1] [lrepeat [expr {$n - $c}] 0]]} { incr bubbles }
        if {$c < $last} { set mono 0 }
        set last $c
        lappend codes $x $c
    }
    set count [lrepeat [expr {$n + 1}] 0]
    foreach {x c} $codes { lset count $c [expr {[lindex $count $c] + 1}] }
    if {[llength $edges] == $n && $n > 1} {
        set widths [lmap a [lrange $edges 0 end-1] b [lrange $edges 1 end] { expr {$b - $a} }]
    } else {
        set widths [lmap k [lrange $count 1 end-1] { expr {$k * $step} }]
    }
    return [dict merge [dict create edge $e codes $codes step $step counts [lrange $count 1 end-1] edges $edges monotonic $mono \
                            bubbles $bubbles first [lindex $codes 1] final [lindex $codes end]] [linearity $widths]]
}

# LSB, DNL and INL of a list of code widths (any unit; the LSB in it).
proc fetsize::density::linearity {widths} {
    set n [llength $widths]
    set lsb [expr {$n ? [::tcl::mathop::+ 0.0 {*}$widths] / $n : 0.0}]
    if {$lsb <= 0} {
        return [dict create widths $widths lsb $lsb dnl {} inl {} worst_dnl Inf worst_inl Inf]
    }
    set dnl [lmap w $widths { expr {$w / $lsb - 1} }]
    set s 0.0
    set inl [lmap d $dnl { set s [expr {$s + $d}] }]
    return [dict create widths $widths lsb $lsb dnl $dnl inl $inl \
                worst_dnl [::tcl::mathfunc::max {*}[lmap d $dnl { expr {abs($d)} }]] \
                worst_inl [::tcl::mathfunc::max {*}[lmap d $inl { expr {abs($d)} }]]]
}

# The gate on one START edge's figures at a corner: every code from 0 to N
# seen, codes monotonic over the interval with no bubble, |DNL| within
# dnl_max (LSB), and, where bin_max is given (ps), the LSB within it. The
# DNL is compared on the widths in whole 1e-6 ps (what a refined edge or a
# sweep step can be told to), |(N - 1) w - S| > dnl_max S (S their sum: no
# division, a width exactly at the limit passes), the LSB as S > (N - 1) x
# bin_max. Returns the failures as sentences.
proc fetsize::density::gate {f dnl_max {bin_max ""}} {
    set out {}
    set n [expr {[llength [dict get $f widths]] + 1}]
    if {[dict get $f first] != 0 || [dict get $f final] != $n} {
        lappend out "the sweep ran from code [dict get $f first] to [dict get $f final], not 0 to $n"
    }
    if {![dict get $f monotonic]} { lappend out "the codes are not monotonic in the START-STOP interval" }
    if {[dict get $f bubbles]} { lappend out "[dict get $f bubbles] run(s) with a bubble in the thermometer" }
    set q [dict get $f lsb]
    set c [lmap w [dict get $f widths] { expr {round($w * 1e18)} }]
    set S [::tcl::mathop::+ 0 {*}$c]
    set k 0
    foreach w [dict get $f widths] x $c {
        incr k
        if {abs(($n - 1) * $x - $S) > $dnl_max * $S} {
            lappend out [format "code %d: width %.2f ps, DNL %+.3f LSB exceeds %s" $k [expr {$w * 1e12}] [expr {$w / $q - 1}] $dnl_max]
        }
    }
    if {$bin_max ne "" && $S > ($n - 1) * $bin_max * 1e6} {
        lappend out [format "LSB %.2f ps exceeds %s ps" [expr {$q * 1e12}] $bin_max]
    }
    return $out
}

# The gate on a corner's figures ({rise f fall f}): each edge's gate, each
# failure named by its edge ("rising START: ..."); an edge missing fails.
proc fetsize::density::gate_both {cf dnl_max {bin_max ""}} {
    set out {}
    foreach e [edges] {
        if {![dict exists $cf $e]} { lappend out "[edge_name $e] START: no figures"; continue }
        foreach m [gate [dict get $cf $e] $dnl_max $bin_max] { lappend out "[edge_name $e] START: $m" }
    }
    return $out
}

proc fetsize::density::edge_name {e} { expr {$e eq "rise" ? "rising" : "falling"} }

# The edge of a corner's figures with the larger LSB (the one judged
# against a bin limit); the first listed where they are equal.
proc fetsize::density::worse {cf} {
    set w [lindex [edges] 0]
    foreach e [edges] { if {[dict get $cf $e lsb] > [dict get $cf $w lsb]} { set w $e } }
    return $w
}

# ---- the sessions -------------------------------------------------------------

# The code density of a bin: subcircuit sub, netlists {corner path} (one
# session per corner, the corners at once). -order: the subcircuit's pins
# in order, named by role (D CLK Q Z and VGND VNB VPB VPWR; default its
# .subckt card's own names); -rundir: the run folder (default
# build/density/<sub>). Returns {corner {rise figures fall figures}}, each
# edge's figures with its runs and expected bin eb (s), the corner's with
# its session's seconds (a cached run's own) and cached (1 when read from
# the cache).
# A corner whose netlist, pin order, settings and bench code are unchanged
# since a run reuses that run's figures (build/density_cache/, claimed
# first: a parallel test wanting the same run waits for it; `cache` 0:
# always simulate).
proc fetsize::density::run {sub netlists args} {
    variable cache
    set o [::fetsize::parse_args density::run {-order "" -rundir ""} $args]
    set rundir [dict get $o rundir]
    if {$rundir eq ""} { set rundir [::fetsize::build_dir density $sub p[pid]] }
    if {![llength $netlists] || [llength $netlists] % 2} {
        ::fetsize::fail 0732 "code density: netlists must be {corner path ...}, not '$netlists'"
    }
    set hs {}
    set out [dict create]
    foreach {corner nl} $netlists {
        if {![file exists $nl]} { ::fetsize::fail 0733 "code density: no netlist $nl" }
        set order [expr {[dict get $o order] eq "" ? [::fetsize::score::pins $nl $sub] : [dict get $o order]}]
        foreach r [roles] {
            if {$r ni $order} { ::fetsize::fail 0734 "code density: $sub's pins ($order) have no $r" }
        }
        set key [key $sub $nl $order $corner]
        if {$cache && ![::fetsize::cache_claim $key]} {
            dict set out $corner [dict merge [::fetsize::read_file $key] {cached 1}]
            continue
        }
        set vdd [::fetsize::spice::corner $corner vdd]
        lappend hs [list $corner $key [::fetsize::spice::launch [file join $rundir $corner] $corner \
                                           [circuit $nl $sub $order $vdd] [control $vdd] density]]
    }
    set t0 [clock seconds]
    try {
        foreach x $hs {
            lassign $x corner key h
            set res [::fetsize::spice::collect $h]
            set n [data density_bins]
            set log [file join $rundir $corner density.log]
            set f {}
            foreach e [edges] {
                if {[dict get $res ${e}_back] > $n} {
                    ::fetsize::fail 0735 "code density at $corner, [edge_name $e] START: STOP stepped back $n bins and the code is still not 0 (see $log)"
                }
                set fe [figures [runs $log $n $e] [dict get $res ${e}_step] [::fetsize::spice::corner $corner vdd] $e \
                            [refined $log $n $e]]
                dict set fe runs [expr {int([dict get $res ${e}_runs])}]
                dict set fe eb [dict get $res ${e}_eb]
                dict set f $e $fe
            }
            dict set f seconds [expr {[file mtime $log] - $t0}]
            ::fetsize::write_file $key "$f\n"
            dict set out $corner [dict merge $f {cached 0}]
        }
    } finally {
        foreach x $hs { ::fetsize::cache_release [lindex $x 1] }
    }
    return [dict create {*}[concat {*}[lmap {corner nl} $netlists { list $corner [dict get $out $corner] }]]]
}

# The cache file of a run: the netlist's elements (names stripped and
# sorted: Magic numbers them differently each run), the pin order, the
# settings, the corner's models and the bench's procedures.
proc fetsize::density::key {sub nl order corner} {
    set text "$sub $corner $order [::fetsize::tdc::data] [::fetsize::spice::models $corner]\n"
    set lines [lmap l [split [::fetsize::read_file $nl] \n] {
        if {$l eq "" || [string match {\**} $l]} continue
        lrange $l 1 end
    }]
    append text [join [lsort $lines] \n]
    foreach p {circuit control edge_control start_pwl one_run runs refined passed idle_high figures linearity} { append text [info body ::fetsize::density::$p] }
    set dir [::fetsize::build_dir density_cache]
    file mkdir $dir
    return [file join $dir $sub.$corner.[format %08x [zlib crc32 $text]]]
}

# The code density of a cell with a bins bench from its R+C extraction in
# dir (default its build, extracted if older than its layout), at the
# corners given (default the phase-1 corners), each netlist compared with
# the layout (FE-0492 refuses any other).
proc fetsize::density::cell {cell {dir ""} {corners ""}} {
    set b [::fetsize::tdc::pins $cell]
    if {[::fetsize::score::kind $b] ne "bins"} {
        ::fetsize::fail 0736 "$cell: its bench is [::fetsize::score::kind $b], not bins"
    }
    if {$dir eq ""} { set dir [::fetsize::build_dir $cell] }
    ::fetsize::netlist::lvs_of $cell $dir
    if {$corners eq ""} { set corners [::fetsize::corners 1] }
    set nets {}
    foreach corner $corners {
        set nl [file join $dir $cell.$corner.rc.spice]
        if {![file exists $nl] || [file mtime $nl] < [file mtime [file join $dir $cell.mag]]} {
            set nl [::fetsize::extract::rc $cell $dir $corner]
        }
        lappend nets $corner [::fetsize::netlist::verify $cell $nl $dir]
    }
    # the roles by the cell's own pin names
    set order [::fetsize::score::pins [lindex $nets 1] $cell]
    set map [dict create [dict get $b in] D [dict get $b clk] CLK [dict get $b q] Q [dict get $b out] Z]
    set order [lmap p $order { expr {[dict exists $map $p] ? [dict get $map $p] : $p} }]
    # the run folder in the build's own, and this process's own: two builds'
    # runs never share one, nor two tests' (emptied first, a shared one
    # would be emptied under another test's session)
    set rundir [file join $dir density p[pid]]
    file delete -force $rundir
    return [run $cell $nets -order $order -rundir $rundir]
}

# One line per corner and START edge: LSB, widths (ps), worst |DNL| and
# |INL|, runs; the corner's session seconds.
proc fetsize::density::summary {figs} {
    set out {}
    dict for {corner cf} $figs {
        foreach e [edges] {
            set f [dict get $cf $e]
            lappend out [format "%s %s START: LSB %.2f ps, widths %s ps, worst |DNL| %.3f, |INL| %.3f LSB, step %.2f ps, %d runs" \
                $corner [edge_name $e] [expr {[dict get $f lsb] * 1e12}] [join [lmap w [dict get $f widths] { format %.2f [expr {$w * 1e12}] }] /] \
                [dict get $f worst_dnl] [dict get $f worst_inl] [expr {[dict get $f step] * 1e12}] [dict get $f runs]]
        }
        lappend out "$corner: session [dict get $cf seconds] s"
    }
    return $out
}

# ---- the report -----------------------------------------------------------------

# The short report <cell>.density.md from the figures ({corner {rise f
# fall f}}). No seconds in it: the build regenerates it and compares.
proc fetsize::density::report {cell figs} {
    set n [data density_bins]
    set s "# $cell: code density\n\n"
    append s "Made by `make views CELL=$cell` (tcl/density.tcl, tech/tdc.tcl) from the cell's R+C extraction at each "
    append s "phase-1 corner, one ngspice session per corner for both START edges. A line of $n bins read, one more before them as START's "
    append s "driver and one after as the last one's load, [expr {[data wire_cap] * 1e15}] fF on each Z; START an ideal "
    append s "ramp (rising, then falling) into bin 0's D (START's edge is named as driven there: bin 0 inverts it, so a rising START reaches the first bin read falling), STOP an ideal ramp on every CLK ([expr {[data ramp] * 1e12}] ps 20-80 %). The "
    append s "START-STOP interval (50 % to 50 %) is swept in steps of [data step_frac] of the expected bin (the line's "
    append s "crossings, first to last, over [expr {$n - 1}]) from code 0 until code $n; every Q is read "
    append s "[expr {[data q_read] * 1e9}] ns after STOP, alternate bins' Q inverted (the element inverts). Each code "
    append s "edge (the interval where the code reaches k) is then halved [data bisect] times between the sweep's two runs "
    append s "around it (to 1/[expr {round(1.0 / [data step_frac]) << [data bisect]}] of the expected bin) and taken as the middle of what is left. A code's "
    append s "width is the interval between its two refined edges; LSB = the mean width of codes "
    append s "1..[expr {$n - 1}] (0 and $n are open); DNL = width / LSB - 1; INL = the running sum of the DNL "
    append s "(end points fitted).\n\n"
    append s "| corner | START | LSB (ps) | widths 1..[expr {$n - 1}] (ps) | DNL (LSB) | INL (LSB) | worst \\|DNL\\| | worst \\|INL\\| | step (ps) | runs | monotonic, no bubble |\n"
    append s "|[string repeat { --- |} 11]\n"
    dict for {corner cf} $figs {
        foreach e [edges] {
            set f [dict get $cf $e]
            append s [format "| %s | %s | %.2f | %s | %s | %s | %.3f | %.3f | %.2f | %d | %s |\n" $corner [edge_name $e] \
                [expr {[dict get $f lsb] * 1e12}] [join [lmap w [dict get $f widths] { format %.2f [expr {$w * 1e12}] }] " "] \
                [join [lmap d [dict get $f dnl] { format %+.3f $d }] " "] [join [lmap d [dict get $f inl] { format %+.3f $d }] " "] \
                [dict get $f worst_dnl] [dict get $f worst_inl] [expr {[dict get $f step] * 1e12}] [dict get $f runs] \
                [expr {[dict get $f monotonic] && ![dict get $f bubbles] ? "yes" : "no"}]]
        }
    }
    set c [data limit_corner]
    append s "\nGoals (spec.yaml codes): a bin of at most [data bin_ps_max] ps at $c, judged on the START edge with the larger "
    append s "LSB, and |DNL| at most [data dnl_lsb_max] LSB on both edges. "
    set miss {}
    if {[dict exists $figs $c]} {
        set w [worse [dict get $figs $c]]
        if {[dict get $figs $c $w lsb] * 1e12 > [data bin_ps_max]} {
            lappend miss [format "the LSB at %s is %.1f ps (%s START, the larger)" $c [expr {[dict get $figs $c $w lsb] * 1e12}] [edge_name $w]]
        }
    }
    dict for {corner cf} $figs {
        foreach e [edges] {
            if {[dict get $cf $e worst_dnl] > [data dnl_lsb_max]} {
                lappend miss [format "worst |DNL| at %s %s START %.3f LSB" $corner [edge_name $e] [dict get $cf $e worst_dnl]]
            }
        }
    }
    append s [expr {[llength $miss] ? "Not met: [join $miss {; }] (UNMET).\n" : "Both met.\n"}]
    return $s
}

# Run the code density on a cell's build and write <dir>/<cell>.density.md.
proc fetsize::density::write {cell dir {build ""}} {
    set f [file join $dir $cell.density.md]
    ::fetsize::write_file $f [report $cell [cell $cell $build]]
    return $f
}

# Whether a cell's bench is the TDC bins bench.
proc fetsize::density::has_bins {name} {
    ::fetsize::extract::load_cell $name
    expr {[::fetsize::score::kind [dict get [set ::${name}::cell] bench]] eq "bins"}
}
