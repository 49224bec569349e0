// dl_and2_x1: written by `python -m wisp_rail verilog` from wisp_rail/library.py, with path delays
// at the middle point of the tables of lib/wisp_rail__tt_025C_1v80.lib; edit those, not this
`timescale 1ns / 1ps
`celldefine
module dl_and2_x1 (
    A0, A1, B0, B1, Y0, Y1
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A0;
    input A1;
    input B0;
    input B1;
    output Y0;
    output Y1;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`endif

    // dual-rail AND: a rail rises once both pairs hold a codeword of its value, and falls once both are back at 00
    reg Y0_state;
    assign Y0 = Y0_state;
    always @* begin
        if (A0 & B0 | A0 & B1 | A1 & B0) Y0_state = 1'b1;
        else if (!A0 & !A1 & !B0 & !B1) Y0_state = 1'b0;
    end
    reg Y1_state;
    assign Y1 = Y1_state;
    always @* begin
        if (A1 & B1) Y1_state = 1'b1;
        else if (!A0 & !A1 & !B0 & !B1) Y1_state = 1'b0;
    end

    specify
        (A0 +=> Y0) = (0.209, 0.427);
        (A0 +=> Y1) = 0.349;
        (A1 +=> Y0) = (0.213, 0.455);
        (A1 +=> Y1) = (0.218, 0.448);
        (B0 +=> Y0) = (0.217, 0.477);
        (B0 +=> Y1) = 0.408;
        (B1 +=> Y0) = (0.215, 0.484);
        (B1 +=> Y1) = (0.214, 0.464);
    endspecify
endmodule
`endcelldefine
