* FET models, a parameter between two devices
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.model nfet_model.1 nmos level = 54
.ends sky130_fd_pr__nfet_01v8
.param shared_shift = 0.01
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
.model phvt_model.1 pmos level = 54
.ends sky130_fd_pr__pfet_01v8_hvt
