cascade4_fa_mirror_2: 4-stage carry ripple of fa_mirror_2
* Written by benches/cascade.tcl fa_mirror_2 4; rebuild with make benches

* Feed the supply
Vpwr vpwr 0 {vdd}

* Drive the carry-in through a kit buf_1: 100 ps linear ramps, up at 1 ns, down at 12 ns
Vcin cin 0 pwl(0 0 1n 0 1100p {vdd} 12n {vdd} 12100p 0)
Xdriver cin 0 0 vpwr vpwr c0 sky130_fd_sc_hd__buf_1

* Chain the stages: A = 1 and B = 0 hold every stage in carry propagate
* Odd stages take A and B inverted (so A = 0, B = 1) and the inverted carry of the stage before.
* Even stages give COUT_N and SUM_N inverted and odd stages true, with no inverter in the carry path.
Xstage0 vpwr 0 c0 0 0 vpwr vpwr c1 s0 fa_mirror_2
Xstage1 0 vpwr c1 0 0 vpwr vpwr c2 s1 fa_mirror_2
Xstage2 vpwr 0 c2 0 0 vpwr vpwr c3 s2 fa_mirror_2
Xstage3 0 vpwr c3 0 0 vpwr vpwr c4 s3 fa_mirror_2

* Load every sum and the last carry with one kit inv_1
Xload_s0 s0 0 0 vpwr vpwr s0_load sky130_fd_sc_hd__inv_1
Xload_s1 s1 0 0 vpwr vpwr s1_load sky130_fd_sc_hd__inv_1
Xload_s2 s2 0 0 vpwr vpwr s2_load sky130_fd_sc_hd__inv_1
Xload_s3 s3 0 0 vpwr vpwr s3_load sky130_fd_sc_hd__inv_1
Xload_c4 c4 0 0 vpwr vpwr c4_load sky130_fd_sc_hd__inv_1

* Simulate both edges with steps of 10 ps at most, on the KLU solver,
* which gave the same figures as ngspice's default three times faster
.option klu
.tran 1p 23n 0 10p

* Run on one thread
.control
set num_threads=1
run
let supply = v(vpwr)[0]
let half = supply / 2

* Measure each stage's delay from CIN to its carry out at 50% of vdd.
* A figure is named by the edge at that stage's carry out: stageK_carry_rise_ps is the
* delay to a rising carry out. The chain figures run from stage 0's CIN to the last carry
* out and are named by the edge at stage 0's CIN.
* A late carry can find no edge before the run ends. Each delay starts at -1 s, which no
* measure in the run can give, and one still there is left out of the print (the bench's
* may_fail), so the levels are printed all the same.
let stage0_carry_fall = -1
let stage1_carry_rise = -1
let stage2_carry_fall = -1
let stage3_carry_rise = -1
let chain_cin_rise = -1
let stage0_carry_rise = -1
let stage1_carry_fall = -1
let stage2_carry_rise = -1
let stage3_carry_fall = -1
let chain_cin_fall = -1
meas tran stage0_carry_fall trig v(c0) val=$&half td=1n rise=1 targ v(c1) val=$&half td=1n fall=1
meas tran stage1_carry_rise trig v(c1) val=$&half td=1n fall=1 targ v(c2) val=$&half td=1n rise=1
meas tran stage2_carry_fall trig v(c2) val=$&half td=1n rise=1 targ v(c3) val=$&half td=1n fall=1
meas tran stage3_carry_rise trig v(c3) val=$&half td=1n fall=1 targ v(c4) val=$&half td=1n rise=1
meas tran chain_cin_rise trig v(c0) val=$&half td=1n rise=1 targ v(c4) val=$&half td=1n rise=1
meas tran stage0_carry_rise trig v(c0) val=$&half td=12n fall=1 targ v(c1) val=$&half td=12n rise=1
meas tran stage1_carry_fall trig v(c1) val=$&half td=12n rise=1 targ v(c2) val=$&half td=12n fall=1
meas tran stage2_carry_rise trig v(c2) val=$&half td=12n fall=1 targ v(c3) val=$&half td=12n rise=1
meas tran stage3_carry_fall trig v(c3) val=$&half td=12n rise=1 targ v(c4) val=$&half td=12n fall=1
meas tran chain_cin_fall trig v(c0) val=$&half td=12n fall=1 targ v(c4) val=$&half td=12n fall=1

* Read every carry and sum out 10 ns after each carry-in edge, not at DC: a weak node
* can creep to the rail over 100 ns. Each read goes to the highs or the lows by its expected level.
meas tran c1_after_rise find v(c1) at=11n
meas tran s0_after_rise find v(s0) at=11n
meas tran c2_after_rise find v(c2) at=11n
meas tran s1_after_rise find v(s1) at=11n
meas tran c3_after_rise find v(c3) at=11n
meas tran s2_after_rise find v(s2) at=11n
meas tran c4_after_rise find v(c4) at=11n
meas tran s3_after_rise find v(s3) at=11n
meas tran c1_after_fall find v(c1) at=22n
meas tran s0_after_fall find v(s0) at=22n
meas tran c2_after_fall find v(c2) at=22n
meas tran s1_after_fall find v(s1) at=22n
meas tran c3_after_fall find v(c3) at=22n
meas tran s2_after_fall find v(s2) at=22n
meas tran c4_after_fall find v(c4) at=22n
meas tran s3_after_fall find v(s3) at=22n

* Print the figures
compose highs values $&s0_after_rise $&c2_after_rise $&s2_after_rise $&c4_after_rise $&c1_after_fall $&s1_after_fall $&c3_after_fall $&s3_after_fall
compose lows values $&c1_after_rise $&s1_after_rise $&c3_after_rise $&s3_after_rise $&s0_after_fall $&c2_after_fall $&s2_after_fall $&c4_after_fall
let high_min_pct = 100 * vecmin(highs) / supply
let low_max_pct = 100 * vecmax(lows) / supply
print high_min_pct
print low_max_pct
if stage0_carry_fall > -1
let stage0_carry_fall_ps = 1e12 * stage0_carry_fall
print stage0_carry_fall_ps
end
if stage1_carry_rise > -1
let stage1_carry_rise_ps = 1e12 * stage1_carry_rise
print stage1_carry_rise_ps
end
if stage2_carry_fall > -1
let stage2_carry_fall_ps = 1e12 * stage2_carry_fall
print stage2_carry_fall_ps
end
if stage3_carry_rise > -1
let stage3_carry_rise_ps = 1e12 * stage3_carry_rise
print stage3_carry_rise_ps
end
if chain_cin_rise > -1
let chain_cin_rise_ps = 1e12 * chain_cin_rise
print chain_cin_rise_ps
end
if stage0_carry_rise > -1
let stage0_carry_rise_ps = 1e12 * stage0_carry_rise
print stage0_carry_rise_ps
end
if stage1_carry_fall > -1
let stage1_carry_fall_ps = 1e12 * stage1_carry_fall
print stage1_carry_fall_ps
end
if stage2_carry_rise > -1
let stage2_carry_rise_ps = 1e12 * stage2_carry_rise
print stage2_carry_rise_ps
end
if stage3_carry_fall > -1
let stage3_carry_fall_ps = 1e12 * stage3_carry_fall
print stage3_carry_fall_ps
end
if chain_cin_fall > -1
let chain_cin_fall_ps = 1e12 * chain_cin_fall
print chain_cin_fall_ps
end
.endc

.end
