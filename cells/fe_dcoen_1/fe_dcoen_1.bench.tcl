# fe_dcoen_1: its entry for the independent benches (tests/benches), read by
# them alone, never by the characteriser or the loop: only what neither
# the cell's Liberty nor its Verilog model can say. The fields are named in
# tests/benches/cells.tcl.
set bench {
    resim {pin A}
    ring_start {a A en EN}
    damage_function {
        dmg_ycut  {what "A nMOS (both fingers) cut off Y"
                   how {edit nfet A Y all {bench::cut Y}}}
        dmg_model {what "one A nMOS finger given the pfet model"
                   how {edit nfet A Y 1 {bench::remodel sky130_fd_pr__pfet_01v8}}}
    }
    damage_entries {
        dmg_swap  {what "A and EN gates swapped inside" how {swap nfet A EN}}
        dmg_ycut1 {what "one A nMOS finger cut off Y" how {edit nfet A Y 1 {bench::cut Y}}}
    }
}
