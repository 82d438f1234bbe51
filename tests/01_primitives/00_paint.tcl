# The painter's primitives inside Magic: each returns the extents it drew;
# off-grid and unknown input are numbered errors. Golden: 00_paint.ok.
source [file join [file dirname [info script]] .. lib.tcl]
set t [fetsize::tech]
set p [dict merge [dict get $t rules] [dict get $t template]]
set dir [fetsize::build_dir primitives]
file delete -force $dir
file mkdir $dir
set s "source [file join $root tcl paint.tcl]\ntech unlock scnfet\ntech unlock scpfet\nsnap internal\n"
append s "load prim -silent\nnamespace import ::fetsize::paint::*\nset p [list $p]\n"
append s {
proc show {what args} {
    if {[catch {uplevel 1 $args} r]} { set r "error: $r" }
    puts "PRIM $what: $r"
}
show rect   gen_rect metal1 0 0 1.2 0.48
show wire   gen_wire locali 0.17 0.5 1.0 0.5 2.0
show mcon   gen_contact $p mcon 0.5 0.0
show pc     gen_contact $p pc 3.0 1.0
show column ::fetsize::paint::contact_column $p 0.335 0.855
show column1 ::fetsize::paint::contact_column $p 0.335 0.6
show tran   gen_tran $p n 4.0 0.235 0.885 {c g d g c} 0.335 0.825
show offgrid gen_rect poly 0 0 0.1234 1
show empty  gen_rect poly 1 1 1 2
show badcut gen_contact $p via9 0 0
show nocol  ::fetsize::paint::contact_column $p 0.3 0.4
}
set out [fetsize::magic $dir $s]
foreach line [split $out \n] {
    if {[string match "PRIM *" $line]} { puts [string range $line 5 end] }
}
