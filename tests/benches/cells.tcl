# The benches' own per-cell table: only what neither the cell's Liberty nor
# its Verilog model can say (they give the pins, the function, the arcs and
# their conditions). Not the characteriser's data and not the cell's info
# dict: written here by hand for the benches.
#
#   code        a trim cell's code bus, LSB first (code = sum Ti * 2^i)
#   resim       the arc test 51 re-simulates: pin, and the codes for a trim cell
#   hold        side inputs of an arc the Liberty leaves open (none so far)
#   points      test 52's table points, if not its default four
#   damage_function  damaged netlists test 50 plants: name -> {what how ?dc same?}
#               (dc same: not a function change at DC; what catches it is said)
#   damage_entries   damaged netlists test 52 runs against the committed
#               Liberty: name -> {what how ?codes {...}?}
#   ring        the cell is a ring stage: test 54 runs spec.yaml's
#               codes.trim_bench ring of it (ring.sp)
#   ring_start  a start gate's ring input (a) and enable (en) pins
# A damage "how" is {edit type gate touch count cmd} (bench::edit: devices
# gated by gate that touch every node of touch) or {swap type a b}
# (bench::swap_gates: a and b exchanged inside the stacks b gates).
namespace eval bench {
    variable table [dict create]

    dict set table fe_dcoen_1 {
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

    # The 4-bit trim: the main inverter's nMOS is the A nMOS between Y and
    # VGND; a unit's nMOS stack is Y - A - m - Tk - VGND. Test 52 takes three
    # points for each of the 16 codes (run time): rise and fall part by far
    # at every point, so a swapped edge shows without {6 0}.
    dict set table fe_dcotrim4_1 {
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
            dmg_ycut5 {what "half the main inverter's nMOS fingers (5 of 10) cut off Y"
                       how {edit nfet A {Y VGND} 5 {bench::cut Y}} codes {0 15}}
        }
        ring 1
    }
}

# A cell's table entry (empty when the cell has none) and one field of it.
proc bench::table {cell {key ""} {default ""}} {
    variable table
    set e [expr {[dict exists $table $cell] ? [dict get $table $cell] : {}}]
    if {$key eq ""} { return $e }
    expr {[dict exists $e $key] ? [dict get $e $key] : $default}
}
