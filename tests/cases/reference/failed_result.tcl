# A result that holds failure records only
status failed
cell kit_inv_1
corner tt_025C_1v80
failures {{kit_inv_1 tt_025C_1v80 run {ngspice: error} deck.sp}}
