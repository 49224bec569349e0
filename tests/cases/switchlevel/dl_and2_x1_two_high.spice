* dl_and2_x1 with rail Y1 reset by a stack of A1 and B1 alone, the two-high stack of the fourth review's case U4
* each rail is a generalized C-element on its node n1 or n0: set by its minterms,
* reset once every input is back at the spacer, and held in both states between

.subckt dl_and2_x1 A0 A1 B0 B1 Y0 Y1 VGND VNB VPB VPWR

* set, Y1: A1 B1; Y0: A0 B1 through the same B1 device, and (A0 + A1) B0
XMN1 n1 A1 q VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 n0 A0 q VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 q B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 n0 A0 r VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 n0 A1 r VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN6 r B0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15

* hold low while the rail is high and any input is still high
XMN7 n1 Y1 h VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN8 n0 Y0 h VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN9 h A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN10 h A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN11 h B0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN12 h B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* reset: Y1 by A1 and B1 only, Y0 by every input
XMP1 n1 A1 p1a VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP2 p1a B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP5 n0 A0 p0a VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP6 p0a A1 p0b VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP7 p0b B0 p0c VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP8 p0c B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

* hold high while the rail is low; the set network wins over it by width
XMP9 n1 Y1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP10 n0 Y0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output inverters
XMN13 Y1 n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP11 Y1 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMN14 Y0 n0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP12 Y0 n0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

.ends dl_and2_x1
