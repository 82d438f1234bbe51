# fe_dcotrim4_1: its entry for the independent benches (tests/benches), read by
# them alone, never by the characteriser or the loop: only what neither
# the cell's Liberty nor its Verilog model can say. The fields are named in
# tests/benches/cells.tcl.
# The 4-bit trim: the main inverter's nMOS is the A nMOS between Y and
# VGND; a unit's nMOS stack is Y - A - m - Tk - VGND. Test 52 takes three
# points for each of the 16 codes (run time): rise and fall part by far
# at every point, so a swapped edge shows without {6 0}.
set bench {
    code {T0 T1 T2 T3}
    resim {pin A codes {0 7 8 15}}
    points {{0 0} {3 3} {6 6}}
    damage_function {
        dmg_ycut {what "main inverter nMOS (every finger) cut off Y"
                  how {edit nfet A {Y VGND} all {bench::cut Y}}}
        dmg_swap {what "trim unit x8: A and T3 gates swapped inside its nMOS stacks"
                  how {swap nfet A T3} dc same}
    }
    damage_entries {
        dmg_swap {what "trim unit x8: A and T3 gates swapped inside its nMOS stacks"
                  how {swap nfet A T3} codes {0 8 15}}
        dmg_ycut2 {what "half the main inverter's nMOS fingers (2 of 4) cut off Y"
                   how {edit nfet A {Y VGND} 2 {bench::cut Y}} codes {0 15}}
    }
    ring 1
}
