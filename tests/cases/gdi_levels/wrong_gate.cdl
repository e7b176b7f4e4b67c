* fa_gdifull_1 with XMP9 gated by xnor instead of xor
.SUBCKT fa_gdifull_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* B_bar inverter
XMN1 b_b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 b_b B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* NAND: GDI, G=A, P=VPWR, N=B_bar; partner PMOS from VPWR gated by B
XMP2 nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 nand A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 nand B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* NOR: GDI, G=A, P=B_bar, N=VGND; partner NMOS to VGND gated by B
XMP4 nor A b_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN4 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* XOR: GDI, G=A, P=B, N=B_bar; partner transmission gate passing A while B is low
XMP5 xor A B VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN5 xor A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 xor b_b A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 xor B A VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* XNOR: static inverter of XOR
XMN7 xnor xor VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 xnor xor VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* carry mux: GDI, G=CIN, P=NAND, N=NOR, into COUT_bar; partners conduct while A equals B, where
* NAND and NOR are equal: a PMOS gated by XOR passing NOR and an NMOS gated by XNOR passing NAND
XMP8 cout_b CIN nand VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN8 cout_b CIN nor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 cout_b xnor nor VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN9 cout_b xnor nand VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* sum mux: GDI, G=CIN, P=XNOR, N=XOR, into SUM_bar; partner transmission gate passing CIN while
* XOR is high, where SUM_bar equals CIN
XMP10 sum_b CIN xnor VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN10 sum_b CIN xor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 sum_b xor CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 sum_b xnor CIN VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* CCMOS output inverters
XMN12 COUT cout_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 COUT cout_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN13 SUM sum_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP13 SUM sum_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
