# gen_inv inside Magic: an inverter of N fingers in one row returns its gate
# and contact columns and its extents; the top row is mirrored; a shared
# first contact draws only the source/drain extension after a wider lead;
# a band-aligned n strip ends at yn1; a bad finger count is a numbered
# error. Golden: 01_inv.ok.
source [file join [file dirname [info script]] .. lib.tcl]
set t [fetsize::tech]
set p [dict merge [dict get $t rules] [dict get $t template] {yn0 0.235 yn1 0.885 yp1 2.485 li_low 0.255}]
set dir [fetsize::build_dir primitives_inv]
file delete -force $dir
file mkdir $dir
set s "source [file join $root tcl paint.tcl]\ntech unlock scnfet\ntech unlock scpfet\nsnap internal\n"
append s "load prim -silent\nnamespace import ::fetsize::paint::*\nset p [list $p]\n"
append s {
proc show {what args} {
    if {[catch {uplevel 1 $args} r]} { set r "error: $r" }
    puts "PRIM $what: $r"
}
show inv2    gen_inv $p 2 0.65 0.98 1.0 bottom
show inv1top gen_inv $p 1 0.42 0.42 4.0 top
show shared  gen_inv $p 1 0.42 0.42 6.0 top {lead 0.275 nleft e pleft e}
show band    gen_inv $p 1 0.42 0.5 8.0 bottom {nalign band}
show nofing  gen_inv $p 0 0.42 0.42 0 bottom
show offgrid gen_inv $p 1 0.4234 0.42 0 bottom
}
set out [fetsize::magic $dir $s]
foreach line [split $out \n] {
    if {[string match "PRIM *" $line]} { puts [string range $line 5 end] }
}
