* fe_dcoen_1: DCO ring start gate, Y = !(A & EN). Written by hand, not
* extracted. A drives the nMOS next to Y, EN the one next to VGND. Each row
* of the double-height cell holds nf parallel fingers of one series stack
* (its inner nodes joined: x0 bottom row, x1 top row); the pMOS of both
* rows are all in parallel. One line per logical transistor with its total
* width (netgen merges parallel devices, adding w): nMOS nf*wn per row,
* pMOS 2*nf*wp, nf, wn, wp of fe_dcoen_1.tcl's _defaults (make tune
* rewrites the w= values by the cell's cdl_widths map, nothing else).
.SUBCKT fe_dcoen_1 A EN VGND VNB VPB VPWR Y
XMNA0 Y A x0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNE0 x0 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA1 Y A x1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNE1 x1 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
XMPE Y EN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.95 l=0.15
.ENDS
