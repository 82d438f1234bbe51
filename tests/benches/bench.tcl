# The independent verification bench: plain SPICE decks with .meas, run by
# ngspice, parsed here. It shares no code with the characteriser
# (tcl/char.tcl, tcl/spice.tcl, tcl/views*.tcl) or the loop's ring bench
# (tcl/codes.tcl): only the cell's extracted netlist, its committed views
# (read by the benches' own readers), the models and spec.yaml come in.
# Needs tests/lib.tcl loaded first (spec, and the package for extraction).
namespace eval bench {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $dir .. ..]]
}
source [file join $bench::dir liberty.tcl]
source [file join $bench::dir tolerances.tcl]
source [file join $bench::dir cells.tcl]
source [file join $bench::dir cell.tcl]
source [file join $bench::dir report.tcl]

# --- corner, netlists --------------------------------------------------------

# The sign-off corners of phase 1, in spec.yaml's order.
proc bench::corners {} {
    set out {}
    dict for {name c} [spec corners] {
        if {[dict get $c phase] <= 1} { lappend out $name }
    }
    return $out
}

# A corner from spec.yaml: models section, temperature, supply.
proc bench::corner {name} {
    set c [spec corners $name]
    return [dict create name $name models [dict get $c models] \
                temp [dict get $c temp] vdd [dict get $c vdd]]
}

proc bench::vdd {corner} { dict get [corner $corner] vdd }

proc bench::models {} {
    string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [spec models]
}

# The cell's R+C netlist of a corner, as the suite rebuilt it from source
# (tests/lib.tcl built); re-extracted if older than any of its sources (the
# cell's generating Tcl, the painter, the template, the tech data).
proc bench::netlist {cell corner} {
    variable root
    set dir [built $cell]
    set f [file join $dir $cell.$corner.rc.spice]
    set srcs [list [file join $root cells $cell $cell.tcl] {*}[glob -directory [file join $root tech] *.tcl] \
                  [file join $root tcl paint.tcl] [file join $root tcl template.tcl]]
    set newest [tcl::mathfunc::max {*}[lmap s $srcs {file mtime $s}]]
    if {![file exists $f] || [file mtime $f] < $newest} {
        fetsize::extract::all $cell {} $dir
    }
    return $f
}

# The rebuilt layout (.mag) of a cell.
proc bench::mag {cell} { file join [built $cell] $cell.mag }

# Layout boundary (um): Magic's FIXED_BBOX in the rebuilt .mag, scaled by the
# .mag's magscale and the kit tech's GDS scalefactor (nm per lambda).
proc bench::boundary {cell} {
    set mag [slurp [mag $cell]]
    if {![regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $mag -> x0 y0 x1 y1]} {
        error "layout: no FIXED_BBOX"
    }
    regexp -line {^magscale (\d+) (\d+)} $mag -> m1 m2
    set tech [slurp [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    if {![regexp {cifoutput.*?scalefactor\s+(\d+)\s} $tech -> nm]} { error "tech: no cifoutput scalefactor" }
    set u [expr {$nm * 1e-3 * $m1 / double($m2)}]
    list [expr {($x1 - $x0) * $u}] [expr {($y1 - $y0) * $u}]
}

# A view the bench compares with must exist: a clear failure, never a skip.
proc bench::need {f what} {
    if {![file exists $f]} { error "bench: $what [file tail $f] is missing ($f)" }
    return $f
}

proc bench::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc bench::spit {f t} {
    file mkdir [file dirname $f]
    set h [open $f w]; puts -nonewline $h $t; close $h
    return $f
}

# Pins of a subckt, in order.
proc bench::pins {text name} {
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)\$" $text -> p]} {
        error "bench: no .subckt $name"
    }
    return [string toupper [string trim $p]]
}

# The netlist with its subckt renamed, so damaged variants sit in one deck.
proc bench::rename {text from to} {
    regsub -nocase -line "^(\\.subckt\\s+)$from\\M" $text "\\1$to" text
    return $text
}

# --- device edits for damaged copies -------------------------------------------

# Extracted device lines: X<n> d g s b model params. A node's base name drops
# Magic's .tN/.nN suffix.
proc bench::base {node} { regsub {\.[tn][0-9]+$} $node "" }

proc bench::device {w type} {
    expr {[string match -nocase x* [lindex $w 0]] && [llength $w] >= 6
          && [string match *__${type}_01v8 [lindex $w 5]]}
}

# Apply cmd to each device line of model type (nfet/pfet) whose gate is pin and
# that touches every node of touch (any terminal, by base name); count: how
# many (all or N). cmd gets the word list {name d g s b model ...} and returns
# the new list.
proc bench::edit {text type pin touch count cmd} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[device $w $type] && [base [lindex $w 2]] eq $pin
            && ($count eq "all" || $n < $count)} {
            set terms [lmap t [lrange $w 1 4] {base $t}]
            set all 1
            foreach t $touch { if {$t ni $terms} { set all 0 } }
            if {$all} {
                incr n
                set line [join [{*}$cmd $w] " "]
            }
        }
        lappend out $line
    }
    if {!$n} { error "bench: no $type device with gate $pin touching $touch" }
    return [join $out \n]
}

# Terminal(s) on node cut off to a fresh dangling node.
proc bench::cut {node w} {
    foreach k {1 3} {
        if {[base [lindex $w $k]] eq $node} { lset w $k cut_[lindex $w 0]_$k }
    }
    return $w
}

proc bench::remodel {model w} { lset w 5 $model; return $w }

# The gates a and b exchanged inside the stacks they share: every device of
# type gated by a or b that touches an inner node (no pin) lying between a
# device gated by a and one gated by b. In a NAND2 that is every A and EN
# nMOS; in a trim cell the tristate units of enable b, not the main inverter
# nor the inverter that makes b's complement.
proc bench::swap_gates {text type a b} {
    set pins [pins $text [lindex [regexp -inline -nocase -line {^\.subckt\s+(\S+)} $text] 1]]
    set on {}
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        set g [base [lindex $w 2]]
        if {[device $w $type] && $g in [list $a $b]} {
            foreach k {1 3} {
                set n [base [lindex $w $k]]
                if {[string toupper $n] ni $pins} { dict set on $g $n 1 }
            }
        }
    }
    set inner {}
    if {[dict exists $on $a] && [dict exists $on $b]} {
        foreach n [dict keys [dict get $on $b]] {
            if {[dict exists $on $a $n]} { lappend inner $n }
        }
    }
    if {![llength $inner]} { error "bench: no inner node between $type devices gated by $a and by $b" }
    set out {}
    set n 0
    foreach line [split $text \n] {
        set w [regexp -inline -all {\S+} $line]
        set g [lindex $w 2]
        if {[device $w $type] && [base $g] in [list $a $b]
            && ([base [lindex $w 1]] in $inner || [base [lindex $w 3]] in $inner)} {
            set from [base $g]
            set to [expr {$from eq $a ? $b : $a}]
            lset w 2 $to[string range $g [string length $from] end]
            set line [join $w " "]
            incr n
        }
        lappend out $line
    }
    return [join $out \n]
}

# A damaged copy of a netlist by a table entry (cells/<cell>/<cell>.bench.tcl):
# {edit type gate touch count cmd} or {swap type a b}.
proc bench::damage_net {text how} {
    set args [lassign $how op]
    switch $op {
        edit { edit $text {*}$args }
        swap { swap_gates $text {*}$args }
        default { error "bench: damage '$op'" }
    }
}

# --- the vectors -------------------------------------------------------------------

# A walk over the input states visiting every state and every single-input
# transition (both directions) once: an Euler circuit of the n-cube, 0...0 first.
proc bench::walk {n} {
    set unused {}
    for {set s 0} {$s < (1 << $n)} {incr s} {
        for {set b 0} {$b < $n} {incr b} { dict lappend unused $s [expr {$s ^ (1 << $b)}] }
    }
    set stack {0}
    set path {}
    while {[llength $stack]} {
        set s [lindex $stack end]
        set next [dict get $unused $s]
        if {[llength $next]} {
            dict set unused $s [lrange $next 1 end]
            lappend stack [lindex $next 0]
        } else {
            lappend path $s
            set stack [lrange $stack 0 end-1]
        }
    }
    set path [lreverse $path]
    return [lmap s $path {
        set v {}
        for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { lappend v [expr {($s >> $b) & 1}] }
        set v
    }]
}

# --- cases: what each instance in a deck is and measures ---------------------------
# A case is a dict: kind, id, dut (subckt), and its own settings. hold is a
# dict input -> 0/1: the side inputs' levels.

# An input's two edges (a rise and a fall, each from the DC state of its
# first level) with the output loaded; out 0: the output is not meant to
# move (a pin with no arc: charge and energy only).
proc bench::arc {id dut pin slew load hold {out 1}} {
    dict create kind arc id $id dut $dut pin $pin slew $slew load $load hold $hold out $out
}
proc bench::static {id dut state} {
    dict create kind static id $id dut $dut state $state
}
proc bench::func {id dut args} {
    dict merge [dict create kind func id $id dut $dut cl 5e-15 rl 1e12 rh 1e12] $args
}

# Thresholds from spec.yaml, as fractions.
proc bench::thresholds {} {
    set t [spec liberty threshold_pct]
    dict create in [expr {[dict get $t input] / 100.0}] out [expr {[dict get $t output] / 100.0}] \
        lo [expr {[dict get $t slew_lower] / 100.0}] hi [expr {[dict get $t slew_upper] / 100.0}] \
        derate [spec liberty slew_derate_from_library]
}

# The full 0-100% ramp whose lo-hi part, derated, is the library slew.
proc bench::ramp {slew} {
    set t [thresholds]
    expr {$slew * [dict get $t derate] / ([dict get $t hi] - [dict get $t lo])}
}

# An edge's window: long enough for the output to settle (checked after
# the run: a window too short is a bench error, not a cell failure).
proc bench::window {c} {
    expr {1e-9 + 2 * [ramp [dict get $c slew]] + 3e4 * [dict get $c load]}
}

# The DUT instance line: subckt pins mapped by name.
proc bench::inst {name dut pins map} {
    set nodes [lmap p $pins {
        if {![dict exists $map $p]} { error "bench: $dut pin $p not mapped" }
        dict get $map $p
    }]
    return "$name $nodes $dut"
}

# Supply and bulk pins to the instance's own supply node p or to ground
# (the model's pg: pin -> p or 0).
proc bench::pg_map {model p} {
    dict map {pin to} [dict get $model pg] { expr {$to eq "p" ? $p : 0} }
}

# Side inputs held at their levels, each by its own source (env_hold).
proc bench::holds {id hold} {
    set map {}
    set net {}
    dict for {pin v} $hold {
        set n h_${id}_[string tolower $pin]
        dict set map $pin $n
        lappend net "Xh_${id}_[string tolower $pin] $n env_hold lvl=$v"
    }
    list $map $net
}

# Netlist, .meas and control lines of one case, and the time it needs.
proc bench::lines_arc {c pins vdd model} {
    set id [dict get $c id]
    set t0 0.2e-9
    set w [window $c]
    set th [thresholds]
    lassign [holds $id [dict get $c hold]] map hnet
    set vi [expr {[dict get $th in] * $vdd}]
    set vo [expr {[dict get $th out] * $vdd}]
    set vl [expr {[dict get $th lo] * $vdd}]
    set vh [expr {[dict get $th hi] * $vdd}]
    set net $hnet
    set m {}
    # edge 1: the input rises from 0 (instance a); edge 2: it falls from vdd (b)
    foreach k {1 2} edge {rise fall} x {a b} start {0 1} {
        set in in_$id$x; set y y_$id$x; set p p_$id$x
        set mp [dict merge [pg_map $model $p] $map [dict create [dict get $model output] $y [dict get $c pin] $in]]
        lappend net [inst Xd_$id$x [dict get $c dut] $pins $mp] \
            [format "Xe_$id$x $in $y $p env_arc tramp=%g cl=%g t0=%g s=%d" \
                 [ramp [dict get $c slew]] [dict get $c load] $t0 $start]
        if {[dict get $c out]} {
            lappend m ".meas tran ${id}_d$k trig v($in) val=$vi $edge=1 targ v($y) val=$vo cross=1" \
                ".meas tran ${id}_s$k trig v($y) val=$vl cross=1 targ v($y) val=$vh cross=1"
        }
        lappend m ".meas tran ${id}_q$k integ i(v.xe_$id$x.vp) from=$t0 to=[expr {$t0 + $w}]" \
            ".meas tran ${id}_c$k integ i(v.xe_$id$x.vin) from=$t0 to=[expr {$t0 + $w}]" \
            ".meas tran ${id}_u$k find v($y) at=$t0" \
            ".meas tran ${id}_v$k find v($y) at=[expr {$t0 + $w}]"
    }
    return [dict create net $net meas $m ctl {} tstop [expr {$t0 + $w}]]
}

proc bench::lines_static {c pins vdd model} {
    set id [dict get $c id]
    lassign [holds $id [dict get $c state]] map hnet
    set map [dict merge [pg_map $model p_$id] $map [dict create [dict get $model output] y_$id]]
    set net [list [inst Xd_$id [dict get $c dut] $pins $map] {*}$hnet "Xe_$id p_$id env_static"]
    set ctl {}
    foreach {k v} [list i "i(v.xe_$id.vp)" y "v(y_$id)"] {
        lappend ctl "let ${id}_$k = $v" "echo BENCH ${id}_$k \$&${id}_$k"
    }
    return [dict create net $net meas {} ctl $ctl tstop 0]
}

# Function instances share the vector sources f_<input> (bench::vector_sources).
proc bench::lines_func {c pins vdd model samples} {
    set id [dict get $c id]
    set map [pg_map $model p_$id]
    foreach pin [dict get $model inputs] { dict set map $pin f_[string tolower $pin] }
    dict set map [dict get $model output] y_$id
    set net [list [inst Xd_$id [dict get $c dut] $pins $map] \
        [format "Xe_$id y_$id p_$id env_func cl=%g rl=%g rh=%g" \
             [dict get $c cl] [dict get $c rl] [dict get $c rh]]]
    set m {}
    set k 0
    foreach t $samples { lappend m ".meas tran ${id}_f[incr k] find v(y_$id) at=$t" }
    return [dict create net $net meas $m ctl {} tstop 0]
}

# PWL sources for the vector walk (vectors in the order of inputs): each vector
# held for step, inputs ramping in tr; returns {lines samples tstop}, a sample
# at the end of each vector.
proc bench::vector_sources {inputs vectors step tr vdd} {
    set lines {}
    foreach pin $inputs b [lsearch -all $inputs *] {
        set v0 [lindex $vectors 0 $b]
        set pts [list 0 [expr {$v0 * $vdd}]]
        set prev $v0
        set k 0
        foreach v [lrange $vectors 1 end] {
            set t [expr {[incr k] * $step}]
            set x [lindex $v $b]
            if {$x != $prev} {
                lappend pts $t [expr {$prev * $vdd}] [expr {$t + $tr}] [expr {$x * $vdd}]
            }
            set prev $x
        }
        lappend lines "Vf_[string tolower $pin] f_[string tolower $pin] 0 PWL([join $pts { }])"
    }
    set samples {}
    for {set k 1} {$k <= [llength $vectors]} {incr k} {
        lappend samples [expr {$k * $step - $tr}]
    }
    return [list $lines $samples [expr {[llength $vectors] * $step}]]
}

# --- decks and runs -------------------------------------------------------------

# The deck of one corner: duts is a dict subckt -> netlist text (the cell and
# its damaged variants, all of the cell model's pins); vectors and step drive
# the function cases; tmax bounds the time step (1 ps: delays of the fastest
# table point within 0.1%). Returns the deck text.
proc bench::deck {corner model duts cases {vectors {}} {step 2e-9} {tmax 1e-12}} {
    variable dir
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set out [list "* independent bench: $corner, [llength $cases] cases" \
        ".lib [models] [dict get $c models]" ".temp [dict get $c temp]" \
        ".param vdd=$vdd" ".include [file join $dir env.sp]"]
    dict for {name text} $duts { lappend out "* --- dut $name" [string trim $text] }
    set tstop 0
    set samples {}
    if {[llength $vectors]} {
        lassign [vector_sources [dict get $model inputs] $vectors $step 20e-12 $vdd] src samples tstop
        lappend out {*}$src
    }
    set meas {}
    set ctl {}
    foreach cs $cases {
        set pins [pins [dict get $duts [dict get $cs dut]] [dict get $cs dut]]
        set kind [dict get $cs kind]
        set r [expr {$kind eq "func" ? [lines_func $cs $pins $vdd $model $samples]
                     : [lines_$kind $cs $pins $vdd $model]}]
        lappend out "* case [dict get $cs id]" {*}[dict get $r net]
        lappend meas {*}[dict get $r meas]
        lappend ctl {*}[dict get $r ctl]
        set tstop [expr {max($tstop, [dict get $r tstop])}]
    }
    lappend out {*}$meas ".control" "set num_threads=1" "op" {*}$ctl
    if {$tstop > 0} { lappend out [format "tran %g %g 0 %g" $tmax [expr {$tstop + 0.1e-9}] $tmax] }
    lappend out "echo BENCH done 1" "quit" ".endc" ".end"
    return [join $out \n]\n
}

# A time-step bound for a window: 1/500 of it, within 2..20 ps. ngspice
# refines its steps at the edges; against a 1 ps bound this moved delays and
# transitions of a 4-bit trim stand-in by at most 0.02 ps at the lightest
# point, 0.2 ps at the middle one and 0.05% at the largest. Test 52 re-runs
# one arc of each cell with a 1 ps bound to show it holds.
proc bench::tmax_for {w} { expr {min(20e-12, max(2e-12, $w / 500.0))} }

# Decks of one corner for cases of a model: timed cases grouped by the time
# they need (a deck runs to its longest case, so a 20 ns point does not drag
# the 2 ns ones), at most chunk to a deck (a bigger matrix costs more than
# its share), each with its own step bound; the static cases in one deck of
# their own (an operating point, no transient). Returns jobs for bench::run:
# <cell>/<corner>/<k> -> {dir deck}.
proc bench::jobs {cell tag corner model duts cases {chunk 8}} {
    set timed {}
    set static {}
    foreach c $cases {
        if {[dict get $c kind] eq "arc"} { lappend timed [list [window $c] $c] } else { lappend static $c }
    }
    set groups {}
    set cur {}
    set w0 0
    foreach wc [lsort -real -index 0 $timed] {
        lassign $wc w c
        if {[llength $cur] && ($w > 1.5 * $w0 || [llength $cur] >= $chunk)} {
            lappend groups [list $w1 $cur]
            set cur {}
        }
        if {![llength $cur]} { set w0 $w }
        set w1 $w
        lappend cur $c
    }
    if {[llength $cur]} { lappend groups [list $w1 $cur] }
    if {[llength $static]} { lappend groups [list 0 $static] }
    set jobs {}
    set k 0
    foreach g $groups {
        lassign $g w cs
        set d [run_dir $cell $tag/$corner/[incr k]]
        dict for {name text} $duts { if {$name ne $cell} { spit [file join $d $name.spice] $text } }
        dict set jobs $cell/$corner/$k [list $d [deck $corner $model $duts $cs {} 2e-9 [tmax_for $w]]]
    }
    return $jobs
}

# Results of bench::run from bench::jobs merged per cell and corner (the
# deck number dropped): <cell>/<corner> -> name -> value.
proc bench::by_corner {res} {
    set out {}
    dict for {tag r} $res {
        set c [file dirname $tag]
        dict set out $c [dict merge [expr {[dict exists $out $c] ? [dict get $out $c] : {}}] $r]
    }
    return $out
}

# A run folder of the benches' own: build/<cell>/run/<tag>/ with .spiceinit.
proc bench::run_dir {cell tag} {
    variable root
    set d [file join $root build $cell run $tag]
    file delete -force $d
    file mkdir $d
    spit [file join $d .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    return $d
}

# Run decks (a dict tag -> {dir deck}) at most two at a time, one ngspice
# session each, the next starting as soon as one ends; returns tag -> results
# (name -> value, lower case).
proc bench::run {jobs {width 2}} {
    variable live 0
    variable outs
    # biggest decks (most instances) first, so the two sessions end together
    set queue [lmap x [lsort -integer -decreasing -index 0 [lmap {tag j} $jobs {
        list [regexp -all -line {^\* case } [lindex $j 1]] $tag
    }]] {lindex $x 1}]
    while {[llength $queue] || $live} {
        while {$live < $width && [llength $queue]} {
            set queue [lassign $queue tag]
            lassign [dict get $jobs $tag] d text
            spit [file join $d bench.sp] $text
            set cwd [pwd]; cd $d
            set ch [open "|ngspice -b bench.sp 2>@1" r]
            cd $cwd
            fconfigure $ch -blocking 0
            set outs($tag) ""
            fileevent $ch readable [list bench::collect $tag $ch $d]
            incr live
        }
        vwait bench::live
    }
    # a session that failed answers every question about it with its error
    set res [dict create]
    foreach tag [dict keys $jobs] {
        if {[catch {parse [lindex [dict get $jobs $tag] 0]} r]} { set r [dict create __error $r] }
        dict set res $tag $r
    }
    return $res
}

# A session's output, gathered as it comes; at its end, bench.out.
proc bench::collect {tag ch d} {
    variable outs
    variable live
    append outs($tag) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        catch {close $ch}
        spit [file join $d bench.out] $outs($tag)
        unset outs($tag)
        incr live -1
    }
}

proc bench::parse {d} {
    set out [slurp [file join $d bench.out]]
    set r [dict create]
    foreach line [split $out \n] {
        if {[regexp {^BENCH (\S+) (\S+)} $line -> k v]} {
            dict set r [string tolower $k] $v
        } elseif {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)(\s|$)} $line -> k v]} {
            dict set r $k $v
        }
    }
    if {![dict exists $r done]} {
        error "bench: ngspice did not finish in $d: [lrange [split [string trim $out] \n] end-8 end]"
    }
    return $r
}

proc bench::get {r key} {
    if {[dict exists $r __error]} { error [dict get $r __error] }
    set key [string tolower $key]
    if {![dict exists $r $key]} { error "bench: measurement $key failed (see bench.out)" }
    return [dict get $r $key]
}

# --- figures from results -----------------------------------------------------------

# An arc case's figures, by output edge: cell_rise/fall, rise/fall_transition,
# rise/fall_energy (supply energy of the edge), cin_rise/fall (input charge /
# VDD on the input's edge), and the sense seen. A case with out 0 (the output
# must not move): cin_rise/fall and in_rise/fall_energy (supply energy of the
# input's edge) only.
proc bench::arc_figures {r c vdd} {
    variable settle
    set id [dict get $c id]
    set th [thresholds]
    # each edge's output before (u) and after (v) it
    lassign [lmap k {u1 v1 u2 v2} {get $r ${id}_$k}] u1 v1 u2 v2
    foreach v [list $u1 $v1 $u2 $v2] {
        if {min($v, $vdd - $v) > $settle * $vdd} {
            error "bench: $id output not settled ($v V): window too short"
        }
    }
    set f [dict create]
    foreach k {1 2} in {rise fall} {
        dict set f cin_$in [expr {abs([get $r ${id}_c$k]) / $vdd}]
    }
    if {![dict get $c out]} {
        if {abs($v1 - $u1) > $settle * $vdd || abs($v2 - $u2) > $settle * $vdd} {
            error "bench: $id: output moved ($u1 -> $v1, $u2 -> $v2 V) on an input with no arc"
        }
        foreach k {1 2} in {rise fall} {
            dict set f in_${in}_energy [expr {-$vdd * [get $r ${id}_q$k]}]
        }
        return $f
    }
    set out1 [expr {$v1 > $u1 ? "rise" : "fall"}]
    set out2 [expr {$v2 > $u2 ? "rise" : "fall"}]
    dict set f out_on_in_rise $out1
    dict set f out_on_in_fall $out2
    dict set f sense [expr {$out1 eq "fall" && $out2 eq "rise" ? "negative_unate"
        : $out1 eq "rise" && $out2 eq "fall" ? "positive_unate" : "non_unate"}]
    foreach k {1 2} out [list $out1 $out2] {
        dict set f cell_$out [get $r ${id}_d$k]
        dict set f ${out}_transition [expr {abs([get $r ${id}_s$k]) / [dict get $th derate]}]
        dict set f ${out}_energy [expr {-$vdd * [get $r ${id}_q$k]}]
    }
    return $f
}

# Leakage power (W) and output level of a static case.
proc bench::static_figures {r c vdd} {
    set id [dict get $c id]
    dict create leakage [expr {-$vdd * [get $r ${id}_i]}] y [get $r ${id}_y]
}

# A function case's sampled output voltages, one per vector.
proc bench::func_samples {r c n} {
    set out {}
    for {set k 1} {$k <= $n} {incr k} { lappend out [get $r [dict get $c id]_f$k] }
    return $out
}

# Logic level of a voltage at full swing, or "bad" outside the swing limit.
proc bench::level {v vdd} {
    variable swing
    if {$v <= $swing * $vdd} { return 0 }
    if {$v >= (1 - $swing) * $vdd} { return 1 }
    return bad
}

# --- comparison --------------------------------------------------------------------------

# Does the Liberty value lib match the bench value sim for an entry of kind?
proc bench::within {kind lib sim} {
    variable tol
    set t [dict get $tol $kind]
    expr {abs($lib - $sim) <= max([dict get $t rel] * abs($lib), [dict get $t abs])}
}

# A value of an entry kind in the unit people read it in.
proc bench::fmt {kind v} {
    lassign [dict get {delay {1e-12 ps} transition {1e-12 ps} energy {1e-15 fJ}
        leakage {1e-12 pW} capacitance {1e-15 fF} area {1 um2}} $kind] u name
    format "%.4g %s" [expr {$v / $u}] $name
}

# Compare; error "mismatch: ..." on a miss, else an ok line.
proc bench::compare {kind what lib sim} {
    set msg "$what: liberty [fmt $kind $lib], bench [fmt $kind $sim]"
    if {![within $kind $lib $sim]} { error "mismatch: $msg" }
    return $msg
}

# The Liberty values just past the tolerance (must fail) and just inside
# (must pass), on each side of the bench value sim: {fail_hi fail_lo pass_hi pass_lo}.
proc bench::just_past {kind sim} {
    variable tol
    set rel [dict get $tol $kind rel]
    set abs [dict get $tol $kind abs]
    set hi [expr {max($sim + $abs, $sim > 0 ? $sim / (1 - $rel) : $sim / (1 + $rel))}]
    set lo [expr {min($sim - $abs, $sim > 0 ? $sim / (1 + $rel) : $sim / (1 - $rel))}]
    set e [expr {0.1 * min($hi - $sim, $sim - $lo)}]
    list [expr {$hi + $e}] [expr {$lo - $e}] [expr {$hi - $e}] [expr {$lo + $e}]
}

# --- the Verilog model ---------------------------------------------------------------------

# The model's ports without power pins: {inputs outputs}, each in the
# module's port order. The USE_POWER_PINS branches are dropped first.
proc bench::verilog_ports {vfile module} {
    set t [slurp [need $vfile "Verilog model"]]
    regsub -all {//[^\n]*} $t "" t
    regsub -all {/\*.*?\*/} $t "" t
    # drop the USE_POWER_PINS branches, line by line
    set keep {}
    set skip 0
    foreach line [split $t \n] {
        if {[regexp {^\s*`ifdef\s+USE_POWER_PINS} $line]} { set skip 1; continue }
        if {$skip && [regexp {^\s*`endif} $line]} { set skip 0; continue }
        if {!$skip} { lappend keep $line }
    }
    set t [join $keep \n]
    set k [string first "module $module" $t]
    if {$k < 0 || ![regexp {^module\s+\S+\s*\(([^)]*)\)\s*;(.*)$} [string range $t $k end] -> ports body]} {
        error "bench: no module $module in [file tail $vfile]"
    }
    set order [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $ports]
    set body [string range $body 0 [string first endmodule $body]]
    set dirs {}
    foreach {-> d names} [regexp -all -inline {\m(input|output)\s+([^;]+);} $body] {
        foreach n [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $names] {
            if {$n ni {wire reg}} { dict set dirs $n $d }
        }
    }
    set in {}; set out {}
    foreach n $order {
        if {![dict exists $dirs $n]} { error "bench: port $n of $module has no direction" }
        if {[dict get $dirs $n] eq "input"} { lappend in $n } else { lappend out $n }
    }
    list $in $out
}

# The output of the committed Verilog model for each vector (values of
# inputs, in order), from Icarus: each vector held for step ns, the output
# sampled at the end of it.
proc bench::verilog_expect {vfile module inputs output vectors step_ns run} {
    need $vfile "Verilog model"
    set tb [list "`timescale 1ns/1ps" "module bench_tb;" "reg [join $inputs {, }];" "wire $output;" \
        "$module dut ([join [lmap p [list {*}$inputs $output] {format .%s(%s) $p $p}] {, }]);" "initial begin"]
    foreach v $vectors {
        set set [join [lmap p $inputs x $v {format "%s = 1'b%s;" $p $x}] " "]
        lappend tb "  $set #$step_ns \$display(\"VEC %b\", $output);"
    }
    lappend tb "  \$finish;" "end" "endmodule"
    spit [file join $run bench_tb.v] [join $tb \n]\n
    set sim [file join $run bench_tb.vvp]
    exec iverilog -g2012 -o $sim [file join $run bench_tb.v] $vfile 2>@1
    set out [exec vvp -n $sim]
    set ys {}
    foreach line [split $out \n] {
        if {[regexp {^VEC (\S)} $line -> y]} { lappend ys $y }
    }
    if {[llength $ys] != [llength $vectors]} { error "bench: Verilog run gave [llength $ys] vectors: $out" }
    return $ys
}

# --- one cell's failure does not stop the others ------------------------------------

# Run body (in the caller's frame) for a cell unless it has failed already; an
# error marks the cell failed, says so, and the test goes on with the other
# cells; bench::finish ends the test failing if any did.
proc bench::try_cell {cell body} {
    variable failed
    if {![info exists failed]} { set failed {} }
    if {[dict exists $failed $cell]} { return }
    set code [catch {uplevel 1 $body} msg opts]
    if {$code == 1} {
        dict set failed $cell $msg
        puts "FAIL: $cell: $msg"
        puts [join [lrange [split [dict get $opts -errorinfo] \n] 1 6] \n]
        return
    }
    return -options $opts $msg
}

proc bench::ok_cell {cell} {
    variable failed
    expr {![info exists failed] || ![dict exists $failed $cell]}
}

proc bench::finish {} {
    variable failed
    if {[info exists failed] && [dict size $failed]} {
        dict for {cell msg} $failed { puts "failed: $cell: $msg" }
        exit 1
    }
}
