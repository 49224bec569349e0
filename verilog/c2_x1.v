// c2_x1: written by `python -m wisp_rail verilog` from wisp_rail/library.py, with path delays
// at the middle point of the tables of lib/wisp_rail__tt_025C_1v80.lib; edit those, not this
`timescale 1ns / 1ps
`celldefine
module c2_x1 (
    A, B, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input B;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`endif

    // Muller C-element: Y rises once both inputs are high, falls once both are low, and holds otherwise
    reg Y_state;
    assign Y = Y_state;
    always @* begin
        if (A & B) Y_state = 1'b1;
        else if (!A & !B) Y_state = 1'b0;
    end

    specify
        (A +=> Y) = (0.162, 0.244);
        (B +=> Y) = (0.171, 0.245);
    endspecify
endmodule
`endcelldefine
