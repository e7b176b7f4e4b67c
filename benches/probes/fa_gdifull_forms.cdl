* Reduced forms of fa_gdifull_1
* Each form is the schematic of fa_gdifull_1, devices and sizes unchanged, less one partner pair.

* fa_gdifull_24a: without the NAND and NOR partners (XMP3, XMN3)
.SUBCKT fa_gdifull_24a A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XMN1 b_b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 b_b B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 nand A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 nor A b_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN4 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 xor A B VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN5 xor A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 xor b_b A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 xor B A VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN7 xnor xor VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 xnor xor VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP8 cout_b CIN nand VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN8 cout_b CIN nor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 cout_b xor nor VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN9 cout_b xnor nand VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 sum_b CIN xnor VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN10 sum_b CIN xor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 sum_b xor CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 sum_b xnor CIN VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN12 COUT cout_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 COUT cout_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN13 SUM sum_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP13 SUM sum_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS

* fa_gdifull_24b: without the carry partners (XMP9, XMN9)
.SUBCKT fa_gdifull_24b A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XMN1 b_b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 b_b B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 nand A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 nand B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 nor A b_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN4 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 xor A B VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN5 xor A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 xor b_b A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 xor B A VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN7 xnor xor VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 xnor xor VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP8 cout_b CIN nand VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN8 cout_b CIN nor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 sum_b CIN xnor VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN10 sum_b CIN xor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 sum_b xor CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 sum_b xnor CIN VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN12 COUT cout_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 COUT cout_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN13 SUM sum_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP13 SUM sum_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS

* fa_gdifull_24c: without the sum partner transmission gate (XMN11, XMP11)
.SUBCKT fa_gdifull_24c A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XMN1 b_b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 b_b B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 nand A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 nand B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 nor A b_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN4 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 xor A B VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN5 xor A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 xor b_b A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 xor B A VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN7 xnor xor VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 xnor xor VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP8 cout_b CIN nand VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN8 cout_b CIN nor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 cout_b xor nor VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN9 cout_b xnor nand VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 sum_b CIN xnor VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN10 sum_b CIN xor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN12 COUT cout_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 COUT cout_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN13 SUM sum_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP13 SUM sum_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS

* fa_gdifull_24d: without the XOR partner transmission gate (XMN6, XMP6)
.SUBCKT fa_gdifull_24d A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XMN1 b_b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 b_b B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 nand A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 nand B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 nor A b_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN4 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 xor A B VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN5 xor A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 xnor xor VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 xnor xor VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP8 cout_b CIN nand VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN8 cout_b CIN nor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 cout_b xor nor VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN9 cout_b xnor nand VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 sum_b CIN xnor VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN10 sum_b CIN xor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 sum_b xor CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 sum_b xnor CIN VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN12 COUT cout_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 COUT cout_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN13 SUM sum_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP13 SUM sum_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
