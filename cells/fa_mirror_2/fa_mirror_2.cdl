* fa_mirror_2: inverting mirror full adder at drive 2, 24 transistors as 48 fingers
* Sizing: fa_mirror_1's devices, each as two fingers of the same width, so every device is twice
* as wide. Carry stage n 2 x 0.65 / p 2 x 1.00 um, sum stage n 2 x 0.50 / p 2 x 0.75 um, 1.3x the
* sum stage by width as at drive 1. The fingers form two halves of one adder, the second mirrored
* against the first. Their inner stack nodes are not joined, because the halves hold them at
* the same voltage, so each half is fa_mirror_1 with the outputs and inputs shared.
* CIN devices sit next to the output node in both carry stacks and in the series sum stacks.
.SUBCKT fa_mirror_2 A B CIN VGND VNB VPB VPWR COUT_N SUM_N
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT_N:O SUM_N:O
* first half
* carry, pull-down: (A|B) then CIN, and B-A in series
XMN1_1 x_1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_1 x_1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3_1 COUT_N CIN x_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4_1 m_1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5_1 COUT_N A m_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* carry, pull-up: the mirror of the pull-down
XMP1_1 xp_1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2_1 xp_1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3_1 COUT_N CIN xp_1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4_1 mp_1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP5_1 COUT_N A mp_1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* sum, pull-down: (A|B|CIN) then COUT_N, and B-A-CIN in series
XMN6_1 z_1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN7_1 z_1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN8_1 z_1 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN9_1 SUM_N COUT_N z_1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN10_1 p_1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN11_1 q_1 A p_1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN12_1 SUM_N CIN q_1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* sum, pull-up: the mirror of the pull-down
XMP6_1 zp_1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP7_1 zp_1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP8_1 zp_1 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP9_1 SUM_N COUT_N zp_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP10_1 pp_1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP11_1 qp_1 A pp_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP12_1 SUM_N CIN qp_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
* second half
* carry, pull-down: (A|B) then CIN, and B-A in series
XMN1_2 x_2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_2 x_2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3_2 COUT_N CIN x_2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4_2 m_2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5_2 COUT_N A m_2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* carry, pull-up: the mirror of the pull-down
XMP1_2 xp_2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2_2 xp_2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3_2 COUT_N CIN xp_2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4_2 mp_2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP5_2 COUT_N A mp_2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* sum, pull-down: (A|B|CIN) then COUT_N, and B-A-CIN in series
XMN6_2 z_2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN7_2 z_2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN8_2 z_2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN9_2 SUM_N COUT_N z_2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN10_2 p_2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN11_2 q_2 A p_2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN12_2 SUM_N CIN q_2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* sum, pull-up: the mirror of the pull-down
XMP6_2 zp_2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP7_2 zp_2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP8_2 zp_2 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP9_2 SUM_N COUT_N zp_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP10_2 pp_2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP11_2 qp_2 A pp_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP12_2 SUM_N CIN qp_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
.ENDS
