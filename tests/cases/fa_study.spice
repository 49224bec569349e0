* fa_study: study netlist of a Direct-logic full-adder bit for characterisation timing, not a library cell

.subckt fa_study A0 A1 B0 B1 CI0 CI1 CO0 CO1 S0 S1 VGND VNB VPB VPWR

* s0 set
XMN1 n_s0 A0 s0_a0 VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN2 n_s0 A1 s0_a1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN3 s0_a0 B1 s0_xor VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN4 s0_a1 B0 s0_xor VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN5 s0_a0 B0 s0_xnor VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN6 s0_a1 B1 s0_xnor VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN7 s0_xor CI1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN8 s0_xnor CI0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15

* s0 reset
* two stacks in opposite order, so the last input to return is at most three
* devices from n_s0 in one of them
XMP1 s0_p1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP2 s0_p2 A1 s0_p1 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP3 s0_p3 B0 s0_p2 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP4 s0_p4 B1 s0_p3 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP5 s0_p5 CI0 s0_p4 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP6 n_s0 CI1 s0_p5 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP7 s0_q1 CI1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP8 s0_q2 CI0 s0_q1 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP9 s0_q3 B1 s0_q2 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP10 s0_q4 B0 s0_q3 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP11 s0_q5 A1 s0_q4 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP12 n_s0 A0 s0_q5 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

* s0 hold and output
XMN9 n_s0 S0 hold VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP13 n_s0 S0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN10 S0 n_s0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMP14 S0 n_s0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP15 S0 n_s0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

* s1 set
XMN11 n_s1 A0 s1_a0 VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN12 n_s1 A1 s1_a1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN13 s1_a0 B1 s1_xor VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN14 s1_a1 B0 s1_xor VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN15 s1_a0 B0 s1_xnor VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN16 s1_a1 B1 s1_xnor VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN17 s1_xor CI0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN18 s1_xnor CI1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15

* s1 reset
XMP16 s1_p1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP17 s1_p2 A1 s1_p1 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP18 s1_p3 B0 s1_p2 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP19 s1_p4 B1 s1_p3 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP20 s1_p5 CI0 s1_p4 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP21 n_s1 CI1 s1_p5 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP22 s1_q1 CI1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP23 s1_q2 CI0 s1_q1 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP24 s1_q3 B1 s1_q2 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP25 s1_q4 B0 s1_q3 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP26 s1_q5 A1 s1_q4 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP27 n_s1 A0 s1_q5 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

* s1 hold and output
XMN19 n_s1 S1 hold VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP28 n_s1 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN20 S1 n_s1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMP29 S1 n_s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP30 S1 n_s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

* co0 set
XMN21 n_co0 A0 co0_a0 VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN22 n_co0 A1 co0_a1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN23 co0_a0 B0 co0_both VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN24 co0_both CI0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN25 co0_both CI1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN26 co0_a0 B1 co0_one VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN27 co0_a1 B0 co0_one VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN28 co0_one CI0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15

* co0 reset
XMP31 co0_p1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP32 co0_p2 A1 co0_p1 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP33 co0_p3 B0 co0_p2 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP34 co0_p4 B1 co0_p3 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP35 co0_p5 CI0 co0_p4 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP36 n_co0 CI1 co0_p5 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP37 co0_q1 CI1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP38 co0_q2 CI0 co0_q1 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP39 co0_q3 B1 co0_q2 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP40 co0_q4 B0 co0_q3 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP41 co0_q5 A1 co0_q4 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP42 n_co0 A0 co0_q5 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

* co0 hold and output
XMN29 n_co0 CO0 hold VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP43 n_co0 CO0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN30 CO0 n_co0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMP44 CO0 n_co0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP45 CO0 n_co0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

* co1 set
XMN31 n_co1 A1 co1_a1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN32 n_co1 A0 co1_a0 VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN33 co1_a1 B1 co1_both VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN34 co1_both CI0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN35 co1_both CI1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN36 co1_a1 B0 co1_one VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN37 co1_a0 B1 co1_one VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15
XMN38 co1_one CI1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15

* co1 reset
XMP46 co1_p1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP47 co1_p2 A1 co1_p1 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP48 co1_p3 B0 co1_p2 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP49 co1_p4 B1 co1_p3 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP50 co1_p5 CI0 co1_p4 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP51 n_co1 CI1 co1_p5 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP52 co1_q1 CI1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP53 co1_q2 CI0 co1_q1 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP54 co1_q3 B1 co1_q2 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP55 co1_q4 B0 co1_q3 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP56 co1_q5 A1 co1_q4 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP57 n_co1 A0 co1_q5 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

* co1 hold and output
XMN39 n_co1 CO1 hold VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP58 n_co1 CO1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN40 CO1 n_co1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XMP59 CO1 n_co1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP60 CO1 n_co1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

* hold-low bank, shared by the four rails
XMN41 hold A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN42 hold A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN43 hold B0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN44 hold B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN45 hold CI0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN46 hold CI1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

.ends fa_study
