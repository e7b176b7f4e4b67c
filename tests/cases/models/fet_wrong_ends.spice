* FET models, an .ends naming another device
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.model nfet_model.1 nmos level = 54
.ends sky130_fd_pr__pfet_01v8_hvt
