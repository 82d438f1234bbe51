* fe_dcdlnand_1: NAND-pair coarse delay unit with a return path,
* FO = IN & S, RO = S ? RI : IN. Written by hand, not extracted.
* a = NAND(IN,S), FO = NAND(a,a), Sb = !S, c = NAND(IN,Sb), b = NAND(RI,S),
* RO = NAND(b,c). In each nMOS stack the first device named sits next to the
* output: IN in a, RI in b, Sb in c, b in RO. One line per logical transistor
* (netgen merges parallel devices, adding w): FO's two pMOS are one line of
* 2*wp2. Widths of fe_dcdlnand_1.tcl's _defaults: a, b and c wn1 wp1 (c shares
* b's diffusion), FO and RO wn2 wp2, the inverter 0.42 (make tune rewrites the
* w= values by the cell's cdl_widths map, nothing else).
* Ports in the layout's order (the generator numbers them; the rails are the
* frame's 3..6): a netlist that instantiates the cell binds them by position.
.SUBCKT fe_dcdlnand_1 IN RI VGND VNB VPB VPWR FO S RO
* Sb = !S
XNI Sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI Sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* a = NAND(IN, S)
XNA_IN a IN xa VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XNA_S xa S VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XPA_IN a IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XPA_S a S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* FO = NAND(a, a)
XNF_1 FO a xf VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNF_2 xf a VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPF FO a VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
* b = NAND(RI, S)
XNB_RI b RI xb VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XNB_S xb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XPB_RI b RI VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XPB_S b S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* c = NAND(IN, Sb)
XNC_SB c Sb xc VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XNC_IN xc IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XPC_IN c IN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XPC_SB c Sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* RO = NAND(b, c)
XNR_B RO b yr VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNR_C yr c VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPR_B RO b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPR_C RO c VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS
