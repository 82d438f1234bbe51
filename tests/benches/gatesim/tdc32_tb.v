// Gate-level bench of tdc32's routed netlist (tests/04_blocks/08_gatesim.tcl):
// arm high and the trim code (plusarg trim, default 0) registered by two
// STOP pulses, the offset stage's T3..T0 as registered printed
// ("FE-SIM trim <bits>"); then for each START-STOP interval dt from dt_from to dt_to
// ps in steps of dt_step (plusargs): START rises, STOP rises dt later
// (the bins sample the line), START falls, and two more STOP pulses
// register the code of that sample (the encoder's two register stages). It prints "FE-SIM dt_ps <dt> code <c> raw <the 32
// bins' Q, bin 31 first, as sampled>" per interval and "FE-SIM-DONE". The
// SDF (plusarg sdf) annotates the netlist where the models take it.
`timescale 1ns / 1ps
module tdc32_tb;
  reg stop = 1'b0, start = 1'b0, arm = 1'b1;
  reg [3:0] trim = 4'd0;
  wire [5:0] code;
  tdc32 dut (.stop(stop), .start(start), .arm(arm), .trim(trim), .code(code));
  wire [31:0] raw = {dut.u_bin31.Q, dut.u_bin30.Q, dut.u_bin29.Q, dut.u_bin28.Q, dut.u_bin27.Q, dut.u_bin26.Q, dut.u_bin25.Q, dut.u_bin24.Q, dut.u_bin23.Q, dut.u_bin22.Q, dut.u_bin21.Q, dut.u_bin20.Q, dut.u_bin19.Q, dut.u_bin18.Q, dut.u_bin17.Q, dut.u_bin16.Q, dut.u_bin15.Q, dut.u_bin14.Q, dut.u_bin13.Q, dut.u_bin12.Q, dut.u_bin11.Q, dut.u_bin10.Q, dut.u_bin9.Q, dut.u_bin8.Q, dut.u_bin7.Q, dut.u_bin6.Q, dut.u_bin5.Q, dut.u_bin4.Q, dut.u_bin3.Q, dut.u_bin2.Q, dut.u_bin1.Q, dut.u_bin0.Q};

  reg [1023:0] sdf;
  integer dt, from, to, step, t;
  reg [31:0] sample;
  initial begin
    if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
    if (!$value$plusargs("trim=%d", t)) t = 0;
    if (!$value$plusargs("dt_from=%d", from)) from = -1000;
    if (!$value$plusargs("dt_to=%d", to)) to = 4000;
    if (!$value$plusargs("dt_step=%d", step)) step = 20;
    trim = t;
    repeat (2) begin #10 stop = 1'b1; #10 stop = 1'b0; end
    $display("FE-SIM trim %b%b%b%b", dut.u_offset.T3, dut.u_offset.T2, dut.u_offset.T1, dut.u_offset.T0);
    for (dt = from; dt <= to; dt = dt + step) begin
      #20;
      if (dt >= 0) begin
        start = 1'b1;
        #(dt / 1000.0) stop = 1'b1;
      end else begin
        stop = 1'b1;
        #(-dt / 1000.0) start = 1'b1;
      end
      #2 sample = raw;
      #3 stop = 1'b0;
      start = 1'b0;
      #10 stop = 1'b1;
      #3 stop = 1'b0;
      #10 stop = 1'b1;
      #3 $display("FE-SIM dt_ps %0d code %0d raw %b", dt, code, sample);
      stop = 1'b0;
    end
    $display("FE-SIM-DONE");
    $finish;
  end
endmodule
