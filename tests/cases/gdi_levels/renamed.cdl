* fa_gdi_1 with its NOR net named n_or
.SUBCKT fa_gdi_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XMN1 b_b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 b_b B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 nand A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 n_or A b_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN3 n_or A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 xnor A b_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN4 xnor A B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 xor A B VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN5 xor A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 cout_b CIN nand VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN6 cout_b CIN n_or VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 sum_b CIN xnor VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN7 sum_b CIN xor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 COUT cout_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 COUT cout_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN9 SUM sum_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 SUM sum_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
