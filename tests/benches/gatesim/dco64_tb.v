// Gate-level bench of dco64's routed netlist (tests/04_blocks/08_gatesim.tcl):
// every code 0..63 in turn, the ring stopped (en low), the code
// registered, the ring started, and clkout's period measured over two
// periods after the first; the ring's period is clkout's over 16 (the
// divider: fe_tdcbin_1 toggling on the ring, then a 3-bit counter). It
// prints "FE-SIM code <c> period_ps <p>" (none: clkout did not toggle in
// 4 us), and "FE-SIM-DONE". The SDF (plusarg sdf) annotates the netlist
// where the models take it. The divider's bin has no reset, so its Q is
// held at 0 for the ring's first edges, as power-up leaves it somewhere.
`timescale 1ns / 1ps
module dco64_tb;
  reg clk = 1'b0, en = 1'b0;
  reg [5:0] code = 6'd0;
  wire clkout;
  dco64 dut (.clk(clk), .en(en), .code(code), .clkout(clkout));
  always #5 clk = ~clk;     // the reference clock of the SDC (10 ns)

  reg [1023:0] sdf;
  integer c, k;
  real t0, t1, t2, t3;
  initial begin
    if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
    force dut.u_half.Q = 1'b0;
    for (c = 0; c < 64; c = c + 1) begin
      en = 1'b0;
      code = c;
      repeat (3) @(negedge clk);
      en = 1'b1;
      if (c == 0) begin
        repeat (2) @(negedge clk);
        release dut.u_half.Q;
      end
      t0 = -1.0; t1 = -1.0; t2 = -1.0; t3 = -1.0;
      fork : meas
        begin
          @(posedge clkout) t0 = $realtime;
          @(posedge clkout) t1 = $realtime;
          @(posedge clkout) t2 = $realtime;
          @(posedge clkout) t3 = $realtime;
          disable meas;
        end
        begin #4000; disable meas; end
      join
      if (t3 < 0.0) $display("FE-SIM code %0d period_ps none", c);
      else $display("FE-SIM code %0d period_ps %0.2f", c, 1000.0 * (t3 - t1) / 2.0 / 16.0);
    end
    $display("FE-SIM-DONE");
    $finish;
  end
endmodule
