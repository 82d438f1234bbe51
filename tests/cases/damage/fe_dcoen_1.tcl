# fe_dcoen_1's damage table: damaged copies of its R+C extracted netlist that
# tests 50 (function) and 52 (entries) plant. Each is a deliberate test bug,
# none a fault of the cell; each names the gate that must catch it and what
# that gate must say (a glob on one of its misses). Fields and how a damage
# is written: tests/benches/damage.tcl. The cell: Y = !(A & EN), a NAND2
# whose A nMOS (two fingers) sits next to Y and EN's next to VGND.

# Y is never pulled low: with A and EN high it stays at VDD.
damage function dmg_ycut {
    bug  "deliberate test bug: A nMOS (both fingers) cut off Y"
    gate "test 50's function gate: Y against the Verilog model at every vector"
    must {A=1 EN=1: Y * V (1), model 0}
    how  {edit nfet A Y all {bench::cut Y}}
}
# The finger's bulk stays on VNB: its drain junction to Y conducts whenever
# Y is high, so a high Y leaves full swing (A and EN low: Y off its rail).
damage function dmg_model {
    bug  "deliberate test bug: one A nMOS finger given the pfet model"
    gate "test 50's function gate: Y against the Verilog model at every vector"
    must {A=0 EN=0: Y * V (bad), model 1}
    how  {edit nfet A Y 1 {bench::remodel sky130_fd_pr__pfet_01v8}}
}

# EN's nMOS, now next to Y, stays on when A falls: Y's rise charges the
# stack's inner node too (A->Y cell_rise 9 % slower at {3 3}, tt and ss).
damage entries dmg_swap {
    bug  "deliberate test bug: A and EN gates swapped inside"
    gate "test 52's entry gate: the damaged netlist's A->Y against the committed Liberty"
    must {A->Y cell_rise at 33:*}
    how  {swap nfet A EN}
}
# Half the pull-down from Y: A->Y cell_fall 40-50 % slower.
damage entries dmg_ycut1 {
    bug  "deliberate test bug: one A nMOS finger cut off Y"
    gate "test 52's entry gate: the damaged netlist's A->Y against the committed Liberty"
    must {A->Y cell_fall at 33:*}
    how  {edit nfet A Y 1 {bench::cut Y}}
}
