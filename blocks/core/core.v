module core (
    input  [7:0] a0,
    input  [7:0] a1,
    input  [7:0] b0,
    input  [7:0] b1,
    input        iso,
    output [7:0] s0,
    output [7:0] s1,
    output [7:0] c0,
    output [7:0] c1,
    output       done
);
    // operands clamped to the spacer while the sending domain is off
    wire [7:0] ia0, ia1, ib0, ib1;
    // pair valid of each result, the kit's or2 until cd_or2_x1 is drawn
    wire [15:0] v;
    // completion tree
    wire [7:0] j1;
    wire [3:0] j2;
    wire [1:0] j3;

    // dual-rail half adders
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : slice
            iso_spc_x1 u_iso_a (.A0(a0[i]), .A1(a1[i]), .ISO(iso), .Y0(ia0[i]), .Y1(ia1[i]));
            iso_spc_x1 u_iso_b (.A0(b0[i]), .A1(b1[i]), .ISO(iso), .Y0(ib0[i]), .Y1(ib1[i]));
            dl_xor2_x1 u_sum (.A0(ia0[i]), .A1(ia1[i]), .B0(ib0[i]), .B1(ib1[i]), .Y0(s0[i]), .Y1(s1[i]));
            dl_and2_x1 u_carry (.A0(ia0[i]), .A1(ia1[i]), .B0(ib0[i]), .B1(ib1[i]), .Y0(c0[i]), .Y1(c1[i]));
            sky130_fd_sc_hd__or2_1 u_vs (.A(s0[i]), .B(s1[i]), .X(v[2 * i]));
            sky130_fd_sc_hd__or2_1 u_vc (.A(c0[i]), .B(c1[i]), .X(v[2 * i + 1]));
        end
    endgenerate

    c2_x1 u_j1_0 (.A(v[0]), .B(v[1]), .Y(j1[0]));
    c2_x1 u_j1_1 (.A(v[2]), .B(v[3]), .Y(j1[1]));
    c2_x1 u_j1_2 (.A(v[4]), .B(v[5]), .Y(j1[2]));
    c2_x1 u_j1_3 (.A(v[6]), .B(v[7]), .Y(j1[3]));
    c2_x1 u_j1_4 (.A(v[8]), .B(v[9]), .Y(j1[4]));
    c2_x1 u_j1_5 (.A(v[10]), .B(v[11]), .Y(j1[5]));
    c2_x1 u_j1_6 (.A(v[12]), .B(v[13]), .Y(j1[6]));
    c2_x1 u_j1_7 (.A(v[14]), .B(v[15]), .Y(j1[7]));
    c2_x1 u_j2_0 (.A(j1[0]), .B(j1[1]), .Y(j2[0]));
    c2_x1 u_j2_1 (.A(j1[2]), .B(j1[3]), .Y(j2[1]));
    c2_x1 u_j2_2 (.A(j1[4]), .B(j1[5]), .Y(j2[2]));
    c2_x1 u_j2_3 (.A(j1[6]), .B(j1[7]), .Y(j2[3]));
    c2_x1 u_j3_0 (.A(j2[0]), .B(j2[1]), .Y(j3[0]));
    c2_x1 u_j3_1 (.A(j2[2]), .B(j2[3]), .Y(j3[1]));
    c2_x1 u_j4 (.A(j3[0]), .B(j3[1]), .Y(done));
endmodule
