* test case for the Verilog writer: a two-output cell
.SUBCKT g2 A B VGND VNB VPB
+ VPWR X Y
.ENDS
