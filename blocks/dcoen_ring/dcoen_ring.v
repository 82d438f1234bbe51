// dcoen_ring: fe_dcoen_1 starts and closes a ring of four fe_dcotrim4_1
// stages at the code on code3..code0 and 10 kit inverters (15 inversions, so it
// oscillates while en = 1); a clock buffer taps the ring and clocks a
// Johnson counter of 8 kit reset flops (divide by 16), whose reset en also
// releases. Gate level, written by hand: no synthesis.
module dcoen_ring (en, code0, code1, code2, code3, clkout);
  input en, code0, code1, code2, code3;
  output clkout;
  wire r0, r1, r2, r3, r4, r5, r6, r7, r8, r9, r10, r11, r12, r13, r14;
  wire ck, qn;
  wire q0, q1, q2, q3, q4, q5, q6, q7;

  // the ring: start gate, the trim stages, then the inverters; r14 closes it
  fe_dcoen_1 u_start (.A(r14), .EN(en), .Y(r0));
  fe_dcotrim4_1 u_trim1 (.A(r0), .T0(code0), .T1(code1), .T2(code2), .T3(code3), .Y(r1));
  fe_dcotrim4_1 u_trim2 (.A(r1), .T0(code0), .T1(code1), .T2(code2), .T3(code3), .Y(r2));
  fe_dcotrim4_1 u_trim3 (.A(r2), .T0(code0), .T1(code1), .T2(code2), .T3(code3), .Y(r3));
  fe_dcotrim4_1 u_trim4 (.A(r3), .T0(code0), .T1(code1), .T2(code2), .T3(code3), .Y(r4));
  sky130_fd_sc_hd__inv_1 u_ring5 (.A(r4), .Y(r5));
  sky130_fd_sc_hd__inv_1 u_ring6 (.A(r5), .Y(r6));
  sky130_fd_sc_hd__inv_1 u_ring7 (.A(r6), .Y(r7));
  sky130_fd_sc_hd__inv_1 u_ring8 (.A(r7), .Y(r8));
  sky130_fd_sc_hd__inv_1 u_ring9 (.A(r8), .Y(r9));
  sky130_fd_sc_hd__inv_1 u_ring10 (.A(r9), .Y(r10));
  sky130_fd_sc_hd__inv_1 u_ring11 (.A(r10), .Y(r11));
  sky130_fd_sc_hd__inv_1 u_ring12 (.A(r11), .Y(r12));
  sky130_fd_sc_hd__inv_1 u_ring13 (.A(r12), .Y(r13));
  sky130_fd_sc_hd__inv_1 u_ring14 (.A(r13), .Y(r14));

  // the divider, clocked from the ring through one clock buffer
  sky130_fd_sc_hd__clkbuf_2 u_ckbuf (.A(r14), .X(ck));
  sky130_fd_sc_hd__inv_1 u_twist (.A(q7), .Y(qn));
  sky130_fd_sc_hd__dfrtp_1 u_ff0 (.CLK(ck), .D(qn), .RESET_B(en), .Q(q0));
  sky130_fd_sc_hd__dfrtp_1 u_ff1 (.CLK(ck), .D(q0), .RESET_B(en), .Q(q1));
  sky130_fd_sc_hd__dfrtp_1 u_ff2 (.CLK(ck), .D(q1), .RESET_B(en), .Q(q2));
  sky130_fd_sc_hd__dfrtp_1 u_ff3 (.CLK(ck), .D(q2), .RESET_B(en), .Q(q3));
  sky130_fd_sc_hd__dfrtp_1 u_ff4 (.CLK(ck), .D(q3), .RESET_B(en), .Q(q4));
  sky130_fd_sc_hd__dfrtp_1 u_ff5 (.CLK(ck), .D(q4), .RESET_B(en), .Q(q5));
  sky130_fd_sc_hd__dfrtp_1 u_ff6 (.CLK(ck), .D(q5), .RESET_B(en), .Q(q6));
  sky130_fd_sc_hd__dfrtp_1 u_ff7 (.CLK(ck), .D(q6), .RESET_B(en), .Q(q7));
  sky130_fd_sc_hd__buf_2 u_out (.A(q7), .X(clkout));
endmodule
