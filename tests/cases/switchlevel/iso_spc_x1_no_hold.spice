* iso_spc_x1 without the pFET that holds x0 high while isolated, so that x0 floats when A0 is high

.subckt iso_spc_x1 A0 A1 ISO Y0 Y1 VGND VNB VPB VPWR

* ISO inverter
XMN1 isob ISO VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP1 isob ISO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* data NANDs, x = !(A & !ISO); the isob pFET holds x high while isolated
XMN2 x0 A0 s0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN3 s0 isob VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP2 x0 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 x1 A1 s1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN5 s1 isob VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP4 x1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 x1 isob VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output NORs with ISO, Y = !(x | ISO)
XMN6 Y0 x0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN7 Y0 ISO VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP6 m0 ISO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP7 Y0 x0 m0 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMN8 Y1 x1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMN9 Y1 ISO VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMP8 m1 ISO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMP9 Y1 x1 m1 VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15

.ends iso_spc_x1
