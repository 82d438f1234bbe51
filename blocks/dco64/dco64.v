// dco64: a ring DCO with a 6-bit code. The ring is fe_dcoen_1 (en starts and
// stops it), four fe_dcotrim4_1 stages at the fine code code[3:0] on
// T3..T0 (the trim bench of spec.yaml codes.trim_bench: the start gate and
// four stages at one code) and a line of fe_dcdlnand_1 units with return
// path, which the coarse code code[5:4] folds after 3 - code[5:4] units:
// thermometer-decoded, so that each coarse step removes one unit's round
// trip (forward IN->FO, back RI->RO). Five inversions (start gate and the
// four stages); the line does not invert. The period falls with every
// code: a higher fine code turns on more trim drive, a higher coarse code
// leaves out a unit, and one coarse step lies in the window of fine LSB
// that spec.yaml codes.coarse_cover_lsb gives (tests/02_cells/24_coarse.tcl
// checks the two cells against each other), so all 64 codes are monotonic.
// Kit flops register en and the code on clk; fe_tdcbin_1, its D on its own
// Q (Q takes !D at each rising CLK), halves the ring, and a kit-flop
// counter divides it by 8 more to clkout. RTL: the glue is synthesised by
// Yosys onto sky130_fd_sc_hd; the project's cells are instantiated.
module dco64 (clk, en, code, clkout);
  input clk, en;
  input [5:0] code;
  output clkout;

  reg en_q;
  reg [5:0] code_q;
  always @(posedge clk) begin
    en_q <= en;
    code_q <= code;
  end

  // units 0..2 pass the edge on when selected; unit 3 always turns it back
  wire [1:0] coarse = code_q[5:4];
  wire [2:0] sel = {coarse == 2'd0, coarse <= 2'd1, coarse <= 2'd2};

  wire r0, r1, r2, r3, r4, ring;
  wire f0, f1, f2, b1, b2, b3;
  fe_dcoen_1 u_start (.A(ring), .EN(en_q), .Y(r0));
  fe_dcotrim4_1 u_trim1 (.A(r0), .T0(code_q[0]), .T1(code_q[1]), .T2(code_q[2]), .T3(code_q[3]), .Y(r1));
  fe_dcotrim4_1 u_trim2 (.A(r1), .T0(code_q[0]), .T1(code_q[1]), .T2(code_q[2]), .T3(code_q[3]), .Y(r2));
  fe_dcotrim4_1 u_trim3 (.A(r2), .T0(code_q[0]), .T1(code_q[1]), .T2(code_q[2]), .T3(code_q[3]), .Y(r3));
  fe_dcotrim4_1 u_trim4 (.A(r3), .T0(code_q[0]), .T1(code_q[1]), .T2(code_q[2]), .T3(code_q[3]), .Y(r4));
  fe_dcdlnand_1 u_unit0 (.IN(r4), .S(sel[0]), .RI(b1), .FO(f0), .RO(ring));
  fe_dcdlnand_1 u_unit1 (.IN(f0), .S(sel[1]), .RI(b2), .FO(f1), .RO(b1));
  fe_dcdlnand_1 u_unit2 (.IN(f1), .S(sel[2]), .RI(b3), .FO(f2), .RO(b2));
  fe_dcdlnand_1 u_unit3 (.IN(f2), .S(1'b0), .RI(1'b0), .FO(), .RO(b3));

  // the divider: a toggle of the ring, then a 3-bit counter, cleared while
  // the ring is stopped
  wire half;
  fe_tdcbin_1 u_half (.D(half), .CLK(ring), .Q(half), .Z());
  reg [2:0] count;
  always @(posedge half or negedge en_q) begin
    if (!en_q) count <= 3'd0;
    else count <= count + 3'd1;
  end
  assign clkout = count[2];
endmodule
