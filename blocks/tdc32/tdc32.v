// tdc32: a 32-bin TDC. START, gated in by fe_dcoen_1 (arm opens the gate),
// passes a START offset of fe_dcotrim4_1 at the trim code trim[3:0] (its
// four bits set the line's zero against the STOP tree's latency) and one
// fe_dcdlnand_1 unit passing forward (S high: FO = IN), then runs down a
// line of 32 fe_tdcbin_1 bins, each bin's Z into the next one's D. STOP is
// the clock: the flow's clock tree (CTS, clkbuf_4) buffers it to every
// bin's CLK, to the registers of arm and the trim code, and to the code
// register. Polarity: the START path inverts twice (start gate, trim
// stage), so bin 0's D rises with START; each element inverts (Z = !D),
// so D of bin i is START for even i and !START for odd i, and each bin's
// flop stores the sample inverted (Q = !D), so at rest (START low) Q is 1
// in even bins and 0 in odd ones. The correction: therm[i] = Q[i] for odd
// bins, !Q[i] for even ones, 1 in every bin the START edge has passed.
// Encoder, bubble-tolerant: the code is the count of ones in therm (0 to
// 32); a bubble (two adjacent bins sampled out of order near the edge)
// leaves the count unchanged, and any one bin sampled wrong moves it by
// one, never by a power of two as a priority encoder's first-zero search
// can. The counts of four groups of 8 bins are registered on the next rising
// STOP, and their sum, the code, on the one after. RTL: the glue is
// synthesised by Yosys onto sky130_fd_sc_hd; the project's cells are
// instantiated.
module tdc32 (stop, start, arm, trim, code);
  input stop, start, arm;
  input [3:0] trim;
  output [5:0] code;

  reg arm_q;
  reg [3:0] trim_q;
  always @(posedge stop) begin
    arm_q <= arm;
    trim_q <= trim;
  end

  wire s_n, s_t, s_d;
  fe_dcoen_1 u_start (.A(start), .EN(arm_q), .Y(s_n));
  fe_dcotrim4_1 u_offset (.A(s_n), .T0(trim_q[0]), .T1(trim_q[1]), .T2(trim_q[2]), .T3(trim_q[3]), .Y(s_t));
  fe_dcdlnand_1 u_unit (.IN(s_t), .S(1'b1), .RI(1'b0), .FO(s_d), .RO());

  // the line: d[i] into bin i, its Z into bin i + 1 (plain instance names,
  // u_bin0 .. u_bin31: no escaped names in the routed netlist)
  wire [32:0] d;
  wire [31:0] q;
  assign d[0] = s_d;
  fe_tdcbin_1 u_bin0 (.D(d[0]), .CLK(stop), .Q(q[0]), .Z(d[1]));
  fe_tdcbin_1 u_bin1 (.D(d[1]), .CLK(stop), .Q(q[1]), .Z(d[2]));
  fe_tdcbin_1 u_bin2 (.D(d[2]), .CLK(stop), .Q(q[2]), .Z(d[3]));
  fe_tdcbin_1 u_bin3 (.D(d[3]), .CLK(stop), .Q(q[3]), .Z(d[4]));
  fe_tdcbin_1 u_bin4 (.D(d[4]), .CLK(stop), .Q(q[4]), .Z(d[5]));
  fe_tdcbin_1 u_bin5 (.D(d[5]), .CLK(stop), .Q(q[5]), .Z(d[6]));
  fe_tdcbin_1 u_bin6 (.D(d[6]), .CLK(stop), .Q(q[6]), .Z(d[7]));
  fe_tdcbin_1 u_bin7 (.D(d[7]), .CLK(stop), .Q(q[7]), .Z(d[8]));
  fe_tdcbin_1 u_bin8 (.D(d[8]), .CLK(stop), .Q(q[8]), .Z(d[9]));
  fe_tdcbin_1 u_bin9 (.D(d[9]), .CLK(stop), .Q(q[9]), .Z(d[10]));
  fe_tdcbin_1 u_bin10 (.D(d[10]), .CLK(stop), .Q(q[10]), .Z(d[11]));
  fe_tdcbin_1 u_bin11 (.D(d[11]), .CLK(stop), .Q(q[11]), .Z(d[12]));
  fe_tdcbin_1 u_bin12 (.D(d[12]), .CLK(stop), .Q(q[12]), .Z(d[13]));
  fe_tdcbin_1 u_bin13 (.D(d[13]), .CLK(stop), .Q(q[13]), .Z(d[14]));
  fe_tdcbin_1 u_bin14 (.D(d[14]), .CLK(stop), .Q(q[14]), .Z(d[15]));
  fe_tdcbin_1 u_bin15 (.D(d[15]), .CLK(stop), .Q(q[15]), .Z(d[16]));
  fe_tdcbin_1 u_bin16 (.D(d[16]), .CLK(stop), .Q(q[16]), .Z(d[17]));
  fe_tdcbin_1 u_bin17 (.D(d[17]), .CLK(stop), .Q(q[17]), .Z(d[18]));
  fe_tdcbin_1 u_bin18 (.D(d[18]), .CLK(stop), .Q(q[18]), .Z(d[19]));
  fe_tdcbin_1 u_bin19 (.D(d[19]), .CLK(stop), .Q(q[19]), .Z(d[20]));
  fe_tdcbin_1 u_bin20 (.D(d[20]), .CLK(stop), .Q(q[20]), .Z(d[21]));
  fe_tdcbin_1 u_bin21 (.D(d[21]), .CLK(stop), .Q(q[21]), .Z(d[22]));
  fe_tdcbin_1 u_bin22 (.D(d[22]), .CLK(stop), .Q(q[22]), .Z(d[23]));
  fe_tdcbin_1 u_bin23 (.D(d[23]), .CLK(stop), .Q(q[23]), .Z(d[24]));
  fe_tdcbin_1 u_bin24 (.D(d[24]), .CLK(stop), .Q(q[24]), .Z(d[25]));
  fe_tdcbin_1 u_bin25 (.D(d[25]), .CLK(stop), .Q(q[25]), .Z(d[26]));
  fe_tdcbin_1 u_bin26 (.D(d[26]), .CLK(stop), .Q(q[26]), .Z(d[27]));
  fe_tdcbin_1 u_bin27 (.D(d[27]), .CLK(stop), .Q(q[27]), .Z(d[28]));
  fe_tdcbin_1 u_bin28 (.D(d[28]), .CLK(stop), .Q(q[28]), .Z(d[29]));
  fe_tdcbin_1 u_bin29 (.D(d[29]), .CLK(stop), .Q(q[29]), .Z(d[30]));
  fe_tdcbin_1 u_bin30 (.D(d[30]), .CLK(stop), .Q(q[30]), .Z(d[31]));
  fe_tdcbin_1 u_bin31 (.D(d[31]), .CLK(stop), .Q(q[31]), .Z(d[32]));

  // alternate bins' polarity corrected: even bins store 1 at rest
  wire [31:0] therm = q ^ 32'h55555555;

  // the count of ones in therm, in two register stages so that the slow
  // corner's adders fit STOP's period: four counts of 8 bins (0..8) on
  // the edge after the sample, their sum on the next
  reg [3:0] part [0:3];
  reg [3:0] part_q [0:3];
  integer g, k;
  always @* begin
    for (g = 0; g < 4; g = g + 1) begin
      part[g] = 4'd0;
      for (k = 0; k < 8; k = k + 1) part[g] = part[g] + {3'd0, therm[8 * g + k]};
    end
  end

  reg [5:0] code_q;
  always @(posedge stop) begin
    for (g = 0; g < 4; g = g + 1) part_q[g] <= part[g];
    code_q <= {2'd0, part_q[0]} + {2'd0, part_q[1]} + {2'd0, part_q[2]} + {2'd0, part_q[3]};
  end
  assign code = code_q;
endmodule
