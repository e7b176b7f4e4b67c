* Subcircuits for the transistor counter
.SUBCKT half_1 A B VGND VNB VPB VPWR Y
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
.SUBCKT nested_1 A B VGND VNB VPB VPWR Y
XM1 n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n B VGND VNB VPB VPWR Y half_1
.ENDS
.SUBCKT open_1 A VGND VNB VPB VPWR Y
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
