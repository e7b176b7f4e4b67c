* Kit buf_1 stand-in with one wire resistor
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 a_n A_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a_n A_t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 X a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X3 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
R0 A A_t 154.1
C0 X VGND 4.9e-17
.ends sky130_fd_sc_hd__buf_1
