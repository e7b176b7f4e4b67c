* aoi21_1: Y = !((A1 & A2) | B1)
* Sizing: n 0.65 / p 1.00 um, the kit's x1 drive, stacks (A1-A2 NMOS and (A1|A2)-B1 PMOS) not widened.
.SUBCKT aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN1 Y A1 x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 x A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 n1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3 Y B1 n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
