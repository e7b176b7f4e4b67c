* fa_gdi_1 with XMP7 already an lvt PMOS
.SUBCKT fa_gdi_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* B_bar inverter
XMN1 b_b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 b_b B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* GDI NAND: G=A, P=VPWR, N=B_bar
XMP2 nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 nand A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* GDI NOR: G=A, P=B_bar, N=VGND
XMP3 nor A b_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN3 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* GDI XNOR: G=A, P=B_bar, N=B
XMP4 xnor A b_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN4 xnor A B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* GDI XOR: G=A, P=B, N=B_bar
XMP5 xor A B VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN5 xor A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* carry mux, G=CIN, P=NAND, N=NOR: COUT_bar
XMP6 cout_b CIN nand VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN6 cout_b CIN nor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* sum mux, G=CIN, P=XNOR, N=XOR: SUM_bar
XMP7 sum_b CIN xnor VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XMN7 sum_b CIN xor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* CCMOS output inverters
XMN8 COUT cout_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 COUT cout_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN9 SUM sum_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 SUM sum_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
