# TAPCELL_TCL of orfs/fetsize.mk: the kit's taps in aligned columns
# (tcl/openroad/taps.tcl), TAP_PITCH_SITES apart.
foreach f {common taps} { source [file join $::env(FETSIZE_ROOT) tcl openroad $f.tcl] }
puts "fetsize: [fetsize::or::taps] taps of [fetsize::or::env TAP_CELL_NAME] in aligned columns every [fetsize::or::env TAP_PITCH_SITES] sites"
