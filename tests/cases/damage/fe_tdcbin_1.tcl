# fe_tdcbin_1's damage table: damaged copies of its R+C extracted netlist
# that tests 50 (function) and 52 (entries) plant. Each is a deliberate test
# bug, none a fault of the cell; each names the gate that must catch it and
# what that gate must say (a glob on one of its misses). Fields and how a
# damage is written: tests/benches/damage.tcl.
# The TDC bin: E (Z = !D), clock inverters C0 (cn = !CLK) and C1 (cp = !cn),
# a master latch (TG Z->m1, m2 = !m1, feedback tristate), a slave latch (TG
# m2->s1, s2 = !s1, tristate) and Q = !s1. Only D, CLK, Z and Q are labels
# (every label is a LEF pin), so a damaged netlist reaches the rest through
# the selectors of tests/benches/damage.tcl: nfet:CLK:CLK is cn (the one
# node C0's nMOS touches besides VGND); the nMOS gated by cn are TG_m's
# (touching Z), FC_s's and C1's; inv:CLK is cn and inv:inv:CLK cp (an
# inverter's output by its input). m1, m2, s1 and xm have no selector; the
# layout damage tests (02_cells/11: D's only cut removed, D and CLK
# swapped, the master tristate's series node xm cut) reach them from the
# generator's contacts.

# With D high Z stays high (or floats) where the model says 0.
damage function dmg_ecut {
    bug  "deliberate test bug: the element's nMOS cut off Z: Z never falls"
    gate "test 50's function gate: Z and Q against the Verilog model at every vector"
    must {CLK=? D=1: Z * V (*), model 0}
    how  {edit nfet D Z all {bench::cut Z}}
}
# Q no longer follows the captured state: at some vector it is not the model's.
damage function dmg_cncut {
    bug  "deliberate test bug: C0's nMOS cut off cn: cn never falls, the slave never opens"
    gate "test 50's function gate: Z and Q against the Verilog model at every vector"
    must {CLK=? D=?: Q * V (*), model ?}
    how  {edit nfet CLK nfet:CLK:CLK all {bench::cut nfet:CLK:CLK}}
}
# The latches open and close at the wrong phase: Q is not the model's.
damage function dmg_tgswap {
    bug  "deliberate test bug: cn and cp swapped on the latches' nMOS (the pMOS left): an asymmetric swap"
    gate "test 50's function gate: Z and Q against the Verilog model at every vector"
    must {CLK=? D=?: Q * V (*), model ?}
    how  {swap nfet inv:CLK inv:inv:CLK}
}

# Z never falls on D's rise: the bench measures its levels (bench::stuck),
# the gate says the arc does not switch.
damage entries dmg_ecut {
    bug  "deliberate test bug: the element's nMOS cut off Z"
    gate "test 52's entry gate: the damaged netlist's D->Z against the committed Liberty"
    must {D->Z: Z does not switch on D's rise *}
    how  {edit nfet D Z all {bench::cut Z}}
}
# The element's pull-down is a pfet whose bulk is VNB: Z sits off its rails
# (near half VDD) and does not switch on D's rise.
damage entries dmg_emodel {
    bug  "deliberate test bug: the element's nMOS given the pfet model"
    gate "test 52's entry gate: the damaged netlist's D->Z against the committed Liberty"
    must {D->Z: Z does not switch on D's rise *}
    how  {edit nfet D Z all {bench::remodel sky130_fd_pr__pfet_01v8}}
}
