# fe_dcdlnand_1: its entry for the independent benches (tests/benches), read by
# them alone, never by the characteriser or the loop: only what neither
# the cell's Liberty nor its Verilog model can say. The fields are named in
# tests/benches/cells.tcl.
# The NAND-pair delay unit: a = NAND(IN, S), FO = NAND(a, a); c = NAND(IN, Sb),
# b = NAND(RI, S), RO = NAND(b, c).
# hold: the forward arcs leave RI open, the return arc IN; the benches hold
# them low, as the cell's timing list does. unit: the delay step of the
# line, forward and back at S = 1 (the datasheet's headline).
set bench {
    resim {arcs {IN->FO RI->RO}}
    unit {path {IN->FO + RI->RO} when S}
    hold {IN->FO {RI 0} IN->RO {RI 0} RI->RO {IN 0} S->FO {RI 0}}
}
