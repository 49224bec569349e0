* the subcircuits of a schematic run, one device each: the page reads only whether each is extracted
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends
.subckt c2_x1 A B Y VGND VNB VPB VPWR
XMN6 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
.ends c2_x1
.subckt dl_and2_x1 A0 A1 B0 B1 Y0 Y1 VGND VNB VPB VPWR
XMN13 Y1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
.ends dl_and2_x1
.subckt dl_xor2_x1 A0 A1 B0 B1 Y0 Y1 VGND VNB VPB VPWR
XMN13 Y1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
.ends dl_xor2_x1
.subckt sky130_fd_sc_hd__or2_1 A B VGND VNB VPB VPWR X
X1 VGND A X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__or3_1 A B C VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
