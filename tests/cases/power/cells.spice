* The cells of bench powerdown
* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A VGND 4.768e-17
Cw1 A VNB 1.3301e-16
Cw2 A VPB 4.506e-17
Cw3 A VPWR 4.571e-17
Cw4 A Y 4.76e-17
Cw5 VGND VNB 2.4421e-16
Cw6 VGND VPB 1.319e-17
Cw7 VGND VPWR 3.401e-17
Cw8 VGND Y 9.986e-17
Cw9 VNB VPB 3.3898e-16
Cw10 VNB VPWR 2.0582e-16
Cw11 VNB Y 9.61e-17
Cw12 VPB VPWR 6.649e-17
Cw13 VPB Y 1.774e-17
Cw14 VPWR Y 1.2759e-16
.ends sky130_fd_sc_hd__inv_1

* iso_spc_x1, extracted by Magic
.subckt iso_spc_x1 A0 A1 ISO Y0 Y1 VGND VNB VPB VPWR
X0 VGND x1 Y1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1378 pd=1.57 as=0.0728 ps=0.8 w=0.52 l=0.15
X1 m0 x0 Y0 VPB sky130_fd_pr__pfet_01v8 ad=0.0945 pd=0.955 as=0.17887 ps=1.88 w=0.675 l=0.15
X2 VGND isob s0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1378 pd=1.57 as=0.0728 ps=0.8 w=0.52 l=0.15
X3 Y1 ISO VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0728 pd=0.8 as=0.0728 ps=0.8 w=0.52 l=0.15
X4 VGND isob s1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.08075 pd=0.845 as=0.0728 ps=0.8 w=0.52 l=0.15
X5 x1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X6 s0 A0 x0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0728 pd=0.8 as=0.1378 ps=1.57 w=0.52 l=0.15
X7 Y0 x0 VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0728 pd=0.8 as=0.1482 ps=1.61 w=0.52 l=0.15
X8 isob ISO VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.06825 ps=0.745 w=0.42 l=0.15
X9 VPWR ISO m0 VPB sky130_fd_pr__pfet_01v8 ad=0.0945 pd=0.955 as=0.0945 ps=0.955 w=0.675 l=0.15
X10 VPWR isob x1 VPB sky130_fd_pr__pfet_01v8 ad=0.06825 pd=0.745 as=0.0588 ps=0.7 w=0.42 l=0.15
X11 VGND ISO Y0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0728 pd=0.8 as=0.0728 ps=0.8 w=0.52 l=0.15
X12 s1 A1 x1 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0728 pd=0.8 as=0.1378 ps=1.57 w=0.52 l=0.15
X13 x0 isob VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X14 Y1 x1 m1 VPB sky130_fd_pr__pfet_01v8 ad=0.17887 pd=1.88 as=0.0945 ps=0.955 w=0.675 l=0.15
X15 isob ISO VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.08075 ps=0.845 w=0.42 l=0.15
X16 m1 ISO VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0945 pd=0.955 as=0.0945 ps=0.955 w=0.675 l=0.15
X17 VPWR A0 x0 VPB sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 A0 VGND 1.837e-17
Cw1 A0 VNB 1.0124e-16
Cw2 A0 VPB 5.1e-17
Cw3 A0 VPWR 2.005e-17
Cw4 A0 isob 1.0239e-16
Cw5 A0 s0 3.02e-18
Cw6 A0 x0 4.795e-17
Cw7 A1 ISO 1.82e-18
Cw8 A1 VGND 1.38e-17
Cw9 A1 VNB 6.466e-17
Cw10 A1 VPB 5.183e-17
Cw11 A1 VPWR 1.127e-17
Cw12 A1 isob 1.797e-16
Cw13 A1 x0 1.795e-17
Cw14 A1 x1 2.576e-17
Cw15 ISO VGND 6.477e-17
Cw16 ISO VNB 1.8341e-16
Cw17 ISO VPB 1.1696e-16
Cw18 ISO VPWR 4.759e-17
Cw19 ISO Y0 1.0671e-16
Cw20 ISO Y1 8.281e-17
Cw21 ISO isob 1.8516e-16
Cw22 ISO m0 1.09e-18
Cw23 ISO x0 2.409e-16
Cw24 ISO x1 2.5449e-16
Cw25 VGND VNB 6.8503e-16
Cw26 VGND VPB 1.374e-17
Cw27 VGND VPWR 2.007e-17
Cw28 VGND Y0 6.398e-17
Cw29 VGND Y1 6.607e-17
Cw30 VGND isob 1.2652e-16
Cw31 VGND s0 7.17e-18
Cw32 VGND s1 5.37e-18
Cw33 VGND x0 1.7283e-16
Cw34 VGND x1 5.1885e-16
Cw35 VNB VPB 1.13634e-15
Cw36 VNB VPWR 5.166e-16
Cw37 VNB Y0 6.21e-18
Cw38 VNB Y1 3.582e-17
Cw39 VNB isob 1.6017e-16
Cw40 VNB x0 1.948e-16
Cw41 VNB x1 1.946e-16
Cw42 VPB VPWR 2.2489e-16
Cw43 VPB Y0 1.138e-17
Cw44 VPB Y1 1.059e-17
Cw45 VPB isob 1.5095e-16
Cw46 VPB x0 8.278e-17
Cw47 VPB x1 7.973e-17
Cw48 VPWR Y0 5.199e-17
Cw49 VPWR Y1 5.276e-17
Cw50 VPWR isob 1.1791e-16
Cw51 VPWR m0 1.17e-18
Cw52 VPWR m1 1.17e-18
Cw53 VPWR x0 2.853e-16
Cw54 VPWR x1 4.6673e-16
Cw55 Y0 Y1 1.301e-17
Cw56 Y0 isob 4.642e-17
Cw57 Y0 m0 9.66e-18
Cw58 Y0 x0 8.789e-17
Cw59 Y0 x1 4.285e-17
Cw60 Y1 m1 9.66e-18
Cw61 Y1 x1 1.5864e-16
Cw62 isob s1 3.86e-18
Cw63 isob x0 1.3194e-16
Cw64 isob x1 7.477e-17
Cw65 m0 x1 1.58e-18
Cw66 m1 x1 2.75e-18
Cw67 s0 x0 7.41e-18
Cw68 s0 x1 1.36e-18
Cw69 s1 x0 2.53e-18
Cw70 s1 x1 5.66e-18
Cw71 x0 x1 3.0061e-16
.ends iso_spc_x1

* sky130_fd_sc_hd__lpflow_inputiso0p_1, extracted by Magic
.subckt sky130_fd_sc_hd__lpflow_inputiso0p_1 A SLEEP VGND VNB VPB VPWR X
X0 VPWR A a_207_413 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2279 pd=1.74 as=0.0609 ps=0.71 w=0.42 l=0.15
X1 X a_207_413 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.2279 ps=1.74 w=1 l=0.15
X2 a_297_47 a_27_413 a_207_413 VNB sky130_fd_pr__nfet_01v8 ad=0.0504 pd=0.66 as=0.1092 ps=1.36 w=0.42 l=0.15
X3 X a_207_413 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.1013 ps=0.99 w=0.65 l=0.15
X4 a_207_413 a_27_413 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0609 pd=0.71 as=0.0714 ps=0.76 w=0.42 l=0.15
X5 VPWR SLEEP a_27_413 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0714 pd=0.76 as=0.1092 ps=1.36 w=0.42 l=0.15
X6 VGND A a_297_47 VNB sky130_fd_pr__nfet_01v8 ad=0.1013 pd=0.99 as=0.0504 ps=0.66 w=0.42 l=0.15
X7 a_27_413 SLEEP VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
Cw0 A VGND 1.869e-17
Cw1 A VNB 9.86e-17
Cw2 A VPB 1.1161e-16
Cw3 A VPWR 8.669e-17
Cw4 A X 3.053e-17
Cw5 A a_207_413 1.8222e-16
Cw6 A a_27_413 9.261e-17
Cw7 SLEEP VGND 4.731e-17
Cw8 SLEEP VNB 1.6797e-16
Cw9 SLEEP VPB 8.006e-17
Cw10 SLEEP VPWR 1.822e-17
Cw11 SLEEP a_27_413 2.0065e-16
Cw12 VGND VNB 3.6661e-16
Cw13 VGND VPB 7.63e-18
Cw14 VGND VPWR 5.642e-17
Cw15 VGND X 6.575e-17
Cw16 VGND a_207_413 1.154e-16
Cw17 VGND a_27_413 8.649e-17
Cw18 VGND a_297_47 6.94e-18
Cw19 VNB VPB 6.0476e-16
Cw20 VNB VPWR 2.861e-16
Cw21 VNB X 8.799e-17
Cw22 VNB a_207_413 1.0335e-16
Cw23 VNB a_27_413 1.603e-16
Cw24 VPB VPWR 6.852e-17
Cw25 VPB X 1.222e-17
Cw26 VPB a_207_413 4.777e-17
Cw27 VPB a_27_413 8.555e-17
Cw28 VPWR X 5.58e-17
Cw29 VPWR a_207_413 1.1161e-16
Cw30 VPWR a_27_413 1.0886e-16
Cw31 X a_207_413 7.288e-17
Cw32 a_207_413 a_27_413 1.8591e-16
Cw33 a_207_413 a_297_47 5.13e-18
.ends sky130_fd_sc_hd__lpflow_inputiso0p_1
