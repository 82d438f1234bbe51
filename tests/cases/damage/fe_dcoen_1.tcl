# fe_dcoen_1's damage table: damaged copies of its R+C extracted netlist that
# tests 50 (function) and 52 (entries) plant, each a deliberate test bug and
# none a fault of the cell. Fields and how a damage is written:
# tests/benches/damage.tcl. The cell: Y = !(A & EN), a NAND2 whose A nMOS
# (two fingers) sits next to Y and EN's next to VGND.

damage function dmg_ycut {
    bug  "deliberate test bug: A nMOS (both fingers) cut off Y"
    gate "test 50's function gate: Y against the Verilog model at every vector"
    must {A=1 EN=1: Y * V (1), model 0}
    how  {edit nfet A Y all {bench::cut Y}}
}
damage function dmg_model {
    bug  "deliberate test bug: one A nMOS finger given the pfet model"
    gate "test 50's function gate: Y against the Verilog model at every vector"
    must {A=0 EN=0: Y * V (bad), model 1}
    how  {edit nfet A Y 1 {bench::remodel sky130_fd_pr__pfet_01v8}}
}

damage entries dmg_swap {
    bug  "deliberate test bug: A and EN gates swapped inside"
    gate "test 52's entry gate: the damaged netlist's A->Y against the committed Liberty"
    must {A->Y cell_rise at 33:*}
    how  {swap nfet A EN}
}
damage entries dmg_ycut1 {
    bug  "deliberate test bug: one A nMOS finger cut off Y"
    gate "test 52's entry gate: the damaged netlist's A->Y against the committed Liberty"
    must {A->Y cell_fall at 33:*}
    how  {edit nfet A Y 1 {bench::cut Y}}
}
