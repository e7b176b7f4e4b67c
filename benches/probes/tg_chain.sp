tg_chain: 8-stage carry ripple of the unbuffered transmission-gate full adder against a per-stage timing sum
* Run through run.sh, which fills in $PDK_ROOT and the corner (@CORNER@, @VDD@, @TEMP@).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.param vdd=@VDD@
.temp @TEMP@

* Schematic only: each device gets its own unshared drain and source,
* 0.29 um long (ad = as = 0.29*w, pd = ps = 2*(w+0.29)), so the pass
* nodes carry junction capacitance; no wiring.

* 20 transistors: inverters for A, B, P and CIN (8), three TG muxes (12).
* P = A ? B_bar : B;  SUM = P ? CIN_bar : CIN;  COUT = P ? CIN : A.
* Outputs unbuffered: SUM and COUT are driven through a transmission gate.
.subckt fa_tg_1 a b cin sum cout vpwr vgnd
* complements the TG muxes need
XM1N a_b a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM1P a_b a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2N b_b b vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM2P b_b b vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* P = A ^ B: TG passes B while A=0, B_bar while A=1
XM3N p a_b b vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM3P p a b vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4N p a b_b vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM4P p a_b b_b vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5N p_b p vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM5P p_b p vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6N cin_b cin vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM6P cin_b cin vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SUM = P ? CIN_bar : CIN
XM7N sum p_b cin vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM7P sum p cin vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8N sum p cin_b vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM8P sum p_b cin_b vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* COUT = P ? CIN : A, the carry pass gate the ripple goes through
XM9N cout p cin vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM9P cout p_b cin vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10N cout p_b a vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM10P cout p a vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fa_tg_1

* Buffered variant, 24 transistors: the same cell with COUT restored by two
* inverters, so each stage drives the next instead of passing its input on.
.subckt fa_tg_buf a b cin sum cout vpwr vgnd
* the unbuffered cell, its COUT restored by two inverters
X0 a b cin sum cout_x vpwr vgnd fa_tg_1
XM11N cout_y cout_x vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM11P cout_y cout_x vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12N cout cout_y vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM12P cout cout_y vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fa_tg_buf

* kit-like inverter used as a load
.subckt inv_load a vpwr vgnd
XM1N y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM1P y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inv_load

VPWR vpwr 0 {vdd}
* ideal carry-in: 20-80% = 50 ps (0-100% = 83.3 ps), rise at 0.1 ns, fall 5 ns later
.param tr0 = {50p/0.6}

* (i) the chain: A=1, B=0 in every stage, so P=1 and the carry passes
* through the COUT gate of all 8; each SUM drives one inverter; COUT(7)
* drives 4 kit-like inverters (real devices, not a capacitor)
VCU cu_0 0 pulse(0 {vdd} 0.1n {tr0} {tr0} 5n 40n)
XU0 vpwr 0 cu_0 su_0 cu_1 vpwr 0 fa_tg_1
XU1 vpwr 0 cu_1 su_1 cu_2 vpwr 0 fa_tg_1
XU2 vpwr 0 cu_2 su_2 cu_3 vpwr 0 fa_tg_1
XU3 vpwr 0 cu_3 su_3 cu_4 vpwr 0 fa_tg_1
XU4 vpwr 0 cu_4 su_4 cu_5 vpwr 0 fa_tg_1
XU5 vpwr 0 cu_5 su_5 cu_6 vpwr 0 fa_tg_1
XU6 vpwr 0 cu_6 su_6 cu_7 vpwr 0 fa_tg_1
XU7 vpwr 0 cu_7 su_7 cu_8 vpwr 0 fa_tg_1
XUS0 su_0 vpwr 0 inv_load
XUS1 su_1 vpwr 0 inv_load
XUS2 su_2 vpwr 0 inv_load
XUS3 su_3 vpwr 0 inv_load
XUS4 su_4 vpwr 0 inv_load
XUS5 su_5 vpwr 0 inv_load
XUS6 su_6 vpwr 0 inv_load
XUS7 su_7 vpwr 0 inv_load
XUL0 cu_8 vpwr 0 inv_load
XUL1 cu_8 vpwr 0 inv_load
XUL2 cu_8 vpwr 0 inv_load
XUL3 cu_8 vpwr 0 inv_load

* the same chain with the buffered cell
VCB cb_0 0 pulse(0 {vdd} 0.1n {tr0} {tr0} 5n 40n)
XB0 vpwr 0 cb_0 sb_0 cb_1 vpwr 0 fa_tg_buf
XB1 vpwr 0 cb_1 sb_1 cb_2 vpwr 0 fa_tg_buf
XB2 vpwr 0 cb_2 sb_2 cb_3 vpwr 0 fa_tg_buf
XB3 vpwr 0 cb_3 sb_3 cb_4 vpwr 0 fa_tg_buf
XB4 vpwr 0 cb_4 sb_4 cb_5 vpwr 0 fa_tg_buf
XB5 vpwr 0 cb_5 sb_5 cb_6 vpwr 0 fa_tg_buf
XB6 vpwr 0 cb_6 sb_6 cb_7 vpwr 0 fa_tg_buf
XB7 vpwr 0 cb_7 sb_7 cb_8 vpwr 0 fa_tg_buf
XBS0 sb_0 vpwr 0 inv_load
XBS1 sb_1 vpwr 0 inv_load
XBS2 sb_2 vpwr 0 inv_load
XBS3 sb_3 vpwr 0 inv_load
XBS4 sb_4 vpwr 0 inv_load
XBS5 sb_5 vpwr 0 inv_load
XBS6 sb_6 vpwr 0 inv_load
XBS7 sb_7 vpwr 0 inv_load
XBL0 cb_8 vpwr 0 inv_load
XBL1 cb_8 vpwr 0 inv_load
XBL2 cb_8 vpwr 0 inv_load
XBL3 cb_8 vpwr 0 inv_load

* (ii) input capacitance by charge over swing: one stage driven at CIN by a
* slow ramp (1 ns) with COUT open, as a characteriser sees the pin; and the
* 4-inverter load alone. C = integral of the source current / vdd.
VCQ cq 0 pulse(0 {vdd} 0.1n 1n 1n 5n 40n)
XQ vpwr 0 cq sq coq vpwr 0 fa_tg_1
XQS sq vpwr 0 inv_load
VLQ lq 0 pulse(0 {vdd} 0.1n 1n 1n 5n 40n)
XLQ0 lq vpwr 0 inv_load
XLQ1 lq vpwr 0 inv_load
XLQ2 lq vpwr 0 inv_load
XLQ3 lq vpwr 0 inv_load

* (ii) one stage alone: ideal ramp at CIN, a capacitor on COUT; the ramp
* and the capacitor are set from the control block for each run
VCS cs 0 pulse(0 {vdd} 0.1n {tr0} {tr0} 5n 40n)
XS vpwr 0 cs ss cos vpwr 0 fa_tg_1
XSS ss vpwr 0 inv_load
CS cos 0 1f

.control
set num_threads=1
let vdd = @VDD@
let vh = vdd/2
let v2 = 0.2*vdd
let v8 = 0.8*vdd
* scratch vectors in the const plot, visible to every later plot
let cin = 0
let cl4 = 0
let x = 0
let y = 0
let k = 0
let tr = 0
let tf = 0
let sr = vector(8)
let sf = vector(8)
let dsum_r = 0
let dsum_f = 0
let pr = 0
let pf = 0
let j = 0
let pw = 0
let tstop = 0

tran 20p 9n
* (i) real chain delay CIN(0) 50% -> COUT(7) 50%, both edges, and output slews
meas tran chain_u_delay_rise trig v(cu_0) val=$&vh rise=1 targ v(cu_8) val=$&vh rise=1
meas tran chain_u_delay_fall trig v(cu_0) val=$&vh fall=1 targ v(cu_8) val=$&vh fall=1
meas tran chain_u_out_slew_rise trig v(cu_8) val=$&v2 rise=1 targ v(cu_8) val=$&v8 rise=1
meas tran chain_u_out_slew_fall trig v(cu_8) val=$&v8 fall=1 targ v(cu_8) val=$&v2 fall=1
meas tran chain_b_delay_rise trig v(cb_0) val=$&vh rise=1 targ v(cb_8) val=$&vh rise=1
meas tran chain_b_delay_fall trig v(cb_0) val=$&vh fall=1 targ v(cb_8) val=$&vh fall=1
meas tran chain_b_out_slew_rise trig v(cb_8) val=$&v2 rise=1 targ v(cb_8) val=$&v8 rise=1
meas tran chain_b_out_slew_fall trig v(cb_8) val=$&v8 fall=1 targ v(cb_8) val=$&v2 fall=1
* slew each stage's CIN sees in the chain (20-80%)
foreach k 0 1 2 3 4 5 6 7
  meas tran s_r trig v(cu_$k) val=$&v2 rise=1 targ v(cu_$k) val=$&v8 rise=1
  meas tran s_f trig v(cu_$k) val=$&v8 fall=1 targ v(cu_$k) val=$&v2 fall=1
  let sr[$k] = s_r
  let sf[$k] = s_f
  let x = s_r*1e12
  let y = s_f*1e12
  echo "chain_u_cin{$k}_slew_rise_ps = $&x"
  echo "chain_u_cin{$k}_slew_fall_ps = $&y"
end
* arrival at each stage's COUT: how the delay grows along the chain
foreach k 1 2 3 4 5 6 7 8
  meas tran a_r trig v(cu_0) val=$&vh rise=1 targ v(cu_$k) val=$&vh rise=1
  meas tran a_f trig v(cu_0) val=$&vh fall=1 targ v(cu_$k) val=$&vh fall=1
  let x = a_r*1e12
  let y = a_f*1e12
  let j = $k - 1
  set js = "$&j"
  echo "chain_u_cout{$js}_delay_rise_ps = $&x"
  echo "chain_u_cout{$js}_delay_fall_ps = $&y"
end
* input capacitance: charge drawn from the ramp source over the swing
meas tran q_cin integ i(vcq) from=0 to=4n
meas tran q_l4 integ i(vlq) from=0 to=4n
let cin = -q_cin/vdd
let cl4 = -q_l4/vdd
let x = cin*1e15
let y = cl4*1e15
echo "cin_fa_tg_1_ff = $&x"
echo "c_4inv_ff = $&y"
foreach m chain_u_delay_rise chain_u_delay_fall chain_u_out_slew_rise chain_u_out_slew_fall chain_b_delay_rise chain_b_delay_fall chain_b_out_slew_rise chain_b_out_slew_fall
  let x = 1e12*{$m}
  echo "{$m}_ps = $&x"
end
* the chain sources stay still from here on
alter @vcu[pulse] = [ 0 0 0.1n 1n 1n 5n 40n ]
alter @vcb[pulse] = [ 0 0 0.1n 1n 1n 5n 40n ]
alter @vcq[pulse] = [ 0 0 0.1n 1n 1n 5n 40n ]
alter @vlq[pulse] = [ 0 0 0.1n 1n 1n 5n 40n ]

* (ii) a: one stage, 50 ps ramp, load = Cin, times 8
alter cs = $&cin
let tr = 50p/0.6
let pw = tr+2.5n
let tstop = 0.1n+tr+pw+tr+2.5n
alter @vcs[pulse] = [ 0 $&vdd 0.1n $&tr $&tr $&pw 40n ]
tran 20p $&tstop
meas tran d_r trig v(cs) val=$&vh rise=1 targ v(cos) val=$&vh rise=1
meas tran d_f trig v(cs) val=$&vh fall=1 targ v(cos) val=$&vh fall=1
let x = 1e12*d_r
let y = 1e12*d_f
echo "stage_d50_rise_ps = $&x"
echo "stage_d50_fall_ps = $&y"
let x = 8e12*d_r
let y = 8e12*d_f
echo "sta_8x_d50_rise_ps = $&x"
echo "sta_8x_d50_fall_ps = $&y"

* (ii) b: per-stage sum, each stage driven with the slew measured at its CIN
* in the chain; (ii) c: the same, slews propagated stage to stage as a
* Liberty-style timing analysis does (output slew of one = input of the next).
* Last stage loaded by the 4-inverter capacitance, the others by Cin.
foreach mode 0 1
  let dsum_r = 0
  let dsum_f = 0
  let pr = 50p
  let pf = 50p
  set mname = chainslew
  if $mode = 1
    set mname = propslew
  end
  foreach k 0 1 2 3 4 5 6 7
    if $k = 7
      alter cs = $&cl4
    else
      alter cs = $&cin
    end
    if $mode = 0
      let tr = sr[$k]/0.6
      let tf = sf[$k]/0.6
    else
      let tr = pr/0.6
      let tf = pf/0.6
    end
    * hold the high level until the output has settled
    let pw = tr+2.5n
    let tstop = 0.1n+tr+pw+tf+2.5n
    alter @vcs[pulse] = [ 0 $&vdd 0.1n $&tr $&tf $&pw 40n ]
    tran 20p $&tstop
    meas tran d_r trig v(cs) val=$&vh rise=1 targ v(cos) val=$&vh rise=1
    meas tran d_f trig v(cs) val=$&vh fall=1 targ v(cos) val=$&vh fall=1
    meas tran o_r trig v(cos) val=$&v2 rise=1 targ v(cos) val=$&v8 rise=1
    meas tran o_f trig v(cos) val=$&v8 fall=1 targ v(cos) val=$&v2 fall=1
    let dsum_r = dsum_r+d_r
    let dsum_f = dsum_f+d_f
    let pr = o_r
    let pf = o_f
    let x = 1e12*d_r
    let y = 1e12*d_f
    echo "stage{$k}_{$mname}_delay_rise_ps = $&x"
    echo "stage{$k}_{$mname}_delay_fall_ps = $&y"
  end
  let x = 1e12*dsum_r
  let y = 1e12*dsum_f
  if $mode = 0
    echo "sta_sum_chain_slews_rise_ps = $&x"
    echo "sta_sum_chain_slews_fall_ps = $&y"
  else
    echo "sta_sum_propagated_rise_ps = $&x"
    echo "sta_sum_propagated_fall_ps = $&y"
    let x = 1e12*pr
    let y = 1e12*pf
    echo "sta_propagated_out_slew_rise_ps = $&x"
    echo "sta_propagated_out_slew_fall_ps = $&y"
  end
end
.endc
.end
