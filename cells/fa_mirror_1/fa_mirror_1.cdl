* fa_mirror_1: inverting mirror full adder, 24 transistors
* Sizing: carry stage n 0.65 / p 1.00 um (the row's full diffusion), sum stage n 0.50 / p 0.75 um,
* so the carry stage is 1.3x the sum stage by width. The carry stage drives the ripple path and
* the sum stage's COUT_N gate; the narrower sum stage frees the middle band for its poly contacts.
* CIN devices sit next to the output node in both carry stacks and in the series sum stacks.
.SUBCKT fa_mirror_1 A B CIN VGND VNB VPB VPWR COUT_N SUM_N
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT_N:O SUM_N:O
* carry, pull-down: (A|B) then CIN, and B-A in series
XMN1 x A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 x B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 COUT_N CIN x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 COUT_N A m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* carry, pull-up: the mirror of the pull-down
XMP1 xp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 xp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3 COUT_N CIN xp VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 mp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP5 COUT_N A mp VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* sum, pull-down: (A|B|CIN) then COUT_N, and B-A-CIN in series
XMN6 z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN7 z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN8 z CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN9 SUM_N COUT_N z VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN10 p B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN11 q A p VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN12 SUM_N CIN q VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* sum, pull-up: the mirror of the pull-down
XMP6 zp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP7 zp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP8 zp CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP9 SUM_N COUT_N zp VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP10 pp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP11 qp A pp VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP12 SUM_N CIN qp VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
.ENDS
