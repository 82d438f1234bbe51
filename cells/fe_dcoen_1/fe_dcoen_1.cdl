* fe_dcoen_1: DCO ring start gate, Y = !(A & EN). Written by hand, not
* extracted. A drives the nMOS next to Y, EN the one next to VGND. Every
* device is two fingers, one in each row of the double-height cell, so
* each row is its own series stack (inner nodes x0, x1).
* Widths: nMOS wn, pMOS wp of fe_dcoen_1.tcl's _defaults (make tune
* rewrites the w= values, nothing else).
.SUBCKT fe_dcoen_1 A EN VGND VNB VPB VPWR Y
* bottom row
XMNA0 Y A x0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNE0 x0 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.68 l=0.15
XMPE0 Y EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.68 l=0.15
* top row
XMNA1 Y A x1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNE1 x1 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.68 l=0.15
XMPE1 Y EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.68 l=0.15
.ENDS
