// fe_small: a user's small design with each cell of the library once
// (tests/04_blocks/06_orfs_small.tcl runs it through the stock ORFS
// Makefile with orfs/fetsize.mk). RTL, synthesised by Yosys onto
// sky130_fd_sc_hd; the library's cells are instantiated.
module fe_small (clk, en, sel, d, trim, q, y, z, count);
  input clk, en, sel, d;
  input [3:0] trim;
  output q, y, z;
  output [7:0] count;

  reg [3:0] trim_q;
  reg en_q, sel_q, d_q;
  always @(posedge clk) begin
    trim_q <= trim;
    en_q <= en;
    sel_q <= sel;
    d_q <= d;
  end

  wire a, t, fo;
  fe_dcoen_1 u_en (.A(d_q), .EN(en_q), .Y(a));
  fe_dcotrim4_1 u_trim (.A(a), .T0(trim_q[0]), .T1(trim_q[1]), .T2(trim_q[2]), .T3(trim_q[3]), .Y(t));
  fe_dcdlnand_1 u_unit (.IN(t), .S(sel_q), .RI(d_q), .FO(fo), .RO(y));
  fe_tdcbin_1 u_bin (.D(fo), .CLK(clk), .Q(q), .Z(z));

  // the bin's ones, counted
  reg [7:0] n;
  always @(posedge clk) n <= n + {7'd0, q};
  assign count = n;
endmodule
