* c2_x1 with its inputs swapped in the port list

.subckt c2_x1 B A Y VGND VNB VPB VPWR

* set and hold to ground
XMN1 h Y n VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN2 n B s VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 s A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN4 VGND A h VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 h B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15

* reset and hold to supply
XMP1 k Y n VPB sky130_fd_pr__pfet_01v8 w=0.59 l=0.15
XMP2 n B r VPB sky130_fd_pr__pfet_01v8 w=0.59 l=0.15
XMP3 r A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.59 l=0.15
XMP4 VPWR A k VPB sky130_fd_pr__pfet_01v8 w=0.59 l=0.15
XMP5 k B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.59 l=0.15

* output inverter
XMN6 VGND n Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP6 VPWR n Y VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

.ends c2_x1
