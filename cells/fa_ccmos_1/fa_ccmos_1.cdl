* fa_ccmos_1: mirror full adder with CCMOS output inverters, 28 transistors
* Sizing: the mirror core of fa_mirror_1 (carry n 0.65 / p 1.00 um, sum n 0.50 / p 0.75 um, carry
* 1.3x sum by width), then an inverter on each output at the kit's x1 drive (n 0.65 / p 1.00 um).
* CIN devices sit next to the output node in both carry stacks and in the series sum stacks.
.SUBCKT fa_ccmos_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* carry, pull-down: (A|B) then CIN, and B-A in series
XMN1 x A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 x B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 cout_n CIN x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 cout_n A m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* carry, pull-up: the mirror of the pull-down
XMP1 xp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 xp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3 cout_n CIN xp VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 mp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP5 cout_n A mp VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* sum, pull-down: (A|B|CIN) then cout_n, and B-A-CIN in series
XMN6 z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN7 z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN8 z CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN9 sum_n cout_n z VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN10 p B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN11 q A p VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN12 sum_n CIN q VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* sum, pull-up: the mirror of the pull-down
XMP6 zp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP7 zp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP8 zp CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP9 sum_n cout_n zp VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP10 pp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP11 qp A pp VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP12 sum_n CIN qp VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
* output inverters
XMN13 COUT cout_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP13 COUT cout_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN14 SUM sum_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP14 SUM sum_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
