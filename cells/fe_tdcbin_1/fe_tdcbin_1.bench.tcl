# fe_tdcbin_1: its entry for the independent benches (tests/benches), read by
# them alone, never by the characteriser or the loop: only what neither
# the cell's Liberty nor its Verilog model can say. The fields are named in
# tests/benches/cells.tcl.
# The TDC bin: E (Z = !D), clock inverters C0 (cn = !CLK) and C1 (cp = !cn),
# a master latch (TG Z->m1, m2 = !m1, feedback tristate), a slave latch (TG
# m2->s1, s2 = !s1, tristate) and Q = !s1. Only D, CLK, Z and Q are labels
# (every label is a LEF pin), so a damaged netlist reaches the rest through
# the selectors of tests/benches/damage.tcl: nfet:CLK:CLK is cn (the one
# node C0's nMOS touches besides VGND); the nMOS gated by cn are TG_m's
# (touching Z), FC_s's and C1's; inv:CLK is cn and inv:inv:CLK cp (an
# inverter's output by its input). m1, m2, s1 and xm have no selector; the
# layout damage tests (02_cells/11) find what they damage in the layout
# itself (its GDS's nets, its extraction's devices).
# resim: the element's arc and the clock's. hold: the element's arc is
# measured with CLK low (the master open), as the Liberty's header says.
set bench {
    resim {arcs {D->Z CLK->Q}}
    hold {D->Z {CLK 0}}
    damage_function {
        dmg_ecut  {what "the element's nMOS cut off Z: Z never falls"
                   how {edit nfet D Z all {bench::cut Z}}}
        dmg_cncut {what "C0's nMOS cut off cn: cn never falls, the slave never opens"
                   how {edit nfet CLK nfet:CLK:CLK all {bench::cut nfet:CLK:CLK}}}
        dmg_tgswap {what "cn and cp swapped on the latches' nMOS (the pMOS left): an asymmetric swap"
                    how {swap nfet inv:CLK inv:inv:CLK}}
    }
    damage_entries {
        dmg_ecut  {what "the element's nMOS cut off Z" how {edit nfet D Z all {bench::cut Z}}}
        dmg_emodel {what "the element's nMOS given the pfet model"
                    how {edit nfet D Z all {bench::remodel sky130_fd_pr__pfet_01v8}}}
    }
}
