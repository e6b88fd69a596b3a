second integrator holding its residue through step 2, loaded by the first integrator under a D2 pattern of +1 and -1
.include spice/integ1.spice
.include spice/integ2.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference, 100 ohm and 100 nF a pin
vrefp refp_src 0 {vrefp}
vrefn refn_src 0 {vrefn}
rrefp refp_src refp 100
rrefn refn_src refn 100
crefp refp 0 100n
crefn refn 0 100n

* bias current, 10 Mohm and 1 pF source
ibias vbench ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p

* input of 0.18 V through 1 kohm and 1 nF a side: four step-1 clocks leave a residue near 0.36 V
vinp inp_src 0 0.99
vinn inn_src 0 0.81
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 1n
cinn inn 0 1n

* clock rising at 0.5 us + k us; power-down released 0.3 us into a clock, so that the phase
* generator's mode flops start cleared; modes change 0.1 us after a rising edge and act two clocks later
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 1.8u {vdd} 1.805u 0)
rpd pd_src pd 50
vpre pre_src 0 pwl(0 {vdd} 3.6u {vdd} 3.605u 0)
vrst rst_src 0 pwl(0 0 3.6u 0 3.605u {vdd} 4.6u {vdd} 4.605u 0)
vhold hold_src 0 pwl(0 0 8.6u 0 8.605u {vdd})
vstep2 step2_src 0 pwl(0 0 9.6u 0 9.605u {vdd})
rpre pre_src pre_next 1k
rrst rst_src rst_next 1k
rhold hold_src hold_next 1k
rstep2 step2_src step2_next 1k

* decisions for the first integrator: 0 through step 1, then +1 +1 -1 +1 +1 repeated through step 2,
* an average of 0.6 that matches the residue and keeps W1' within its swing; they change 5 ns after
* clk falls, as the comparators' latches do
.param t0=11.005u
vdh dh_src 0 pwl(0 0 {t0} 0 {t0+2n} {vdd} {t0+2u} {vdd} {t0+2u+2n} 0 {t0+3u} 0 {t0+3u+2n} {vdd}
+ {t0+7u} {vdd} {t0+7u+2n} 0 {t0+8u} 0 {t0+8u+2n} {vdd}
+ {t0+12u} {vdd} {t0+12u+2n} 0 {t0+13u} 0 {t0+13u+2n} {vdd}
+ {t0+17u} {vdd} {t0+17u+2n} 0 {t0+18u} 0 {t0+18u+2n} {vdd}
+ {t0+22u} {vdd} {t0+22u+2n} 0 {t0+23u} 0 {t0+23u+2n} {vdd}
+ {t0+27u} {vdd} {t0+27u+2n} 0 {t0+28u} 0 {t0+28u+2n} {vdd}
+ {t0+32u} {vdd} {t0+32u+2n} 0 {t0+33u} 0 {t0+33u+2n} {vdd})
vdl dl_src 0 pwl(0 0 {t0+2u} 0 {t0+2u+2n} {vdd} {t0+3u} {vdd} {t0+3u+2n} 0
+ {t0+7u} 0 {t0+7u+2n} {vdd} {t0+8u} {vdd} {t0+8u+2n} 0
+ {t0+12u} 0 {t0+12u+2n} {vdd} {t0+13u} {vdd} {t0+13u+2n} 0
+ {t0+17u} 0 {t0+17u+2n} {vdd} {t0+18u} {vdd} {t0+18u+2n} 0
+ {t0+22u} 0 {t0+22u+2n} {vdd} {t0+23u} {vdd} {t0+23u+2n} 0
+ {t0+27u} 0 {t0+27u+2n} {vdd} {t0+28u} {vdd} {t0+28u+2n} 0
+ {t0+32u} 0 {t0+32u+2n} {vdd} {t0+33u} {vdd} {t0+33u+2n} 0)
rdh dh_src dh 1k
rdl dl_src dl 1k

xladder refp refn 0 vcm vcmi thp thn ladder
xbias vdd 0 ibias pdo pdob vbn vbnc vbp vbpc bias
xcmref vdd 0 vbp vbpc vbnc vcmref1 vcmref2 cmref
xphases vdd 0 clk pd rst_next hold_next step2_next pre_next
+ p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb
+ rst1 rst1b rst2 rst2b pre preb pdo pdob stb phases
xint1 vdd 0 inp inn w2p w2n refp refn vcm vcmi vcmref1 dh dl vbn vbnc vbp vbpc
+ p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b rst1 rst1b pre preb w1p w1n w1p w1n integ1
xint2 vdd 0 w1p w1n vcm vcmi vcmref2 vbn vbnc vbp vbpc
+ p1 p1b p1a p1ab p2 p2b p1h p1hb p2h p2hb rst2 rst2b pre preb w2p w2n w2p w2n integ2

* quantizer as the load it is; its decisions go to a dummy load, since the bench sets D
xquant vdd 0 inp inn w1p w1n w2p w2n vcm thp thn p1s1 p1s1b p1s2 p1s2b p2 p2b stb qh ql quantizer
cqh qh 0 20f
cql ql 0 20f

* routes across the macro
cw_p1 p1 0 40f
cw_p1b p1b 0 40f
cw_p2 p2 0 40f
cw_p2b p2b 0 40f
cw_p1s1 p1s1 0 40f
cw_p1s1b p1s1b 0 40f
cw_p1s2 p1s2 0 40f
cw_p1s2b p1s2b 0 40f
cw_w1p w1p 0 30f
cw_w1n w1n 0 30f
cw_w2p w2p 0 40f
cw_w2n w2n 0 40f
cw_dh dh 0 20f
cw_dl dl 0 20f

.save v(w2p) v(w2n) v(p1s2) v(p1a)
* Gear integration, as in the conversion bench: the plain trapezoid rang on the phase generator's
* flop nodes and flipped the hold and step-2 flops at 1.7 V, -40 C; gear held them
.options method=gear
.control
set num_threads=1
* steps held to 2 ns: with 20 ns steps the plain trapezoid flipped the mode flops at 85 C, 1.7 V
tran 20n 44u 0 2n
let w2d = v(w2p) - v(w2n)

* step 2 runs while p1s2 pulses: find its first rise and count its pulses
meas tran t_first when v(p1s2)=0.9 rise=1
meas tran t_last when v(p1s2)=0.9 rise=32
let t_clk1 = t_first - 0.01u

* held value at the end of phi2 of the transfer clock, just ahead of the first step-2 phi1
let t_held = t_first - 0.03u
meas tran held find w2d at=$&t_held

* the residue is sampled as the early phase falls; read it 2 ns before
let worst = 0
let worst_clock = 0
let m = 1
while m < 33
  meas tran t_rise when v(p1s2)=0.9 rise=$&m
  meas tran t_sample when v(p1a)=0.9 fall=1 td=$&t_rise
  let t_end = t_sample - 2n
  meas tran w2_end find w2d at=$&t_end
  let err = abs(w2_end - held)
  if err > worst
    let worst = err
    let worst_clock = m
  end
  let m = m + 1
end

* drift: late phi2 of the last step-2 clock against the held value
let t_drift = t_last + 0.95u
meas tran w2_last find w2d at=$&t_drift
let held_mv = held*1e3
let hold_error_mv = worst*1e3
let drift_mv = abs(w2_last - held)*1e3
echo "held_mv = $&held_mv"
echo "worst_clock = $&worst_clock"
echo "hold_error_mv = $&hold_error_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
