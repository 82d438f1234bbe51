* fe_tdcbin_1: TDC bin, an inverting delay element with a static master-slave
* sampling flop. Z = !D; Q takes Z at each rising CLK (so Q = !D as sampled).
* Written by hand, not extracted.
* cn = !CLK, cp = !cn. Master transparent while CLK = 0 (TG on Z -> m1,
* m2 = !m1, feedback tristate m2 -> m1 on while CLK = 1); slave transparent
* while CLK = 1 (TG m2 -> s1, s2 = !s1, feedback tristate s2 -> s1 on while
* CLK = 0); Q = !s1. Every node is driven in both clock phases: no dynamic
* node. In each tristate stack the clocked device sits next to the output.
* The element's widths are fe_tdcbin_1.tcl's _defaults wn wp (make tune
* rewrites the w= values by the cell's cdl_widths map, nothing else).
.SUBCKT fe_tdcbin_1 CLK D VGND VNB VPB VPWR Q Z
* element: Z = !D
XNE Z D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPE Z D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
* clock: cn = !CLK, cp = !cn
XNC0 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC0 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNC1 cp cn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC1 cp cn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master: TG Z -> m1 (on at CLK = 0), m2 = !m1, tristate m2 -> m1 (on at CLK = 1)
XNM_TG Z cn m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM_TG Z cp m1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNM_I m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM_I m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNM_FC m1 cp xm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM_FD xm m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM_FC m1 cn ym VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPM_FD ym m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave: TG m2 -> s1 (on at CLK = 1), s2 = !s1, tristate s2 -> s1 (on at CLK = 0)
XNS_TG m2 cp s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS_TG m2 cn s1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNS_I s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS_I s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNS_FC s1 cn xs VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS_FD xs s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS_FC s1 cp ys VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPS_FD ys s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output: Q = !s1
XNQ Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPQ Q s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
