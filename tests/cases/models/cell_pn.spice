* Cell with an HVT PMOS first
.subckt cell A Y VGND VNB VPB VPWR
X1 Y A VPWR VPB SKY130_FD_PR__PFET_01V8_HVT w=1 l=0.15
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends cell
