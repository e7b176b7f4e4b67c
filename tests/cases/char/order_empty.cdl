* aoi21_1 ports with a capacitor and no transistor
.SUBCKT aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
C1 Y VGND 1f
.ENDS
