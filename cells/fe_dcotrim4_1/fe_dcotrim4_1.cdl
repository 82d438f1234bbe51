* fe_dcotrim4_1: DCO ring inverter with a 4-bit binary-weighted tristate trim,
* Y = !A; code k = T3..T0 enables 2^i units of bit i beside the main inverter.
* Written by hand, not extracted. A unit: nMOS Y-A-m-Ti-VGND, pMOS Y-A-p-Tib-VPWR
* (A next to the output). The layout keeps each p stack whole (node p<i>_<j>)
* and puts a unit's A and Ti nMOS in different rows, joined by a line m that
* two units share (node m<i>_<k>: two A fingers, two Ti fingers; one of each
* for bit 0). Ti -> Tib by a small inverter per bit. Parallel fingers are one
* line each (netgen adds their widths).
* Widths: main mf x wn, mf x wp; bit i nMOS ti per finger, p stacks p_ratio x ti
* (1.0) of fe_dcotrim4_1.tcl's _defaults (make tune rewrites the w= values).
* Ports in the layout's order (the generator numbers them; the rails are the
* frame's 3..6): a netlist that instantiates the cell binds them by position.
.SUBCKT fe_dcotrim4_1 A T0 VGND VNB VPB VPWR Y T1 T2 T3
* main inverter
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3 l=0.15
* enable inverters Ti -> Tib
XIN3 T3b T3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP3 T3b T3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIN2 T2b T2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP2 T2b T2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIN1 T1b T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP1 T1b T1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIN0 T0b T0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP0 T0b T0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* bit 3: 8 units
XNA3_0 Y A m3_0 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNE3_0 m3_0 T3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNA3_1 Y A m3_1 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNE3_1 m3_1 T3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNA3_2 Y A m3_2 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNE3_2 m3_2 T3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNA3_3 Y A m3_3 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNE3_3 m3_3 T3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPA3_0 Y A p3_0 VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPE3_0 p3_0 T3b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPA3_1 Y A p3_1 VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPE3_1 p3_1 T3b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPA3_2 Y A p3_2 VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPE3_2 p3_2 T3b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPA3_3 Y A p3_3 VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPE3_3 p3_3 T3b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPA3_4 Y A p3_4 VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPE3_4 p3_4 T3b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPA3_5 Y A p3_5 VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPE3_5 p3_5 T3b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPA3_6 Y A p3_6 VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPE3_6 p3_6 T3b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPA3_7 Y A p3_7 VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPE3_7 p3_7 T3b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
* bit 2: 4 units
XNA2_0 Y A m2_0 VNB sky130_fd_pr__nfet_01v8 w=0.92 l=0.15
XNE2_0 m2_0 T2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.92 l=0.15
XNA2_1 Y A m2_1 VNB sky130_fd_pr__nfet_01v8 w=0.92 l=0.15
XNE2_1 m2_1 T2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.92 l=0.15
XPA2_0 Y A p2_0 VPB sky130_fd_pr__pfet_01v8 w=0.46 l=0.15
XPE2_0 p2_0 T2b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.46 l=0.15
XPA2_1 Y A p2_1 VPB sky130_fd_pr__pfet_01v8 w=0.46 l=0.15
XPE2_1 p2_1 T2b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.46 l=0.15
XPA2_2 Y A p2_2 VPB sky130_fd_pr__pfet_01v8 w=0.46 l=0.15
XPE2_2 p2_2 T2b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.46 l=0.15
XPA2_3 Y A p2_3 VPB sky130_fd_pr__pfet_01v8 w=0.46 l=0.15
XPE2_3 p2_3 T2b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.46 l=0.15
* bit 1: 2 units
XNA1_0 Y A m1_0 VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XNE1_0 m1_0 T1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.88 l=0.15
XPA1_0 Y A p1_0 VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPE1_0 p1_0 T1b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPA1_1 Y A p1_1 VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
XPE1_1 p1_1 T1b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15
* bit 0: 1 unit
XNA0_0 Y A m0_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNE0_0 m0_0 T0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA0_0 Y A p0_0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPE0_0 p0_0 T0b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
