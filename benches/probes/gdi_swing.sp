gdi_swing: settled levels of the GDI full adder, 8 input states, 3 sizings and a full-swing variant
* Run through run.sh, which fills in $PDK_ROOT and the corner (@CORNER@, @VDD@, @TEMP@).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.param vdd=@VDD@
.temp @TEMP@

* Schematic only: each device gets its own unshared drain and source,
* 0.29 um long (ad = as = 0.29*w, pd = ps = 2*(w+0.29)), so the pass
* nodes carry junction capacitance; no wiring.

* 18 transistors (Hasan et al., Fig. 4). A GDI cell is one PMOS and one NMOS on a
* common gate G, PMOS source P, NMOS source N, drains joined: out = G ? N : P.
.subckt fa_gdi_1 a b cin sum cout sum_b cout_b vpwr vgnd wnp=0.65 wpp=1.0 wno=0.65 wpo=1.0
* B_bar for the GDI cells' P and N inputs
XMBN b_b b vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMBP b_b b vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND: G=A, P=VPWR, N=B_bar
XM1 nand a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM2 nand a b_b vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
* NOR: G=A, P=B_bar, N=VGND
XM3 nor a b_b vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM4 nor a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
* XNOR: G=A, P=B_bar, N=B
XM5 xnor a b_b vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM6 xnor a b vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
* XOR: G=A, P=B, N=B_bar
XM7 xor a b vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM8 xor a b_b vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
* carry mux, G=CIN: COUT_bar = CIN ? NOR : NAND
XM9 cout_b cin nand vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM10 cout_b cin nor vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
* sum mux, G=CIN: SUM_bar = CIN ? XOR : XNOR
XM11 sum_b cin xnor vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM12 sum_b cin xor vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
* CCMOS output inverters: the only restoring stages
XM13 cout cout_b vgnd vgnd sky130_fd_pr__nfet_01v8 w={wno} l=0.15 ad={0.29*wno} as={0.29*wno} pd={2*(wno+0.29)} ps={2*(wno+0.29)}
XM14 cout cout_b vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15 ad={0.29*wpo} as={0.29*wpo} pd={2*(wpo+0.29)} ps={2*(wpo+0.29)}
XM15 sum sum_b vgnd vgnd sky130_fd_pr__nfet_01v8 w={wno} l=0.15 ad={0.29*wno} as={0.29*wno} pd={2*(wno+0.29)} ps={2*(wno+0.29)}
XM16 sum sum_b vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15 ad={0.29*wpo} as={0.29*wpo} pd={2*(wpo+0.29)} ps={2*(wpo+0.29)}
.ends fa_gdi_1

* Full-swing variant, 32 transistors: every GDI pass device that passes one
* of its levels weakly gets a complementary partner gated by A_bar or CIN_bar,
* so each GDI cell becomes a transmission-gate mux (+10 pass devices, +2 inverters).
.subckt fa_gdi_fs a b cin sum cout sum_b cout_b vpwr vgnd wnp=0.65 wpp=1.0 wno=0.65 wpo=1.0
* B_bar, A_bar, CIN_bar for the pass devices and their partners
XMBN b_b b vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMBP b_b b vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN a_b a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMAP a_b a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN cin_b cin vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMCP cin_b cin vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND: the NMOS passes B_bar=1 weakly, a PMOS on A_bar restores it
XM1 nand a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM2 nand a b_b vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
XM2H nand a_b b_b vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
* NOR: the PMOS passes B_bar=0 weakly, an NMOS on A_bar restores it
XM3 nor a b_b vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM3H nor a_b b_b vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
XM4 nor a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
* XNOR and XOR: both sides pass data, both get partners
XM5 xnor a b_b vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM5H xnor a_b b_b vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
XM6 xnor a b vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
XM6H xnor a_b b vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM7 xor a b vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM7H xor a_b b vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
XM8 xor a b_b vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
XM8H xor a_b b_b vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
* carry and sum muxes on CIN, partners on CIN_bar
XM9 cout_b cin nand vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM9H cout_b cin_b nand vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
XM10 cout_b cin nor vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
XM10H cout_b cin_b nor vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM11 sum_b cin xnor vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
XM11H sum_b cin_b xnor vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
XM12 sum_b cin xor vgnd sky130_fd_pr__nfet_01v8 w={wnp} l=0.15 ad={0.29*wnp} as={0.29*wnp} pd={2*(wnp+0.29)} ps={2*(wnp+0.29)}
XM12H sum_b cin_b xor vpwr sky130_fd_pr__pfet_01v8_hvt w={wpp} l=0.15 ad={0.29*wpp} as={0.29*wpp} pd={2*(wpp+0.29)} ps={2*(wpp+0.29)}
* output inverters as in fa_gdi_1
XM13 cout cout_b vgnd vgnd sky130_fd_pr__nfet_01v8 w={wno} l=0.15 ad={0.29*wno} as={0.29*wno} pd={2*(wno+0.29)} ps={2*(wno+0.29)}
XM14 cout cout_b vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15 ad={0.29*wpo} as={0.29*wpo} pd={2*(wpo+0.29)} ps={2*(wpo+0.29)}
XM15 sum sum_b vgnd vgnd sky130_fd_pr__nfet_01v8 w={wno} l=0.15 ad={0.29*wno} as={0.29*wno} pd={2*(wno+0.29)} ps={2*(wno+0.29)}
XM16 sum sum_b vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wpo} l=0.15 ad={0.29*wpo} as={0.29*wpo} pd={2*(wpo+0.29)} ps={2*(wpo+0.29)}
.ends fa_gdi_fs

* one kit-like inverter as the load on each output
.subckt inv_load a vpwr vgnd
XMN y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inv_load

VPWR vpwr 0 {vdd}
* ideal inputs: DC values set per state by alter for the operating points; the
* PWL walks states 7 0 7 6 1 6 5 2 5 4 3 4 (each entered at least once from its
* complement, where every output must move), 100 ns each, 50 ps edges, for
* the transient; a transient level is named STATE_from_PREVIOUS
VA a 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n {vdd} 400n {vdd} 400.05n 0 500n 0 500.05n {vdd} 600n {vdd} 600.05n {vdd} 700n {vdd} 700.05n 0 800n 0 800.05n {vdd} 900n {vdd} 900.05n {vdd} 1000n {vdd} 1000.05n 0 1100n 0 1100.05n {vdd})
VB b 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n {vdd} 400n {vdd} 400.05n 0 500n 0 500.05n {vdd} 600n {vdd} 600.05n 0 700n 0 700.05n {vdd} 800n {vdd} 800.05n 0 900n 0 900.05n 0 1000n 0 1000.05n {vdd} 1100n {vdd} 1100.05n 0)
VC cin 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 200n 0 200.05n {vdd} 300n {vdd} 300.05n 0 400n 0 400.05n {vdd} 500n {vdd} 500.05n 0 600n 0 600.05n {vdd} 700n {vdd} 700.05n 0 800n 0 800.05n {vdd} 900n {vdd} 900.05n 0 1000n 0 1000.05n {vdd} 1100n {vdd} 1100.05n 0)

* sizing a: everything n 0.65 / p 1.00
Xa a b cin s_a c_a sb_a cb_a vpwr 0 fa_gdi_1
* sizing b: pass devices n 0.42 / p 2.00
Xb a b cin s_b c_b sb_b cb_b vpwr 0 fa_gdi_1 wnp=0.42 wpp=2.0
* sizing c: pass devices n 1.00 / p 1.00, output inverters n 0.42 / p 2.00
Xc a b cin s_c c_c sb_c cb_c vpwr 0 fa_gdi_1 wnp=1.0 wpp=1.0 wno=0.42 wpo=2.0
* full-swing variant f, sized as a
Xf a b cin s_f c_f sb_f cb_f vpwr 0 fa_gdi_fs
XLsa s_a vpwr 0 inv_load
XLca c_a vpwr 0 inv_load
XLsb s_b vpwr 0 inv_load
XLcb c_b vpwr 0 inv_load
XLsc s_c vpwr 0 inv_load
XLcc c_c vpwr 0 inv_load
XLsf s_f vpwr 0 inv_load
XLcf c_f vpwr 0 inv_load

.control
set num_threads=1
let vdd = @VDD@
* truth table, state k = 4*A + 2*B + CIN
compose ba values 0 0 0 0 1 1 1 1
compose bb values 0 0 1 1 0 0 1 1
compose bc values 0 1 0 1 0 1 0 1
compose es values 0 1 1 0 1 0 0 1
compose ec values 0 0 0 1 0 1 1 1
compose seq values 7 0 7 6 1 6 5 2 5 4 3 4
* scratch vectors made before the first analysis live in the const plot,
* so every later plot sees and updates the same ones
let ohi = vector(4)
let olo = vector(4)
let ahi = vector(4)
let alo = vector(4)
let st = 0
let ix = 0
let dt = 0
let e = 0
let p = 0
let x = 0
let iz = 0
let vtp = 0

* pass 0: DC operating points, the level after infinite time;
* passes 1-3: transient, the level 1, 10 and 99 ns after the input edge
foreach pass 0 1 2 3
  if $pass = 0
    set tag = dc
    set states = ( 0 1 2 3 4 5 6 7 )
  else
    if $pass = 1
      tran 1n 1200n 0 0.1n
      linearize
    end
    set states = ( 1 2 3 4 5 6 7 8 9 10 11 )
  end
  if $pass = 1
    set tag = tran1
    let dt = 1
  end
  if $pass = 2
    set tag = tran10
    let dt = 10
  end
  if $pass = 3
    set tag = tran99
    let dt = 99
  end
  * worst levels per sizing a b c f: outputs (SUM, COUT) and all four nodes
  let ohi = vector(4)*0+1000
  let olo = vector(4)*0-1000
  let ahi = vector(4)*0+1000
  let alo = vector(4)*0-1000
  foreach k $states
    if $pass = 0
      let x = vdd*ba[$k]
      alter va dc = $&x
      let x = vdd*bb[$k]
      alter vb dc = $&x
      let x = vdd*bc[$k]
      alter vc dc = $&x
      op
      let st = $k
    else
      let st = seq[$k]
      let x = seq[$k - 1]
      let ix = $k*100+dt
    end
    if st = 4
      let vtp = @m.xa.xm11.msky130_fd_pr__pfet_01v8_hvt[vth]
      if $pass = 0
        echo "{$tag}.a.4.xm11_vth = $&vtp"
      end
    end
    let iz = 0
    set sts = "$&st"
    if $pass > 0
      set stp = "$&x"
      set sts = "{$sts}_from_{$stp}"
    end
    foreach sz a b c f
      foreach ni 0 1 2 3
        * node ni: SUM_bar, COUT_bar, SUM, COUT and the level it should have
        if $ni = 0
          set nd = sb
          let e = 1-es[st]
        end
        if $ni = 1
          set nd = cb
          let e = 1-ec[st]
        end
        if $ni = 2
          set nd = s
          let e = es[st]
        end
        if $ni = 3
          set nd = c
          let e = ec[st]
        end
        if $pass = 0
          let p = 100*v({$nd}_{$sz})/vdd
        else
          let p = 100*v({$nd}_{$sz})[ix]/vdd
        end
        echo "{$tag}.{$sz}.{$sts}.{$nd} = $&p"
        if e > 0.5
          if p < ahi[iz]
            let ahi[iz] = p
          end
          if p < 90
            echo "miss.{$tag}.{$sz}.{$sts}.{$nd} = $&p"
          end
        else
          if p > alo[iz]
            let alo[iz] = p
          end
          if p > 10
            echo "miss.{$tag}.{$sz}.{$sts}.{$nd} = $&p"
          end
        end
        if $ni > 1
          if e > 0.5
            if p < ohi[iz]
              let ohi[iz] = p
            end
          else
            if p > olo[iz]
              let olo[iz] = p
            end
          end
        end
      end
      let iz = iz+1
    end
  end
  let iz = 0
  foreach sz a b c f
    let x = ohi[iz]
    echo "{$tag}.{$sz}.out_high_min_pct = $&x"
    let x = olo[iz]
    echo "{$tag}.{$sz}.out_low_max_pct = $&x"
    let x = ahi[iz]
    echo "{$tag}.{$sz}.node_high_min_pct = $&x"
    let x = alo[iz]
    echo "{$tag}.{$sz}.node_low_max_pct = $&x"
    let iz = iz+1
  end
end
.endc
.end
