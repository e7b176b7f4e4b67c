# aoi21_1: Y = !((A1 & A2) | B1), 5 unithd sites.
# Gates left to right B1, A1, A2 on straight poly. NMOS row:
# VGND | B1 | Y | A1 | x | A2 | VGND (x uncontacted). PMOS row:
# Y | B1 | n1 | A1 | VPWR | A2 | n1, so n1 crosses VPWR in three li1
# levels: Y low, n1 in the middle, VPWR contact at the top.
source [file join [file dirname [info script]] .. .. tech template.tcl]

tpl::begin aoi21_1 5

# gate columns and diffusion (n 0.65, p 1.00 wide)
set gB 0.69; set gA1 1.15; set gA2 1.61
tpl::columns [list $gB $gA1 $gA2] 0.335 1.965 0.65 1.00

# poly contacts: B1 pulled left of its gate so Y can pass over the gate;
# A2's contact sits 0.04 right of its gate to clear A1's contact poly
tpl::poly 0.105 0.995 [expr {$gB + 0.075}] 1.325
tpl::contact pc 0.24 1.16
tpl::poly 1.015 0.995 1.285 1.325
tpl::contact pc $gA1 1.16
tpl::poly 1.515 0.995 1.785 1.325
tpl::contact pc 1.65 1.16

# NMOS: VGND at both ends, Y between B1 and A1
tpl::contact nd 0.46 0.38
tpl::li 0.375 -0.085 0.545 0.545
tpl::contact nd 1.84 0.38
tpl::li 1.755 -0.085 1.925 0.545
tpl::contact nd 0.92 0.72
tpl::li 0.835 0.555 1.005 0.885
tpl::li 0.605 0.715 1.005 0.885

# PMOS: Y at the left end, low strip to the Y column over B1's gate
tpl::contact pd 0.46 1.71
tpl::contact pd 0.46 2.05
tpl::li 0.375 1.495 0.545 2.215
tpl::li 0.295 1.495 0.775 1.665
# n1 joins the ends of the A1/A2 pair under the VPWR contact
tpl::contact pd 0.92 1.92
tpl::contact pd 1.84 1.92
tpl::li 0.755 1.835 2.005 2.005
tpl::contact pd 1.38 2.34
tpl::li 1.215 2.255 1.545 2.635

# pins
tpl::pin B1 input 0.145 0.765 0.325 1.325
tpl::pin A1 input 0.985 1.075 1.315 1.615
tpl::pin A2 input 1.485 1.075 1.815 1.615
tpl::pin Y output 0.605 0.715 0.775 1.665
