// fe_dcdlnand_1: FO = (IN&S), RO = ((RI&S)|(IN&!S)) (Liberty functions).
// Written by fetsize::views::verilog; specify delays are the Liberty's
// cell_rise/cell_fall at input transition 0.0531329 ns, load 0.00346659 pF,
// min:typ:max from tt_025C_1v80:tt_025C_1v80:ss_100C_1v60 (fe_dcdlnand_1.<corner>.lib).
// One path per Liberty timing group: if (its sdf_cond); ifnone: the pair's group
// without a when (the slowest group's; non_unate: each entry the largest).

`ifndef FE_DCDLNAND_1_V
`define FE_DCDLNAND_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module fe_dcdlnand_1 (
    FO,
    RO,
    IN,
    RI,
    S
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output FO;
    output RO;
    input  IN;
    input  RI;
    input  S;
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

    wire and0_out_FO;
    and and0 (and0_out_FO, S, IN);
    buf  buf0 (FO, and0_out_FO);
    wire func0_out_RO;
    assign func0_out_RO = ((RI&S)|(IN&~S));
    buf  buf1 (RO, func0_out_RO);

    specify
        if (S==1'b1) (IN +=> FO) = (0.1212840000:0.1212840000:0.1932900000, 0.1433240000:0.1433240000:0.2136100000);
        ifnone (IN +=> FO) = (0.1212840000:0.1212840000:0.1932900000, 0.1433240000:0.1433240000:0.2136100000);
        if (IN==1'b1) (S +=> FO) = (0.1277340000:0.1277340000:0.2075290000, 0.1539280000:0.1539280000:0.2291700000);
        ifnone (S +=> FO) = (0.1277340000:0.1277340000:0.2075290000, 0.1539280000:0.1539280000:0.2291700000);
        if (S==1'b0) (IN +=> RO) = (0.1368880000:0.1368880000:0.2152230000, 0.1190680000:0.1190680000:0.1768090000);
        ifnone (IN +=> RO) = (0.1368880000:0.1368880000:0.2152230000, 0.1190680000:0.1190680000:0.1768090000);
        if (S==1'b1) (RI +=> RO) = (0.1259920000:0.1259920000:0.1992350000, 0.1116730000:0.1116730000:0.1680230000);
        ifnone (RI +=> RO) = (0.1259920000:0.1259920000:0.1992350000, 0.1116730000:0.1116730000:0.1680230000);
        if (IN==1'b0 && RI==1'b1) (S +=> RO) = (0.1317640000:0.1317640000:0.2109190000, 0.1186590000:0.1186590000:0.1765420000);
        if (IN==1'b1 && RI==1'b0) (S -=> RO) = (0.2273780000:0.2273780000:0.3560550000, 0.1462520000:0.1462520000:0.2322800000);
        ifnone (S => RO) = (0.2273780000:0.2273780000:0.3560550000, 0.1462520000:0.1462520000:0.2322800000);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
`endif // FE_DCDLNAND_1_V
