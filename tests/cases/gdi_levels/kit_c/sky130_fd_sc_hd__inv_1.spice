* Kit inv_1 stand-in with one wire resistor
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 A A_t 154.1
C0 Y VGND 4.9e-17
.ends sky130_fd_sc_hd__inv_1
