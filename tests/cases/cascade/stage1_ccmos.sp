stage 1 of a 4-stage fa_ccmos_1 carry chain, by hand, at tt (1.8 V)
* The test puts the models, .temp and the netlists of fa_ccmos_1 and the kit buf_1 and
* inv_1 after this line.

* Feed 1.8 V
Vdd vdd 0 1.8

* Ramp the carry-in up at 1 ns and down at 3 ns, 100 ps each, through a kit buf_1
Vramp ramp 0 pwl(0 0 1n 0 1.1n 1.8 3n 1.8 3.1n 0)
Xdrive ramp 0 0 vdd vdd carry0 sky130_fd_sc_hd__buf_1

* Hold A high and B low in four adders, so the carry ripples through
Xadder0 vdd 0 carry0 0 0 vdd vdd carry1 sum0 fa_ccmos_1
Xadder1 vdd 0 carry1 0 0 vdd vdd carry2 sum1 fa_ccmos_1
Xadder2 vdd 0 carry2 0 0 vdd vdd carry3 sum2 fa_ccmos_1
Xadder3 vdd 0 carry3 0 0 vdd vdd carry4 sum3 fa_ccmos_1

* Load the sums and the last carry with a kit inv_1 each
Xinv_sum0 sum0 0 0 vdd vdd sum0_bar sky130_fd_sc_hd__inv_1
Xinv_sum1 sum1 0 0 vdd vdd sum1_bar sky130_fd_sc_hd__inv_1
Xinv_sum2 sum2 0 0 vdd vdd sum2_bar sky130_fd_sc_hd__inv_1
Xinv_sum3 sum3 0 0 vdd vdd sum3_bar sky130_fd_sc_hd__inv_1
Xinv_carry4 carry4 0 0 vdd vdd carry4_bar sky130_fd_sc_hd__inv_1

* Step 2 ps at most, finer than the generated deck's 10 ps
.tran 1p 4n 0 2p

.control
set num_threads=1
run

* Find where adder 1's carry-in and carry out cross 0.9 V on each edge
meas tran in_up when v(carry1)=0.9 rise=1
meas tran out_up when v(carry2)=0.9 rise=1
meas tran in_down when v(carry1)=0.9 fall=1
meas tran out_down when v(carry2)=0.9 fall=1

* Print the delays in ps
let hand_rise_ps = 1e12 * (out_up - in_up)
let hand_fall_ps = 1e12 * (out_down - in_down)
print hand_rise_ps
print hand_fall_ps
.endc

.end
