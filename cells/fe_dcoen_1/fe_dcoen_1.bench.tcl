# fe_dcoen_1: its entry for the independent benches (tests/benches), read by
# them alone, never by the characteriser or the loop: only what neither
# the cell's Liberty nor its Verilog model can say. The fields are named in
# tests/benches/cells.tcl.
set bench {
    resim {pin A}
    ring_start {a A en EN}
}
