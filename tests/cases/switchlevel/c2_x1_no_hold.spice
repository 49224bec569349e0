* c2_x1 with its set and reset stacks alone, so that n floats while the inputs differ

.subckt c2_x1 A B Y VGND VNB VPB VPWR

XMN2 n B s VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 s A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP2 n B r VPB sky130_fd_pr__pfet_01v8 w=0.59 l=0.15
XMP3 r A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.59 l=0.15

XMN6 VGND n Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP6 VPWR n Y VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

.ends c2_x1
