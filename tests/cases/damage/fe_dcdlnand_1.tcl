# fe_dcdlnand_1's damage table: damaged copies of its R+C extracted netlist
# that tests 50 (function) and 52 (entries) plant. Each is a deliberate test
# bug, none a fault of the cell; each names the gate that must catch it and
# what that gate must say (a glob on one of its misses). Fields and how a
# damage is written: tests/benches/damage.tcl.
# The NAND-pair delay unit: a = NAND(IN, S), FO = NAND(a, a); c = NAND(IN, Sb),
# b = NAND(RI, S), RO = NAND(b, c). Its nodes have no labels: the selectors
# name them by the gates that meet there (tests/benches/damage.tcl):
# pfet:IN:S is node a (the first forward NAND's output, the gate of FO's
# NAND), nfet:IN:S that NAND's nMOS stack's inner node (IN next to a, S
# next to VGND). FO's pull-up is two pMOS fingers.

# With IN low nothing pulls a high: FO stays high where it must be low.
damage function dmg_acut {
    bug  "deliberate test bug: node a open: the first forward NAND's IN pMOS cut off it"
    gate "test 50's function gate: FO and RO against the Verilog model at every vector"
    must {IN=0 *S=1: FO * V (1), model 0}
    how  {edit pfet IN pfet:IN:S all {bench::cut pfet:IN:S}}
}
# Nothing pulls a low: with IN and S high FO stays low where it must be high.
damage function dmg_inner {
    bug  "deliberate test bug: the first forward NAND's nMOS stack opened at its inner node (S nMOS cut off it)"
    gate "test 50's function gate: FO and RO against the Verilog model at every vector"
    must {IN=1 *S=1: FO * V (0), model 1}
    how  {edit nfet S nfet:IN:S all {bench::cut nfet:IN:S}}
}
damage function dmg_swap {
    bug  "deliberate test bug: IN and S swapped inside the first forward NAND's nMOS stack"
    gate "test 52's entry gate, by its delays (entries dmg_swap); test 50's function gate sees the same function at DC (a series stack in another order) and must pass it"
    must pass
    how  {swap nfet IN S}
}

# The swap moves IN->FO and S->FO's cell_fall by 9-10 % at the fast-input
# light-load corner {0 0} and at {6 0}, only 5-6 % at {3 3}: it is judged at
# those two points.
damage entries dmg_swap {
    bug  "deliberate test bug: IN and S swapped inside the first forward NAND's nMOS stack"
    gate "test 52's entry gate: the damaged netlist's arcs against the committed Liberty"
    must {IN->FO* cell_fall at 00:*}
    how  {swap nfet IN S}
    points {{0 0} {6 0}}
}
# Half FO's pull-up: IN->FO cell_rise some 25 % slower.
damage entries dmg_fo1 {
    bug  "deliberate test bug: one of FO's two pMOS fingers cut off FO"
    gate "test 52's entry gate: the damaged netlist's arcs against the committed Liberty"
    must {IN->FO* cell_rise at 33:*}
    how  {edit pfet pfet:IN:S FO 1 {bench::cut FO}}
}
