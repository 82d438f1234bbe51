// fe_dcoen_1: !(A&EN) (Liberty function).
// Written by fetsize::views::verilog; specify delays are the Liberty's
// cell_rise/cell_fall at input transition 0.0531329 ns, load 0.00346659 pF,
// min:typ:max from tt_025C_1v80:tt_025C_1v80:ss_100C_1v60 (fe_dcoen_1.<corner>.lib).

`ifndef FE_DCOEN_1_V
`define FE_DCOEN_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module fe_dcoen_1 (
    Y,
    A,
    EN
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input  A;
    input  EN;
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

    wire nand0_out_Y;
    nand nand0 (nand0_out_Y, EN, A);
    buf  buf0 (Y, nand0_out_Y);

    specify
        (A -=> Y) = (0.0547529000:0.0547529000:0.0705819000, 0.0479083000:0.0479083000:0.0719993000);
        (EN -=> Y) = (0.0635152000:0.0635152000:0.0817735000, 0.0514930000:0.0514930000:0.0803711000);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
`endif // FE_DCOEN_1_V
