* A subcircuit cut short, with no .ends
.subckt kit_inv_1 A VGND VNB VPB VPWR Y
X0 Y A_t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Rw0 A A_t0 158.275
