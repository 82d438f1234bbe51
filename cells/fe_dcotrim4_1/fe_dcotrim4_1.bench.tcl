# fe_dcotrim4_1: its entry for the independent benches (tests/benches), read by
# them alone, never by the characteriser or the loop: only what neither
# the cell's Liberty nor its Verilog model can say. The fields are named in
# tests/benches/cells.tcl.
# The 4-bit trim. Test 52 takes three points for each of the 16 codes (run
# time): rise and fall part by far at every point, so a swapped edge shows
# without {6 0}.
set bench {
    code {T0 T1 T2 T3}
    resim {pin A codes {0 7 8 15}}
    points {{0 0} {3 3} {6 6}}
    ring 1
}
