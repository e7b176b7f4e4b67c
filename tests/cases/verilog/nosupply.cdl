* test case for the Verilog writer: VPB and VNB missing
.SUBCKT g2 A B VGND VPWR X Y
.ENDS
