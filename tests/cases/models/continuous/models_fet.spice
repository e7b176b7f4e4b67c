* FET models

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param l = 1 w = 1
msky130_fd_pr__nfet_01v8 d g s b nfet_model l = {l} w = {w}
.model nfet_model.1 nmos level = 54
.ends sky130_fd_pr__nfet_01v8

* 1.8 V PMOS, high Vt
.SUBCKT sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
.param l = 1 w = 1
msky130_fd_pr__pfet_01v8_hvt d g s b phvt_model l = {l} w = {w}
.model phvt_model.1 pmos level = 54
.ENDS

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1
msky130_fd_pr__pfet_01v8 d g s b p_model l = {l} w = {w}
.model p_model.1 pmos level = 54
.ends sky130_fd_pr__pfet_01v8
