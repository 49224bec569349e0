module core (
    input  [15:0] d0,
    input  [15:0] d1,
    output        done
);
    // pair valid, the kit's or2 until cd_or2_x1 is drawn
    wire [15:0] v;
    // completion tree
    wire [7:0] j1;
    wire [3:0] j2;
    wire [1:0] j3;

    sky130_fd_sc_hd__or2_1 u_v0 (.A(d0[0]), .B(d1[0]), .X(v[0]));
    sky130_fd_sc_hd__or2_1 u_v1 (.A(d0[1]), .B(d1[1]), .X(v[1]));
    sky130_fd_sc_hd__or2_1 u_v2 (.A(d0[2]), .B(d1[2]), .X(v[2]));
    sky130_fd_sc_hd__or2_1 u_v3 (.A(d0[3]), .B(d1[3]), .X(v[3]));
    sky130_fd_sc_hd__or2_1 u_v4 (.A(d0[4]), .B(d1[4]), .X(v[4]));
    sky130_fd_sc_hd__or2_1 u_v5 (.A(d0[5]), .B(d1[5]), .X(v[5]));
    sky130_fd_sc_hd__or2_1 u_v6 (.A(d0[6]), .B(d1[6]), .X(v[6]));
    sky130_fd_sc_hd__or2_1 u_v7 (.A(d0[7]), .B(d1[7]), .X(v[7]));
    sky130_fd_sc_hd__or2_1 u_v8 (.A(d0[8]), .B(d1[8]), .X(v[8]));
    sky130_fd_sc_hd__or2_1 u_v9 (.A(d0[9]), .B(d1[9]), .X(v[9]));
    sky130_fd_sc_hd__or2_1 u_v10 (.A(d0[10]), .B(d1[10]), .X(v[10]));
    sky130_fd_sc_hd__or2_1 u_v11 (.A(d0[11]), .B(d1[11]), .X(v[11]));
    sky130_fd_sc_hd__or2_1 u_v12 (.A(d0[12]), .B(d1[12]), .X(v[12]));
    sky130_fd_sc_hd__or2_1 u_v13 (.A(d0[13]), .B(d1[13]), .X(v[13]));
    sky130_fd_sc_hd__or2_1 u_v14 (.A(d0[14]), .B(d1[14]), .X(v[14]));
    sky130_fd_sc_hd__or2_1 u_v15 (.A(d0[15]), .B(d1[15]), .X(v[15]));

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
