* fa_tg_1: transmission-gate full adder, 20 transistors
* Sizing: every device n 0.65 / p 1.00 um, the row's full diffusion. SUM and COUT are passed
* from CIN, CIN_bar and A through one gate each, so the series resistance of those gates and of
* the B and CIN inverters behind them sets the outputs' drive. Narrower inverters for A and P
* would save no width, because the row's width comes from its columns.
* Outputs are unbuffered: COUT = P ? CIN : A passes the carry-in straight on.
.SUBCKT fa_tg_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* complements for the gates
XMN1 a_b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 a_b A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 b_b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 b_b B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN5 p_b p VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 p_b p VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN6 cin_b CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 cin_b CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* P = A ? B_bar : B
XMN3 p a_b B VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 p A B VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN4 p A b_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 p a_b b_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* SUM = P ? CIN_bar : CIN
XMN7 SUM p_b CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 SUM p CIN VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN8 SUM p cin_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP8 SUM p_b cin_b VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* COUT = P ? CIN : A
XMN9 COUT p CIN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 COUT p_b CIN VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN10 COUT p_b A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP10 COUT p A VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
