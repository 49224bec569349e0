* c2_x1 held by a keeper gated by Y alone: its nFET still holds n low while the reset stack pulls n high

.subckt c2_x1 A B Y VGND VNB VPB VPWR

XMN2 n B s VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 s A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP2 n B r VPB sky130_fd_pr__pfet_01v8 w=0.59 l=0.15
XMP3 r A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.59 l=0.15

XMN1 n Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0
XMP1 n Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0

XMN6 VGND n Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP6 VPWR n Y VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

.ends c2_x1
