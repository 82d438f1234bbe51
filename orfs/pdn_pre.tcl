# PRE_PDN_TCL of orfs/fetsize.mk: the double-height rows taken out before
# pdngen draws its follow-pin rails (tcl/openroad/dh_rows.tcl says why);
# orfs/pdn_post.tcl, run in the same openroad after pdngen, puts them back.
foreach f {common dh_rows} { source [file join $::env(FETSIZE_ROOT) tcl openroad $f.tcl] }
set ::fetsize_dh_rows [fetsize::or::dh_rows_hide]
puts "fetsize: [llength $::fetsize_dh_rows] double-height rows hidden from pdngen"
