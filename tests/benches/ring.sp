* The trim ring bench of the independent benches, written by hand; it shares
* nothing with the loop's ring bench (tcl/codes.tcl) or the characteriser.
* spec.yaml codes.trim_bench: the start gate and four stages of the trim cell,
* all at the same code, each stage loaded by the next stage's input only.
*
*   n4 --A[ start ]Y-- n0 --[ stage ]-- n1 --[ stage ]-- n2 --[ stage ]-- n3 --[ stage ]-- n4
*          EN = en                (code on b0..b3, LSB first)
*
* With EN low the start gate holds n0 high and the ring rests; the start edge
* on en lets it run (five inversions). The driver (tests/benches/ring.tcl)
* includes the cells' R+C netlists and writes the two wrappers that map their
* pins by name:
*   .subckt ring_start a en y p          (the start gate; supply and bulk on p / 0)
* The start gate has its own supply ps, so the stages' supply energy per
* period (p) and the whole ring's (p + ps) are told apart.
*   .subckt ring_stage a y p b0 b1 b2 b3 (the trim cell; its code pins on b0..b3)
* and the sources: supply p, the start edge on en, the code on b0..b3.
.subckt ring_dco en b0 b1 b2 b3 p ps n0 n1 n2 n3 n4
Xs n4 en n0 ps ring_start
X1 n0 n1 p b0 b1 b2 b3 ring_stage
X2 n1 n2 p b0 b1 b2 b3 ring_stage
X3 n2 n3 p b0 b1 b2 b3 ring_stage
X4 n3 n4 p b0 b1 b2 b3 ring_stage
.ends ring_dco
