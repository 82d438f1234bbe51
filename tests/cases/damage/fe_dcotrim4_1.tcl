# fe_dcotrim4_1's damage table: damaged copies of its R+C extracted netlist
# that tests 50 (function) and 52 (entries) plant. Each is a deliberate test
# bug, none a fault of the cell; each names the gate that must catch it and
# what that gate must say (a glob on one of its misses). Fields and how a
# damage is written: tests/benches/damage.tcl. The 4-bit trim: the main
# inverter's nMOS is the A nMOS between Y and VGND; a unit's nMOS stack is
# Y - A - m - Tk - VGND.

# At code 0 (no unit on) nothing pulls Y low when A is high.
damage function dmg_ycut {
    bug  "deliberate test bug: main inverter nMOS (every finger) cut off Y"
    gate "test 50's function gate: Y against the Verilog model at every vector"
    must {A=1 T0=0 T1=0 T2=0 T3=0: Y * V (*), model 0}
    how  {edit nfet A {Y VGND} all {bench::cut Y}}
}
damage function dmg_swap {
    bug  "deliberate test bug: trim unit x8: A and T3 gates swapped inside its nMOS stacks"
    gate "test 52's entry gate, by its delays (entries dmg_swap); test 50's function gate sees the same function at DC (a series stack in another order) and must pass it"
    must pass
    how  {swap nfet A T3}
}

# With T3 next to Y, the x8 unit's inner node hangs on Y whenever T3 is
# high: A->Y cell_fall at code 8 some 20 % slower.
damage entries dmg_swap {
    bug  "deliberate test bug: trim unit x8: A and T3 gates swapped inside its nMOS stacks"
    gate "test 52's entry gate: the damaged netlist's A->Y per code against the committed Liberty"
    must {A->Y code 8 cell_fall at 33:*}
    how  {swap nfet A T3}
    codes {0 8 15}
}
# Half the main pull-down: A->Y cell_fall at code 0 70-80 % slower.
damage entries dmg_ycut2 {
    bug  "deliberate test bug: half the main inverter's nMOS fingers (2 of 4) cut off Y"
    gate "test 52's entry gate: the damaged netlist's A->Y per code against the committed Liberty"
    must {A->Y code 0 cell_fall at 33:*}
    how  {edit nfet A {Y VGND} 2 {bench::cut Y}}
    codes {0 15}
}
