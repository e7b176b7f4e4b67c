* Cell with an LVT PMOS on a continued line; sky130_fd_pr__res_generic_po is only named here
.subckt cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15 ; was sky130_fd_pr__pfet_01v8_hvt
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 $ not sky130_fd_pr__pfet_01v8
.ends cell
