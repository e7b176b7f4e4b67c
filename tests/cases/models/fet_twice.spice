* FET models, one device defined twice
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.model nfet_model.1 nmos level = 54
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.model nfet_model.2 nmos level = 54
.ends sky130_fd_pr__nfet_01v8
