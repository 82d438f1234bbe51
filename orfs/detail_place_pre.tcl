# PRE_DETAIL_PLACE_TCL of orfs/fetsize.mk: the project's legalizer
# (tcl/openroad/legalize.tcl) on the global placement, so that the stock
# detailed placement that follows in the same openroad only polishes a
# legal placement: alone it fails (DPL-0036) above about 75 % with cells of
# mixed heights (notes/pnr.md).
foreach f {common taps legalize} { source [file join $::env(FETSIZE_ROOT) tcl openroad $f.tcl] }
puts "fetsize: [fetsize::or::legalize] cells legalized for detailed placement"
