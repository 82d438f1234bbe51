# fe_dcdlnand_1: its entry for the independent benches (tests/benches), read by
# them alone, never by the characteriser or the loop: only what neither
# the cell's Liberty nor its Verilog model can say. The fields are named in
# tests/benches/cells.tcl.
# The NAND-pair delay unit: a = NAND(IN, S), FO = NAND(a, a); c = NAND(IN, Sb),
# b = NAND(RI, S), RO = NAND(b, c). Its nodes have no labels: the selectors
# name them by the gates that meet there (tests/benches/damage.tcl):
# pfet:IN:S is node a (the first forward NAND's output, the gate of FO's
# NAND), nfet:IN:S that NAND's nMOS stack's inner node (IN next to a, S
# next to VGND). FO's pull-up is two pMOS fingers.
# hold: the forward arcs leave RI open, the return arc IN; the benches hold
# them low, as the cell's timing list does. unit: the delay step of the
# line, forward and back at S = 1 (the datasheet's headline).
# The swap moves IN->FO and S->FO's cell_fall by 9-10 % at the fast-input
# light-load corner {0 0} and at {6 0}, only 5-6 % at {3 3}: it is judged at
# those two points.
set bench {
    resim {arcs {IN->FO RI->RO}}
    unit {path {IN->FO + RI->RO} when S}
    hold {IN->FO {RI 0} IN->RO {RI 0} RI->RO {IN 0} S->FO {RI 0}}
    damage_function {
        dmg_acut  {what "node a open: the first forward NAND's IN pMOS cut off it"
                   how {edit pfet IN pfet:IN:S all {bench::cut pfet:IN:S}}}
        dmg_inner {what "the first forward NAND's nMOS stack opened at its inner node (S nMOS cut off it)"
                   how {edit nfet S nfet:IN:S all {bench::cut nfet:IN:S}}}
        dmg_swap  {what "IN and S swapped inside the first forward NAND's nMOS stack"
                   how {swap nfet IN S} dc same}
    }
    damage_entries {
        dmg_swap  {what "IN and S swapped inside the first forward NAND's nMOS stack" how {swap nfet IN S}
                   points {{0 0} {6 0}}}
        dmg_fo1   {what "one of FO's two pMOS fingers cut off FO"
                   how {edit pfet pfet:IN:S FO 1 {bench::cut FO}}}
    }
}
