// fe_tdcbin_1: Q = IQ, Z = !D (Liberty functions).
// Written by fetsize::views::verilog; specify delays are the Liberty's
// cell_rise/cell_fall at input transition 0.0531329 ns, load 0.00346659 pF,
// min:typ:max from tt_025C_1v80:tt_025C_1v80:ss_100C_1v60 (fe_tdcbin_1.<corner>.lib).
// ff (IQ, IQN): next_state !D at each rising CLK (the element inverts and the
// flop samples its output: the state is the data inverted as sampled). CLK->Q: an edge-sensitive
// path, the data's polarity from next_state. Timing checks from the Liberty's constraint tables
// at CLK and data transition 0.0531329 ns (interpolated as STA does), min:typ:max as the paths;
// a violation makes the state x through the notifier. Icarus does not check timing (its
// delayed copies of CLK and the data are the signals themselves).

`ifndef FE_TDCBIN_1_V
`define FE_TDCBIN_1_V

`timescale 1ns / 1ps
`default_nettype none

primitive fe_tdcbin_1_udp_dff (Q, D, CLK, NOTIFIER);
    output Q;
    input  D, CLK, NOTIFIER;
    reg    Q;
    table
    //  D  CLK   NOTIFIER : Q : Q+
        1  (01)  ?        : ? : 1;
        0  (01)  ?        : ? : 0;
        1  (x1)  ?        : 1 : 1;
        0  (x1)  ?        : 0 : 0;
        1  (0x)  ?        : 1 : 1;
        0  (0x)  ?        : 0 : 0;
        ?  (?0)  ?        : ? : -;
        *  b     ?        : ? : -;
        ?  ?     *        : ? : x;
    endtable
endprimitive

`celldefine
module fe_tdcbin_1 (
    Q,
    Z,
    CLK,
    D
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    output Z;
    input  CLK;
    input  D;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    reg  notifier;
    wire awake;
    wire CLK_delayed;
    wire D_delayed;
    wire next_state;
    wire IQ;
    wire IQN;
    assign awake = (VPWR === 1'b1);
    assign next_state = ~D_delayed;
    fe_tdcbin_1_udp_dff dff0 (IQ, next_state, CLK_delayed, notifier);
    assign IQN = ~IQ;
    wire state_out_Q;
    assign state_out_Q = IQ;
    buf  buf0 (Q, state_out_Q);
    wire not0_out_Z;
    not not0 (not0_out_Z, D);
    buf  buf1 (Z, not0_out_Z);

    specify
        (D -=> Z) = (0.0973270000:0.0973270000:0.1277200000, 0.0488597000:0.0488597000:0.0683190000);
        (posedge CLK => (Q -: D)) = (0.3085160000:0.3085160000:0.4983330000, 0.2863970000:0.2863970000:0.4807800000);
        $setuphold (posedge CLK, posedge D, 0.1336960939:0.1336960939:0.2141637594, -0.0553321582:-0.0553321582:-0.0889918353, notifier, awake, awake, CLK_delayed, D_delayed);
        $setuphold (posedge CLK, negedge D, 0.1100291335:0.1100291335:0.1757706903, -0.0421838468:-0.0421838468:-0.0448135091, notifier, awake, awake, CLK_delayed, D_delayed);
        $width (posedge CLK &&& awake, 0.1774220208:0.1774220208:0.3131642083, 0, notifier);
        $width (negedge CLK &&& awake, 0.2159962396:0.2159962396:0.3488087396, 0, notifier);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
`endif // FE_TDCBIN_1_V
