* Stand-ins for the cascade bench tests
* The adder's carry follows CIN through 20 ps of RC (carry_r sets it); its sum is the
* inverse of CIN through 10 ns of RC, a slow node whose level shows when it is read.
.param carry_r=20k

.subckt fa_gdi_1 A B CIN VGND VNB VPB VPWR COUT SUM
Ecarry carry_in VGND CIN VGND 1
Rcarry carry_in COUT {carry_r}
Ccarry COUT VGND 1f
Esum sum_in VGND VPWR CIN 1
Rsum sum_in SUM 10k
Csum SUM VGND 1p
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
Ebuf X VGND A VGND 1
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Cin A VGND 1f
Rout Y VGND 1meg
.ends
