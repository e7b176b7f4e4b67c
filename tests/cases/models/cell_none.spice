* Cell with no kit device
.subckt cell A Y VGND VNB VPB VPWR
R0 A Y 100
.ends cell
