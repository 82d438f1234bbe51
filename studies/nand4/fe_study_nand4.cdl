* fe_study_nand4: four-high NAND4 of the tapering study, Y = !(A&B&C&D).
* Written by hand, not extracted. Each row of the double-height cell holds
* one stack Y-D-n3-C-n2-B-n1-A-VGND (A at the rail; inner nodes n1..n3 of
* row 0 and n1b..n3b of row 1) and four pMOS; the pMOS of both rows are in
* parallel (one line per input, w = 2 x wp: netgen adds parallel widths).
* wa wb wc wd wp of fe_study_nand4.tcl's _defaults (make tune rewrites the
* w= values by the cell's cdl_widths map, nothing else).
.SUBCKT fe_study_nand4 A B VGND VNB VPB VPWR C D Y
XMND0 Y D n3 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNC0 n3 C n2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNB0 n2 B n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNA0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMND1 Y D n3b VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNC1 n3b C n2b VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNB1 n2b B n1b VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNA1 n1b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.7 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.7 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.7 l=0.15
XMPD Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.7 l=0.15
.ENDS
