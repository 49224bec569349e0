// iso_spc_x1: written by `python -m wisp_rail verilog` from wisp_rail/library.py, with path delays
// at the middle point of the tables of lib/wisp_rail__tt_025C_1v80.lib; edit those, not this
`timescale 1ns / 1ps
`celldefine
module iso_spc_x1 (
    A0, A1, ISO, Y0, Y1
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A0;
    input A1;
    input ISO;
    output Y0;
    output Y1;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`endif

    // dual-rail isolation: each rail follows its input while ISO is low, and both are held at 0 while ISO is high
    assign Y0 = A0 & !ISO;
    assign Y1 = A1 & !ISO;

    specify
        (A0 +=> Y0) = (0.191, 0.146);
        (A1 +=> Y1) = (0.191, 0.146);
        (ISO -=> Y0) = (0.309, 0.067);
        (ISO -=> Y1) = (0.310, 0.067);
    endspecify
endmodule
`endcelldefine
