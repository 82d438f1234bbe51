# The Elmore model: the delay of a switching network as the sum over its
# charged nodes of node capacitance times the resistance shared with the
# output's path to the rail (Weste & Harris 4.3.5; exercises 8.15-8.16).
#
# Three layers, each usable alone:
#   network  the general form: a resistor graph to the rail (node "0"),
#            the node capacitances, the output; the shared resistance is
#            the transfer resistance (G^-1)[k][out], which reduces to the
#            common path on a tree.
#   stack    a series stack from widths and node capacitances in the
#            textbook's units (R/width per device, C per node): its delay and
#            the parasitic delay from each input (nodes between that input's
#            device and the output charged, those below already
#            discharged), in units of the unit inverter's 3RC.
#   arc      an extracted cell: switch-level states of the R+C netlist
#            before and after an input edge, each stage that switches timed
#            by `network` with SKY130 values (tcl/elmore.tcl `device`):
#            device resistance per um and gate/junction capacitance from the
#            kit's models, measured by ngspice once per corner; AD/PD and
#            wiring capacitance from the cell's own extracted netlist.

namespace eval fetsize::elmore {}

# Delay at out of a network: edges {a b conductance ...} ("0" the rail),
# caps {node C ...} of the charged nodes. Units are the caller's
# (1/R and C, or S and F).
proc fetsize::elmore::network {edges caps out} {
    set nodes [list $out]
    foreach {a b g} $edges {
        foreach n [list $a $b] { if {$n ne "0" && $n ni $nodes} { lappend nodes $n } }
    }
    set n [llength $nodes]
    for {set i 0} {$i < $n} {incr i} { set idx([lindex $nodes $i]) $i }
    # conductance matrix with the rail grounded
    set G [lrepeat $n [lrepeat $n 0.0]]
    foreach {a b g} $edges {
        foreach {p q} [list $a $b $b $a] {
            if {$p eq "0"} continue
            set i $idx($p)
            lset G $i $i [expr {[lindex $G $i $i] + $g}]
            if {$q ne "0"} { lset G $i $idx($q) [expr {[lindex $G $i $idx($q)] - $g}] }
        }
    }
    # G v = e_out: v[k] is the transfer resistance from k to out (G symmetric)
    set v [solve $G [lmap x $nodes {expr {$x eq $out ? 1.0 : 0.0}}]]
    set d 0.0
    dict for {k c} $caps {
        if {![info exists idx($k)]} { ::fetsize::fail 0951 "elmore: node '$k' has no path in the network" }
        set d [expr {$d + $c * [lindex $v $idx($k)]}]
    }
    return $d
}

# Gaussian elimination with partial pivoting; a floating node is an error.
proc fetsize::elmore::solve {A b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} { lset A $i [concat [lindex $A $i] [lindex $b $i]] }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $A $r $c]) > abs([lindex $A $p $c])} { set p $r }
        }
        if {abs([lindex $A $p $c]) < 1e-30} { ::fetsize::fail 0952 "elmore: a node has no path to the rail" }
        set t [lindex $A $p]; lset A $p [lindex $A $c]; lset A $c $t
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $A $r $c] / [lindex $A $c $c]}]
            if {$f == 0} continue
            set row [lindex $A $r]
            set piv [lindex $A $c]
            lset A $r [lmap x $row y $piv {expr {$x - $f * $y}}]
        }
    }
    return [lmap i [lsearch -all [lrepeat $n x] x] {expr {[lindex $A $i $n] / [lindex $A $i $i]}}]
}

# A series stack, devices listed from the rail up (the rail's device first),
# widths in units of the unit device (resistance R / w), caps the node
# capacitances above each device (the last: the output), in C. Returns
# {delay D parasitic {p_top ... p_rail}}: D the Elmore delay in RC with
# every node charged; the parasitic delay from each input, output side
# first (the textbook's D to A), in units of 3RC.
proc fetsize::elmore::stack {widths caps} {
    if {[llength $widths] != [llength $caps] || ![llength $widths]} {
        ::fetsize::fail 0953 "elmore: stack of [llength $widths] widths and [llength $caps] node capacitances"
    }
    foreach w [concat $widths $caps] {
        if {![string is double -strict $w] || $w <= 0} { ::fetsize::fail 0954 "elmore: '$w' is not a positive number" }
    }
    set edges {}
    set below 0
    set i 0
    foreach w $widths {
        incr i
        lappend edges $below n$i [expr {double($w)}]
        set below n$i
    }
    set out n$i
    set par {}
    for {set k $i} {$k >= 1} {incr k -1} {
        # input k switches last: nodes n_k .. out are charged
        set c [dict create]
        for {set j $k} {$j <= $i} {incr j} { dict set c n$j [lindex $caps [expr {$j - 1}]] }
        lappend par [expr {[network $edges $c $out] / 3.0}]
    }
    return [dict create delay [expr {[lindex $par end] * 3.0}] parasitic $par]
}

# ---------------------------------------------------------------- SKY130
# Device values per corner from the kit's models, measured once by ngspice
# (one session per corner) on 1 um wide devices of the cell's length, and
# cached in build/elmore/<corner>.dict:
#   r      ohm um: the mean of V/I at Vds = VDD and VDD/2, gate at the
#          rail (the switching resistance of a discharge from VDD to VDD/2)
#   cg     F/um: gate charge over a 0 -> VDD gate swing, source and drain
#          at the rail, over VDD
#   ca cp  F/um2, F/um: junction charge per unit AD and per unit PD beyond
#          the gate edge (the models count PD with the gate edge, perMod
#          1: PD = 2 on a 1 um device is 1 um of sidewall) over a 0 -> VDD
#          drain swing of an off device, over VDD
#   cov    F/um: the same swing with AD = PD = 0: the gate-drain overlap
#          and the gate-edge junction, per um of width
# A terminal's capacitance: cov W + ca AD + cp max(PD - W, 0).
proc fetsize::elmore::device {corner} {
    variable dev
    if {[info exists dev($corner)]} { return $dev($corner) }
    set f [::fetsize::build_dir elmore $corner.dict]
    set models [::fetsize::spice::models $corner]
    if {[file exists $f]} {
        set d [::fetsize::read_file $f]
        if {[dict get $d models] eq $models} { return [set dev($corner) [dict get $d values]] }
    }
    set devs [::fetsize::tech devices]
    set l [dict get $devs nfet l]
    set ckt "VDD vdd 0 \{vdd\}\nVH h 0 \{vdd/2\}\n"
    set ctl {}
    set vdd [::fetsize::spice::corner $corner vdd]
    foreach t {nfet pfet} {
        set m [dict get $devs $t model]
        # on: gate and bulk at their rails; drain at VDD and VDD/2 off the source
        if {$t eq "nfet"} { lassign {vdd 0 0} g s b } else { lassign {0 vdd vdd} g s b }
        set dfull [expr {$t eq "nfet" ? "vdd" : "0"}]
        set dhalf h
        append ckt "VI1$t d1$t $dfull 0\nX1$t d1$t $g $s $b $m w=1 l=$l\n"
        append ckt "VI2$t d2$t $dhalf 0\nX2$t d2$t $g $s $b $m w=1 l=$l\n"
        # gate swing (source, drain at the rail) and drain swings of an off device
        set up "PULSE(0 \{vdd\} 0.1n 1n 1n 10n 20n)"
        set dn "PULSE(\{vdd\} 0 0.1n 1n 1n 10n 20n)"
        set sw [expr {$t eq "nfet" ? $up : $dn}]
        append ckt "VG$t g$t 0 $sw\nX3$t $s g$t $s $b $m w=1 l=$l\n"
        foreach {k ad pd} {o 0 0 a 1 0 p 0 2} {
            append ckt "VJ$k$t j$k$t 0 $sw\nX4$k$t j$k$t $s $s $b $m w=1 l=$l ad=$ad pd=$pd as=0 ps=0\n"
        }
        lappend ctl "meas op i1$t find i(VI1$t)" "meas op i2$t find i(VI2$t)"
    }
    set lines [list "op" {*}[lmap c $ctl {string map {"meas op" "let"} [regsub {find } $c "= "]}]]
    foreach t {nfet pfet} {
        lappend lines "let r$t = abs($vdd / i1$t / 2) + abs($vdd / 2 / i2$t / 2)" "echo FSR r$t \$&r$t"
    }
    lappend lines "tran 5p 2.2n"
    foreach t {nfet pfet} {
        lappend lines "meas tran qg$t integ i(VG$t) from=0 to=2.2n"
        foreach k {o a p} { lappend lines "meas tran q$k$t integ i(VJ$k$t) from=0 to=2.2n" }
        foreach k {g o a p} { lappend lines "let c$k$t = abs(q$k$t) / $vdd" "echo FSR c$k$t \$&c$k$t" }
    }
    set r [::fetsize::spice::run [::fetsize::build_dir elmore run_$corner] $corner $ckt [join $lines \n] elmore]
    set v [dict create]
    foreach t {nfet pfet} {
        set co [dict get $r co$t]
        dict set v $t [dict create r [dict get $r r$t] cg [dict get $r cg$t] cov $co \
                           ca [expr {[dict get $r ca$t] - $co}] cp [expr {([dict get $r cp$t] - $co) / 1.0}]]
    }
    file mkdir [file dirname $f]
    ::fetsize::write_file $f [dict create models $models values $v]
    return [set dev($corner) $v]
}

# An extracted netlist's subckt, flat: {pins {..} devs {{type d g s w l ad pd as ps} ..}
# caps {{a b C} ..} wires {{a b} ..}} (R elements are wires: joined, not
# timed; the device resistance dominates a cell's stages).
proc fetsize::elmore::parse {netlist subckt} {
    set devs {}; set caps {}; set wires {}; set pins {}
    set in 0
    set text [string map {"\n+" " "} [::fetsize::read_file $netlist]]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s+(.*)" $line -> p]} { set pins $p; set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} break
        switch -regexp -- $line {
            {^[Xx]} {
                set f [split [regsub -all {\s+} $line " "] " "]
                set model [lindex $f 5]
                if {![regexp {(n|p)fet} $model -> t]} continue
                set kv [dict create ad 0 pd 0 as 0 ps 0]
                foreach a [lrange $f 6 end] { lassign [split $a =] k v; dict set kv [string tolower $k] [value $v] }
                if {![dict exists $kv w] || ![dict exists $kv l]} { ::fetsize::fail 0957 "elmore: $netlist: no w= or l= in '$line'" }
                lappend devs [list ${t}fet {*}[lrange $f 1 3] {*}[lmap k {w l ad pd as ps} {dict get $kv $k}]]
            }
            {^[Cc]} { lappend caps [list [lindex $line 1] [lindex $line 2] [value [lindex $line 3]]] }
            {^[Rr]} { lappend wires [list [lindex $line 1] [lindex $line 2]] }
        }
    }
    if {!$in} { ::fetsize::fail 0955 "elmore: no .subckt $subckt in $netlist" }
    return [dict create pins $pins devs $devs caps $caps wires $wires]
}

# A SPICE number with its scale suffix.
proc fetsize::elmore::value {v} {
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[afpnumk])?$} $v -> n s]} {
        set m [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $s]]
        return [expr {$n * $m}]
    }
    ::fetsize::fail 0956 "elmore: '$v' is not a SPICE number"
}

# Nets of a parsed netlist: every node mapped to its net (nodes joined by
# wires), the net named by its pin where it has one.
proc fetsize::elmore::nets {N} {
    array set up {}
    proc find {upVar x} {
        upvar 1 $upVar up
        while {[info exists up($x)] && $up($x) ne $x} { set x $up($x) }
        return $x
    }
    foreach w [dict get $N wires] {
        lassign $w a b
        set ra [find up $a]; set rb [find up $b]
        if {$ra ne $rb} { set up($ra) $rb }
    }
    set all {}
    foreach d [dict get $N devs] { lappend all {*}[lrange $d 1 3] }
    foreach c [dict get $N caps] { lappend all {*}[lrange $c 0 1] }
    foreach w [dict get $N wires] { lappend all {*}$w }
    lappend all {*}[dict get $N pins]
    set name [dict create]
    foreach p [dict get $N pins] { dict set name [find up $p] $p }
    set map [dict create]
    foreach n [lsort -unique $all] {
        set r [find up $n]
        dict set map $n [expr {[dict exists $name $r] ? [dict get $name $r] : $r}]
    }
    return $map
}

# Steady state of every net from the pins' values (VPWR 1, VGND 0): a net
# reached from VPWR through on devices is 1, from VGND 0; iterated until
# nothing changes. Returns net -> 0/1/X.
proc fetsize::elmore::settle {N map inputs} {
    set v [dict merge [dict create VPWR 1 VGND 0] $inputs]
    for {set it 0} {$it < 50} {incr it} {
        set reach [dict create]
        foreach rail {VPWR VGND} {
            foreach n [reach $N $map $v $rail] { dict lappend reach $n $rail }
        }
        set next [dict merge [dict create VPWR 1 VGND 0] $inputs]
        dict for {n rs} $reach {
            if {[dict exists $inputs $n] || $n in {VPWR VGND}} continue
            dict set next $n [expr {[llength $rs] == 1 ? ($rs eq "VPWR" ? 1 : 0) : "X"}]
        }
        if {$next eq $v} break
        set v $next
    }
    return $v
}

# A device conducts: an nfet's gate at 1, a pfet's at 0.
proc fetsize::elmore::on {d map v} {
    set g [dict get $map [lindex $d 2]]
    if {![dict exists $v $g]} { return 0 }
    expr {[dict get $v $g] eq ([lindex $d 0] eq "nfet" ? 1 : 0)}
}

# Nets reached from net through conducting devices (not through a rail or
# a driven pin other than the start).
proc fetsize::elmore::reach {N map v start} {
    set seen [list $start]
    set todo [list $start]
    while {[llength $todo]} {
        set todo [lassign $todo n]
        if {$n ne $start && ($n in {VPWR VGND})} continue
        foreach d [dict get $N devs] {
            if {![on $d $map $v]} continue
            set a [dict get $map [lindex $d 1]]; set b [dict get $map [lindex $d 3]]
            foreach {x y} [list $a $b $b $a] {
                if {$x eq $n && $y ni $seen} { lappend seen $y; lappend todo $y }
            }
        }
    }
    return $seen
}

# Capacitance of every net (F): device terminals by the corner's values
# (`device`), extracted capacitors to both their nets (coupling counted
# once to each side, as to ground), load on the nets given.
proc fetsize::elmore::caps {N map corner load} {
    set dv [device $corner]
    set l0 [dict get [::fetsize::tech devices] nfet l]
    set c [dict create]
    foreach d [dict get $N devs] {
        lassign $d t dn gn sn w l ad pd as ps
        set k [dict get $dv $t]
        add c [dict get $map $gn] [expr {[dict get $k cg] * $w * $l / $l0}]
        foreach {n a p} [list $dn $ad $pd $sn $as $ps] {
            set net [dict get $map $n]
            set x [expr {[dict get $k cov] * $w + [dict get $k ca] * $a + [dict get $k cp] * max($p - $w, 0)}]
            add c $net $x
        }
    }
    foreach e [dict get $N caps] {
        lassign $e a b x
        set a [dict get $map $a]; set b [dict get $map $b]
        if {$a eq $b} continue
        foreach n [list $a $b] { add c $n $x }
    }
    dict for {n x} $load { add c $n $x }
    return $c
}

proc fetsize::elmore::add {dVar k x} {
    upvar 1 $dVar d
    dict set d $k [expr {([dict exists $d $k] ? [dict get $d $k] : 0.0) + $x}]
}

# The Elmore delay (s) of net out switching to val after the gates changed
# from state v0 to v1: the conducting network from out to the rail in v1,
# the nets joined to out in v0 charged.
proc fetsize::elmore::stage {N map corner C v0 v1 out} {
    set dv [device $corner]
    set l0 [dict get [::fetsize::tech devices] nfet l]
    set rail [expr {[dict get $v1 $out] ? "VPWR" : "VGND"}]
    set net [reach $N $map $v1 $out]
    if {$rail ni $net} { ::fetsize::fail 0958 "elmore: $out has no path to $rail after the edge" }
    set edges {}
    foreach d [dict get $N devs] {
        if {![on $d $map $v1]} continue
        set a [dict get $map [lindex $d 1]]; set b [dict get $map [lindex $d 3]]
        if {$a ni $net || $b ni $net || $a eq $b} continue
        set g [expr {[lindex $d 4] * $l0 / [lindex $d 5] / [dict get $dv [lindex $d 0] r]}]
        lappend edges [expr {$a eq $rail ? 0 : $a}] [expr {$b eq $rail ? 0 : $b}] $g
    }
    set charged [dict create]
    foreach n [reach $N $map $v0 $out] {
        if {$n in $net && $n ne $rail && $n ni {VPWR VGND}} { dict set charged $n [dict get $C $n] }
    }
    return [network $edges $charged $out]
}

# An arc of an extracted cell: pin from goes edge (rise|fall) with the
# other inputs at side ({pin value}), load {net F} on the outputs. Every
# net that switches is a stage, timed from the latest of the stages (or
# the input) on its conducting devices' gates. Returns {net {value delay}}
# for every pin of the subckt that switches.
proc fetsize::elmore::arc {netlist subckt corner from edge side {load {}}} {
    set N [parse $netlist $subckt]
    set map [nets $N]
    if {$from ni [dict get $N pins]} { ::fetsize::fail 0959 "elmore: $subckt has no pin '$from'" }
    set b [expr {$edge eq "rise" ? 1 : 0}]
    set v0 [settle $N $map [dict merge $side [dict create $from [expr {!$b}]]]]
    set v1 [settle $N $map [dict merge $side [dict create $from $b]]]
    set C [caps $N $map $corner $load]
    set t [dict create $from 0.0]
    # stages in order of their triggers (at most one pass per net)
    set changed [lmap n [dict keys $v1] {
        expr {$n ne $from && [dict exists $v0 $n] && [dict get $v0 $n] ne [dict get $v1 $n] && [dict get $v1 $n] ne "X" ? $n : [continue]}
    }]
    for {set pass 0} {$pass <= [llength $changed]} {incr pass} {
        foreach n $changed {
            if {[dict exists $t $n]} continue
            # triggers: gates of the devices that switched on in its network
            set net [reach $N $map $v1 $n]
            set ready 1; set t0 0.0
            foreach d [dict get $N devs] {
                set g [dict get $map [lindex $d 2]]
                set a [dict get $map [lindex $d 1]]; set s [dict get $map [lindex $d 3]]
                if {$a ni $net && $s ni $net} continue
                if {![on $d $map $v1] || [on $d $map $v0]} continue
                if {![dict exists $t $g]} { set ready 0; break }
                set t0 [expr {max($t0, [dict get $t $g])}]
            }
            if {$ready} { dict set t $n [expr {$t0 + [stage $N $map $corner $C $v0 $v1 $n]}] }
        }
    }
    set out [dict create]
    foreach p [dict get $N pins] {
        if {$p in $changed && [dict exists $t $p]} { dict set out $p [list [dict get $v1 $p] [dict get $t $p]] }
    }
    return $out
}

# ---------------------------------------------------------------- benches
# The Elmore counterpart of a candidate's bench figures, from its R+C
# netlists in dir, before any simulation: per corner
#   chain  tr tf: the bench arc's output edges, loaded by a copy's input
#          (its input net's capacitance) and the bench wire
#   ring   periods {P0 Plast}, lsb: the start gate and the stages, each
#          edge of each, at the first and the last code, each stage loaded
#          by the next one's input
#   line   tr tf: forward (in -> out) plus return (ret -> back) at sel 1,
#          each loaded by the next unit's input and the wire
#   other  the kind's own K::elmore cell netlist corner (bins: tcl/tdc.tcl)
proc fetsize::elmore::bench {cell dir} {
    upvar #0 ::${cell}::cell geom
    set b [dict get $geom bench]
    set wire [dict get [::fetsize::tech tune] wire_cap]
    set out [dict create]
    foreach corner [::fetsize::corners 1] {
        set nl [file join $dir $cell.$corner.rc.spice]
        switch -- [::fetsize::score::kind $b] {
            chain {
                set in [dict get $b in]; set y [dict get $b out]
                set ld [dict create $y [expr {[pin_cap $nl $cell $corner $in] + $wire}]]
                set f [dict create]
                foreach e {rise fall} {
                    lassign [dict get [arc $nl $cell $corner $in $e [dict get $b hold] $ld] $y] v d
                    dict set f [expr {$v ? "tr" : "tf"}] $d
                }
            }
            line {
                set f [dict create tr 0.0 tf 0.0]
                set ld [dict create [dict get $b out] [expr {[pin_cap $nl $cell $corner [dict get $b in]] + $wire}] \
                            [dict get $b back] [expr {[pin_cap $nl $cell $corner [dict get $b ret]] + $wire}]]
                foreach {from to side} [list [dict get $b in] [dict get $b out] [list [dict get $b sel] 1 [dict get $b ret] 0] \
                                             [dict get $b ret] [dict get $b back] [list [dict get $b sel] 1 [dict get $b in] 0]] {
                    foreach e {rise fall} k {tr tf} {
                        lassign [dict get [arc $nl $cell $corner $from $e $side $ld] $to] v d
                        dict set f $k [expr {[dict get $f $k] + $d}]
                    }
                }
                dict set f unit [expr {([dict get $f tr] + [dict get $f tf]) / 2}]
            }
            ring { set f [ring $cell $nl $corner] }
            default {
                # a kind that gives its own (tcl/tdc.tcl: bins)
                set ns [::fetsize::score::ns $cell]
                if {[info commands ${ns}::elmore] eq ""} {
                    ::fetsize::fail 0960 "elmore: $cell: no Elmore estimate for bench kind '[::fetsize::score::kind $b]'"
                }
                set f [${ns}::elmore $cell $nl $corner]
            }
        }
        dict set out $corner $f
    }
    return $out
}

# The capacitance of a pin's net (F): what it loads its driver with.
proc fetsize::elmore::pin_cap {netlist subckt corner pin} {
    set N [parse $netlist $subckt]
    set C [caps $N [nets $N] $corner {}]
    return [dict get $C $pin]
}

# A trim ring's periods at its first and last code: the start gate's two
# edges plus every stage's, each stage loaded by the next stage's input.
proc fetsize::elmore::ring {cell nl corner} {
    set s [::fetsize::codes::settings $cell]
    set start [dict get $s start]
    ::fetsize::extract::load_cell $start
    upvar #0 ::${start}::cell sg
    set snl [::fetsize::codes::start_netlist $start $corner]
    set sb [dict get $sg bench]
    set in [dict get $s in]; set y [dict get $s out]
    set cin [pin_cap $nl $cell $corner $in]
    set st 0.0
    foreach e {rise fall} {
        lassign [dict get [arc $snl $start $corner [dict get $sb in] $e [dict get $sb hold] [dict create [dict get $sb out] $cin]] [dict get $sb out]] - d
        set st [expr {$st + $d}]
    }
    set bits [dict get $s bits]
    set last [expr {(1 << [llength $bits]) - 1}]
    set ps {}
    foreach code [list 0 $last] {
        set side [dict create]
        set i 0
        foreach b $bits { dict set side $b [expr {($code >> $i) & 1}]; incr i }
        set d 0.0
        foreach e {rise fall} {
            lassign [dict get [arc $nl $cell $corner $in $e $side [dict create $y $cin]] $y] - x
            set d [expr {$d + $x}]
        }
        lappend ps [expr {$st + [dict get $s stages] * $d}]
    }
    return [dict create periods $ps lsb [expr {([lindex $ps 0] - [lindex $ps 1]) / $last}]]
}

# The gap: ngspice over Elmore of each figure the estimate has, per corner
# ({corner {key ratio}}), from a simulated candidate's figures and its
# estimate. The loop scales later estimates by it (calibrate).
proc fetsize::elmore::gap {figs est} {
    set out [dict create]
    dict for {c f} $est {
        foreach k {tr tf unit lsb} {
            if {[dict exists $f $k] && [dict exists $figs $c $k] && [dict get $f $k] > 0} {
                dict set out $c $k [expr {[dict get $figs $c $k] / [dict get $f $k]}]
            }
        }
    }
    return $out
}

proc fetsize::elmore::calibrate {est gap} {
    dict for {c f} $est {
        dict for {k v} $f {
            if {[dict exists $gap $c $k]} { dict set est $c $k [expr {$v * [dict get $gap $c $k]}] }
        }
    }
    return $est
}

# A candidate's score as its Elmore estimate (calibrated) gives it: the
# bench's own terms that the estimate has (lower is better): chain, the
# geometric mean of the mean delay times the area; ring, the LSB term and
# the area; line, the step and rise/fall terms and the area. Used to order
# candidates, never to choose one.
proc fetsize::elmore::score {cell est area} {
    upvar #0 ::${cell}::cell geom
    switch -- [::fetsize::score::kind [dict get $geom bench]] {
        chain {
            set lp 0.0
            dict for {c f} $est { set lp [expr {$lp + log(([dict get $f tr] + [dict get $f tf]) / 2 * 1e12)}] }
            return [expr {exp($lp / [dict size $est]) * $area}]
        }
        ring {
            set w [dict get [::fetsize::tech tune] ring]
            set lsb [expr {[dict get $est [dict get $w lsb_corner] lsb] * 1e12}]
            if {$lsb <= 0} { return Inf }
            return [expr {[dict get $w w_lsb] * abs(log($lsb / [::fetsize::score::lsb_target $cell])) + [dict get $w w_area] * log($area)}]
        }
        line {
            set unit [expr {[dict get $est [::fetsize::line::data step_corner] unit] * 1e12}]
            set mm 0.0
            dict for {c f} $est { set mm [expr {max($mm, abs([dict get $f tr] - [dict get $f tf]) / [dict get $f unit])}] }
            return [expr {[::fetsize::line::data w_step] * abs(log($unit / [::fetsize::line::target]))
                          + [::fetsize::line::data w_match] * $mm + [::fetsize::line::data w_area] * log($area)}]
        }
    }
    set ns [::fetsize::score::ns $cell]
    if {[info commands ${ns}::elmore_score] ne ""} { return [${ns}::elmore_score $cell $est $area] }
    ::fetsize::fail 0960 "elmore: $cell: no Elmore estimate for its bench kind"
}
