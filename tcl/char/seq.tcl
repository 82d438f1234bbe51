# The bench of a sequential cell (info `ff`, tcl/char/ff.tcl), in the
# corner's one ngspice session (namespace fetsize::char, tcl/char.tcl):
#
# State. A static flop's latches are bistable while closed, so a DC
# operating point may land anywhere, the metastable point included. The
# bench ties the slave's storage node (the gate of the output inverter) and
# the master's (the gate of the inverter the slave samples) through
# switches to sources at the state's levels: closed for every operating
# point (the master's only while the clock is high: while low it follows
# its input), opened before an edge that must move them (force_*). The
# storage nodes are found in the netlist by topology (state_nodes), so
# the R+C extraction needs no labels on them. Off, a switch is 1e15 ohm.
#
# CLK->Q: the edge machinery of combinational arcs (bench.tcl: sweep,
# edge), the clock rising from the operating point with the data set
# long before (held since t = -inf) so that Q changes: a Q rise and a
# Q fall per table point.
#
# Setup, hold, minimum pulse width: bisection, tech/liberty.tcl `seq`
# (steps, windows, criterion): see constraint and trial; each trial after
# one clock cycle (see precondition).
#
# Pin power: the clock toggling with the data steady (Q does not move),
# the data toggling with the clock high (see pin_power).

# ---------------------------------------------------------------- state

# The storage nodes of a master-slave flop in the subcircuit `name` of
# path, by topology over nets joined by the netlist's resistors: the
# slave node drives the inverter whose drain is the output (the output of
# function IQ or IQN), the master node drives the inverter whose output
# reaches the slave node through a clocked pass device (that output is a
# gate, the tristate stacks' middle nodes are not). Returns {slave n
# master n} as netlist node names (one fragment of each net).
proc fetsize::char::state_nodes {path name info} {
    lassign [net_graph $path $name] find devs
    set q [lindex [lmap {o f} [outputs $info] { if {![llength [lmap p [vars $f] { if {$p ni [state_vars $info]} continue; set p }]]} continue; set o }] 0]
    set rails [list [$find VGND] [$find VPWR]]
    set gates [lsort -unique [lmap d $devs { $find [lindex $d 1] }]]
    # the inverter whose drain is net n: its gate (a node of it)
    set inv_gate [list apply {{find devs rails n} {
        set out {}
        foreach d $devs {
            lassign $d dr g sr
            set a [$find $dr]
            set b [$find $sr]
            if {($a eq $n && $b in $rails) || ($b eq $n && $a in $rails)} { lappend out $g }
        }
        return $out
    }} $find $devs $rails]
    set sg [{*}$inv_gate [$find $q]]
    if {[llength [lsort -unique [lmap g $sg { $find $g }]]] != 1} {
        ::fetsize::fail 0478 "$path: no single inverter drives $q (gates [lsort -unique $sg]): cannot find the slave's storage node"
    }
    set slave [lindex $sg 0]
    set S [$find $slave]
    set m2 {}
    foreach d $devs {
        lassign $d dr g sr
        foreach {a b} [list [$find $dr] [$find $sr] [$find $sr] [$find $dr]] {
            if {$a eq $S && $b ni $rails && $b ne $S && $b in $gates} { lappend m2 $b }
        }
    }
    set m2 [lsort -unique $m2]
    if {[llength $m2] != 1} {
        ::fetsize::fail 0478 "$path: the slave node $slave has [llength $m2] pass neighbours that drive gates ($m2): cannot find the master"
    }
    set mg [{*}$inv_gate [lindex $m2 0]]
    if {[llength [lsort -unique [lmap g $mg { $find $g }]]] != 1} {
        ::fetsize::fail 0478 "$path: no single inverter drives [lindex $m2 0]: cannot find the master's storage node"
    }
    return [list slave $slave master [lindex $mg 0]]
}

# The subcircuit's devices {d g s b} (sky130_fd_pr MOSFETs, as X cards) and
# a lookup from a node to its net (nodes joined by R cards).
proc fetsize::char::net_graph {path name} {
    set text [string map {"\n+" " "} [::fetsize::read_file $path]]
    set in 0
    set devs {}
    variable ng_parent
    array unset ng_parent
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [lindex $w 1] eq $name} { set in 1; continue }
        if {!$in} continue
        if {$k eq ".ends"} break
        switch -glob -- $k {
            x* {
                set model [lsearch -inline -regexp $w {^sky130_fd_pr__[np]fet}]
                if {$model ne ""} { lappend devs [lrange $w 1 4] }
            }
            r* { ng_union [lindex $w 1] [lindex $w 2] }
        }
    }
    return [list ::fetsize::char::ng_find $devs]
}

proc fetsize::char::ng_find {n} {
    variable ng_parent
    while {[info exists ng_parent($n)] && $ng_parent($n) ne $n} { set n $ng_parent($n) }
    return $n
}

proc fetsize::char::ng_union {a b} {
    variable ng_parent
    set ra [ng_find $a]
    set rb [ng_find $b]
    if {$ra ne $rb} { set ng_parent($ra) $rb }
}

# Bench cards: the forcing switches on the storage nodes of XDUT, each to
# its source (FS slave, FM master), closed by a control (FCS, FCM) at 1.
proc fetsize::char::force_cards {path name info} {
    set n [state_nodes $path $name $info]
    set L [list ".model fe_force sw vt=0.5 vh=0 ron=1 roff=1e15"]
    foreach {k x} {slave S master M} {
        lappend L "VF$x f$x 0 PULSE(0 0 0 1p 1p 1 2)" \
            "SF$x xdut.[dict get $n $k] f$x fc$x 0 fe_force" \
            "VFC$x fc$x 0 PULSE(1 1 0 1p 1p 1 2)"
    }
    return $L
}

# Control lines that hold the state iq through operating points at clock
# level clk: the slave's node at its level, the master's while the clock
# is high (open while low: it follows its input); with release (ns) the
# switches open then.
proc fetsize::char::force {info iq clk vdd {release ""}} {
    set n 1e-9
    # Q = IQ: the slave node (the output inverter's gate) is !IQ, the
    # master's (the slave's source inverter's gate) IQ
    set L [list [hold FS [expr {(!$iq) * $vdd}]] [hold FM [expr {$iq * $vdd}]]]
    foreach x {S M} on [list 1 $clk] {
        if {!$on} {
            lappend L [hold FC$x 0]
        } elseif {$release eq ""} {
            lappend L [hold FC$x 1]
        } else {
            lappend L "alter @vfc[string tolower $x]\[pulse\] = \[ 1 0 [num [expr {$release * $n}]] 1e-12 1e-12 1 2 \]"
        }
    }
    return $L
}

# The forcing of a combinational arc's runs: the state 0 at the side's
# clock level, kept closed (the arc does not move the latch that holds).
proc fetsize::char::force_side {info side vdd} {
    force $info 0 [dict get $side [clock_pin $info]] $vdd
}

# The release time of the forcing before an edge that moves the state.
proc fetsize::char::release_at {} { expr {[data sim t0] / 2.0} }

# ---------------------------------------------------------------- pre-cycle

# A flop in use, not one idle since t = -inf: the series nodes inside the
# feedback tristates float while their clocked device is off and keep the
# charge of the last clock edge; from an operating point they sit at their
# leakage level, which takes milliseconds after a real edge (the setup of
# the edge after a clock cycle is several ps larger). So a constraint
# trial of kind (setup hold high low) starts with one clock cycle
# (tech/liberty.tcl seq `pre`, its `wait` by kind) on the second source in
# series with each input (V<pin>_pre, fetsize::char::circuit), the state
# forced only until it starts: the clock rises at t0 (capturing the state
# the forcing gave) and falls again (clk0 1: a clock that rests high falls
# first, then rises and stays high), and the trial's own stimulus starts
# at t1 as it would at t0 without one. The data keeps the level that gives
# that state through the capturing rise; with move {pin dv ..} (dv: that
# level less the trial's first, in VDD) it then goes to the trial's first
# level while the clock is still high, so that the master takes it at the
# next fall. Each phase of the cycle lasts `phase`; the trial's stimulus
# starts `wait` after it. Returns {lines t1}: control lines and t1 (ns).
proc fetsize::char::precondition {info kind vdd {clk0 0} {move {}}} {
    set p [data seq pre]
    set n 1e-9
    set t0 [data sim t0]
    set rp [ramp [dict get $p slew]]
    set ph [dict get $p phase]
    set v [expr {$clk0 ? -$vdd : $vdd}]
    set L [list "alter @v[string tolower [clock_pin $info]]_pre\[pulse\] = \[ 0 [num $v] [num [expr {$t0 * $n}]] [num [expr {$rp * $n}]] [num [expr {$rp * $n}]] [num [expr {($ph - $rp) * $n}]] 1 \]"]
    # the end of the capturing rise
    set te [expr {$t0 + $rp + ($clk0 ? $ph : 0)}]
    foreach {pin dv} $move {
        # the main source is at the trial's first level; this one adds dv
        # until `hold` after the capturing rise
        set tm [expr {$te + [dict get $p hold]}]
        lappend L "alter @v[string tolower $pin]_pre\[pulse\] = \[ [num [expr {$dv * $vdd}]] 0 [num [expr {$tm * $n}]] [num [expr {$rp * $n}]] [num [expr {$rp * $n}]] 1 2 \]"
    }
    return [list $L [expr {$te + $ph + [dict get $p wait $kind]}]]
}

# Control lines that set every pre-cycle source back to 0 V.
proc fetsize::char::pre_off {info} {
    lmap pin [dict get $info inputs] { hold ${pin}_pre 0 }
}

# ---------------------------------------------------------------- CLK->Q

# The sweep plan of a rising_edge group: the clock rises (edge 1) from
# the operating point with the data at levels where next_state makes the
# output rise, then fall, the state forced to the opposite until release.
proc fetsize::char::edge_plan {info g vdd} {
    set plan {}
    foreach want {1 0} sense {positive_unate negative_unate} {
        lassign [data_for $info [dict get $g to] $want] levels iq
        set pre [lmap {p b} $levels { hold $p [expr {$b * $vdd}] }]
        lappend pre {*}[force $info $iq 0 $vdd [release_at]]
        lappend plan [list 1 $sense $pre]
    }
    return $plan
}

# Data levels {D b ..} at which a clock edge brings output out to level
# want, and the state iq before it (the other).
proc fetsize::char::data_for {info out want} {
    set ds [data_pins $info]
    foreach st [states [llength $ds]] {
        set lv [concat {*}[lmap p $ds b [state_bits $st [llength $ds]] { list $p $b }]]
        set iq [next_state $info $lv]
        if {[out_of_state $info $out $iq] == $want} { return [list $lv [expr {!$iq}]] }
    }
    ::fetsize::fail 0477 "$out never goes to $want on a clock edge"
}

# The clock arcs' internal power less the clock pin's own (its rise_power
# at the same transition, both edges of the output come on the clock's
# rise): a power tool adds a pin's internal power on each of its edges to
# the arc's of the output that switches, as it does with the kit's flops.
proc fetsize::char::clock_share {r} {
    set info [dict get $r info]
    set pin [dict get $r pin_power [clock_pin $info] rise_power]
    set out {}
    foreach g [dict get $r groups] {
        if {[dict get $g type] eq "rising_edge"} {
            foreach q {rise_power fall_power} {
                dict set g tables $q [lmap row [dict get $g tables $q] p $pin { lmap x $row { expr {$x - $p} } }]
            }
        }
        lappend out $g
    }
    dict set r groups $out
    return $r
}

# ---------------------------------------------------------------- leakage

# Leakage (nW by `when` over the inputs and the stored state, as the
# output shows it: "!D&!CLK&!Q"): an operating point per state with the
# state forced; the forcing sources' power counted with the supply's.
proc fetsize::char::seq_leakage {sVar info vdd} {
    upvar 1 $sVar s
    set pins [dict get $info inputs]
    set c [clock_pin $info]
    set q [lindex [lmap g [timing $info] { if {[dict get $g type] ne "rising_edge"} continue; dict get $g to }] 0]
    set all [concat $pins $q]
    set n [llength $all]
    set out {}
    for {set st 0} {$st < (1 << $n)} {incr st} {
        set bits [state_bits $st $n]
        set L {}
        foreach pin $pins b [lrange $bits 0 end-1] { lappend L [hold $pin [expr {$b * $vdd}]] }
        set qb [lindex $bits end]
        set iq [expr {[out_of_state $info $q 1] ? $qb : !$qb}]
        lappend L {*}[force $info $iq [lindex $bits [lsearch $pins $c]] $vdd]
        lappend L "op" "let lk = -[num $vdd]*i(vdd) - v(fs)*i(vfs) - v(fm)*i(vfm)" "let qq = v([onet $info $q])" \
            "echo FSR lk \$&lk" "echo FSR qq \$&qq" "destroy all"
        set r [::fetsize::spice::send s $L]
        if {abs([dict get $r qq] - $qb * $vdd) > [data sim static_tol] * $vdd} {
            ::fetsize::fail 0479 "[dict get $s corner]: leakage state [when $all $st]: $q is [dict get $r qq] V with the state forced: the storage nodes found are not the flop's"
        }
        dict set out [when $all $st] [expr {[dict get $r lk] / [data scale leakage]}]
    }
    return $out
}
