# oai21_1: Y = !((A1 | A2) & B1), 5 unithd sites.
# Gates left to right A1, A2, B1 on straight poly. PMOS row:
# VPWR | A1 | x | A2 | Y | B1 | VPWR (x uncontacted). NMOS row:
# n1 | A1 | VGND | A2 | n1 | B1 | Y, so n1 runs along the top of the
# NMOS over a VGND contact kept low. Y rises at the right edge, over the
# middle band, and reaches its PMOS drain along a strip under the VPWR
# contact at the right end.
source [file join [file dirname [info script]] .. .. tech template.tcl]

tpl::begin oai21_1 5

# gate columns and diffusion (n 0.65, p 1.00 wide)
set gA1 0.69; set gA2 1.15; set gB 1.61
tpl::columns [list $gA1 $gA2 $gB] 0.335 1.965 0.65 1.00

# poly contacts, spread so that their poly keeps 0.21 um apart
tpl::poly 0.475 0.995 0.765 1.325
tpl::contact pc 0.61 1.16
tpl::poly 0.975 0.995 1.245 1.325
tpl::contact pc 1.11 1.16
tpl::poly 1.475 0.995 1.745 1.325
tpl::contact pc $gB 1.16

# NMOS: n1 strip along the top joins the A1/A2 pair's outer ends;
# VGND contact low in the middle, reached from the rail
tpl::contact nd 0.46 0.72
tpl::contact nd 1.38 0.72
tpl::li 0.295 0.635 1.545 0.805
tpl::contact nd 0.92 0.38
tpl::li 0.755 -0.085 1.085 0.465
# Y: NMOS drain at the right end, up the right edge
tpl::contact nd 1.84 0.72
tpl::li 1.755 0.555 2.155 0.885
tpl::li 1.985 0.555 2.155 2.005

# PMOS: VPWR contacts at the top of both ends; Y drain in the middle,
# fed by a strip under the right VPWR contact
tpl::contact pd 0.46 2.34
tpl::li 0.295 2.255 0.625 2.635
tpl::contact pd 1.84 2.34
tpl::li 1.675 2.255 2.005 2.635
tpl::contact pd 1.38 2.09
tpl::li 1.295 1.835 1.465 2.255
tpl::li 1.295 1.835 2.155 2.005

# pins
tpl::pin A1 input 0.445 1.075 0.775 1.615
tpl::pin A2 input 0.945 1.075 1.275 1.615
tpl::pin B1 input 1.445 1.075 1.775 1.615
tpl::pin Y output 1.985 0.555 2.155 1.665
