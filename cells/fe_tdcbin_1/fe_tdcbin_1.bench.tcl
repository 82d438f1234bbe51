# fe_tdcbin_1: its entry for the independent benches (tests/benches), read by
# them alone, never by the characteriser or the loop: only what neither
# the cell's Liberty nor its Verilog model can say. The fields are named in
# tests/benches/cells.tcl.
# The TDC bin: an inverting delay element (Z = !D) and a master-slave flop
# that takes Z at each rising CLK (Q = !D as sampled).
# resim: the element's arc and the clock's. hold: the element's arc is
# measured with CLK low (the master open), as the Liberty's header says.
set bench {
    resim {arcs {D->Z CLK->Q}}
    hold {D->Z {CLK 0}}
}
