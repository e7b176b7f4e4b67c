* Subcircuits for the transistor and finger counts
* nand2 drawn as two mirrored halves, inner stack nodes apart: 4 transistors, 8 fingers
.SUBCKT halves_1 A B VGND VNB VPB VPWR Y
XMN1_1 Y A s_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_1 s_1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2_1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1_2 Y A s_2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XMN2_2 s_2 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XMP1_2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XMP2_2 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ENDS
* the same nand2 with the pull-ups written once at m=2, in the kit's CDL form: 4 transistors, 6 fingers
.SUBCKT multiplied_1 A B VGND VNB VPB VPWR Y
MMN1 Y A s VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMN2 s B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMP1 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.15 mult=1
+ sa=0.265 sb=0.265
MMP2 Y B VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.15 mult=1
.ENDS
* halves_1 with one finger 1e-9 um wider: that finger and its partner are no longer copies
.SUBCKT uneven_1 A B VGND VNB VPB VPWR Y
XMN1_1 Y A s_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_1 s_1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2_1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1_2 Y A s_2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_2 s_2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.650000001 l=0.15
XMP1_2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2_2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
* two devices of one gate in series are two transistors, not copies
.SUBCKT stack_1 A VGND VNB Y
XMN1 Y A s VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 s A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
* the two halves cross their inputs, so they are not copies
.SUBCKT crossed_1 A B VGND VNB Y
XMN1_1 Y A s_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_1 s_1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1_2 Y B s_2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_2 s_2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
.SUBCKT garbled_w_1 A VGND VNB Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6x5 l=0.15
.ENDS
.SUBCKT zero_m_1 A VGND VNB Y
MMN1 Y A VGND VNB nfet_01v8 m=0 w=0.65 l=0.15
.ENDS
.SUBCKT no_width_1 A VGND VNB Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
.ENDS
.SUBCKT three_nets_1 A VGND Y
XMN1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
