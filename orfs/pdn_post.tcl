# POST_PDN_TCL of orfs/fetsize.mk: the double-height rows orfs/pdn_pre.tcl
# took out before pdngen, back as they were.
if {![info exists ::fetsize_dh_rows]} {
    error "FE-0651: orfs/pdn_post.tcl: no rows saved: PRE_PDN_TCL is not orfs/pdn_pre.tcl"
}
fetsize::or::dh_rows_restore $::fetsize_dh_rows
puts "fetsize: [llength $::fetsize_dh_rows] double-height rows restored after pdngen"
