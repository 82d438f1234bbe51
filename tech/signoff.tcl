# Arrangements the cell DRC gates judge beyond taps and arrays: the cell
# among kit logic cells (hvtp, implant and mcon neighbours as in a block).
set signoff [dict create]
dict set signoff kit_side {sky130_fd_sc_hd__inv_1}   ;# each side of the cell, both rows
# the rows below (flipped) and above, between tap cells: these repeated as far
# as they fit, then kit_fill to the pair row's width (a cell's width varies)
dict set signoff kit_rows {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__fill_1}
dict set signoff kit_fill sky130_fd_sc_hd__fill_1
# most width of cells between two tap columns: every diffusion stays within
# 15 um of a tap (LU.2, LU.3), as the placer's tap columns keep it
dict set signoff tap_span 28.0
# The KLayout deck runs once over every arrangement of a cell: a cell that
# holds them this far apart in y (um: an arrangement is at most four rows,
# 10.9 um, tall, and no rule of the deck reaches 1 um).
dict set signoff drc_pitch 40
