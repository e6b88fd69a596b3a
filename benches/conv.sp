whole converter, five conversions each the first after power-down release
.include spice/integ1.spice
.include spice/integ2.spice
.include spice/modulator.spice

* supply and bench references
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

* input, 1 kohm and 1 nF a side; steps while powered down, 117 us apart
vinp inp_src 0 pwl(0 0.6 113.8u 0.6 114.8u 0.9 230.8u 0.9 231.8u 1.05 347.8u 1.05 348.8u 1.2 464.8u 1.2 465.8u 0.90018)
vinn inn_src 0 pwl(0 1.2 113.8u 1.2 114.8u 0.9 230.8u 0.9 231.8u 0.75 347.8u 0.75 348.8u 0.6 464.8u 0.6 465.8u 0.89982)
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 1n
cinn inn 0 1n

* clock, 50 ohm and 5 ns edges, rising at 0.5 us + k us
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 50

* power-down, released 0.3 us into a clock and raised 0.7 us after the code is read
vpd pd_src 0 pwl(0 {vdd} 10.8u {vdd} 10.805u 0 113.8u 0 113.805u {vdd}
+ 127.8u {vdd} 127.805u 0 230.8u 0 230.805u {vdd}
+ 244.8u {vdd} 244.805u 0 347.8u 0 347.805u {vdd}
+ 361.8u {vdd} 361.805u 0 464.8u 0 464.805u {vdd}
+ 478.8u {vdd} 478.805u 0 581.8u 0 581.805u {vdd})
rpd pd_src pd 50

xmod vdd 0 inp inn refp refn ibias clk pd rst_next hold_next step2_next pre_next dh dl modulator

* controller: logic levels in, then out through 1 kohm drivers into the phase block's gates
aclkin [clk pd dh dl] [d_clk d_pd d_dh d_dl] adc_in
actrl [d_clk d_pd d_dh d_dl] [d_rst d_hold d_step2 d_pre
+ d_c17 d_c16 d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ready] ctrl
aout [d_rst d_hold d_step2 d_pre] [rst_drv hold_drv step2_drv pre_drv] dac_out
rrst rst_drv rst_next 1k
rhold hold_drv hold_next 1k
rstep2 step2_drv step2_next 1k
rpre pre_drv pre_next 1k
aread [d_ready d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14 d_c15 d_c16 d_c17]
+ [ready c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17] dac_out
* the bridge delay stands for the controller's clock tree and clock-to-output time
.model adc_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1.5n fall_delay=1.5n
.model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=5f t_rise=300p t_fall=300p
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/iadc_ctrl.vvp"]

.save v(xmod.w1p) v(xmod.w1n) v(xmod.w2p) v(xmod.w2n) v(xmod.vbn) v(xmod.vbp) v(xmod.rst2) v(vdd) i(vdd)
.save v(ready) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12)
.save v(c13) v(c14) v(c15) v(c16) v(c17)

.control
set num_threads=1
tran 20n 582.3u
let vdd_v = v(vdd)[0]
let w1d = v(xmod.w1p) - v(xmod.w1n)
let w2d = v(xmod.w2p) - v(xmod.w2n)
let cm1 = (v(xmod.w1p) + v(xmod.w1n))/2
let cm2 = (v(xmod.w2p) + v(xmod.w2n))/2
let into_clock = (time - 0.5u) - 1u*floor((time - 0.5u)/1u)
let late_phi1 = (into_clock gt 0.35u) * (into_clock lt 0.48u)
echo "" > conv_record.txt

* supply currents: converting over clocks 2 to 95 of the first conversion, powered down before the second
meas tran idd_conv avg i(vdd) from=16.5u to=109.5u
meas tran idd_down avg i(vdd) from=121u to=127u
let idd_active = -idd_conv*1e6
let idd_pd = -idd_down*1e6

let inputs = vector(5)
let inputs[0] = -0.6
let inputs[1] = 0
let inputs[2] = 0.3
let inputs[3] = 0.6
let inputs[4] = 0.00036
let k = 0
while k < 5
  let t_release = 10.805u + k*117u

  * reset clock: first rise of the second integrator's reset after release
  let in_reset = (v(xmod.rst2) gt vdd_v/2)*(time gt t_release)
  let t_reset = vecmin(time*in_reset + 1*(1 - in_reset))
  let t_read = t_reset + 98.6u
  let t1 = t_reset + 1.45u
  let t66 = t_reset + 66.45u
  let t97 = t_reset + 97.45u
  let t20 = t_reset + 20.45u

  * code bits, two's complement
  let code = 0
  let bit = 0
  while bit < 18
    meas tran level find v(c$&bit) at=$&t_read
    if bit = 17
      let code = code - 131072*(level gt vdd_v/2)
    else
      let code = code + 2^bit*(level gt vdd_v/2)
    end
    let bit = bit + 1
  end
  meas tran ready_level find v(ready) at=$&t_read
  let ready_bit = ready_level gt vdd_v/2

  * sequence figures
  meas tran w1_at1 find w1d at=$&t1
  meas tran w1_at66 find w1d at=$&t66
  meas tran w2_at66 find w2d at=$&t66
  meas tran w2_at97 find w2d at=$&t97
  let during = (time gt t_reset) * (time lt t_reset + 98u)
  let w2_peak = vecmax(abs(w2d)*during)

  * settling: last late-phi1 sample before clock 20 off by more than 2 mV (bias) or 5 mV (common modes)
  meas tran vbn_ref find v(xmod.vbn) at=$&t20
  meas tran vbp_ref find v(xmod.vbp) at=$&t20
  meas tran cm1_ref find cm1 at=$&t20
  meas tran cm2_ref find cm2 at=$&t20
  let window = (time gt t_release) * (time lt t20)
  let off_bias = (abs(v(xmod.vbn) - vbn_ref) gt 2m) + (abs(v(xmod.vbp) - vbp_ref) gt 2m)
  let off_cm = (abs(cm1 - cm1_ref) gt 5m) + (abs(cm2 - cm2_ref) gt 5m)
  let settled = vecmax(time*((off_bias + off_cm) gt 0)*late_phi1*window)
  if settled < t_release
    let settled = t_release
  end

  let u = inputs[k]
  let rel_us = t_release*1e6
  let reset_us = t_reset*1e6
  let settled_us = settled*1e6
  let w1a = abs(w1_at1)*1e3
  let w1b = abs(w1_at66)*1e3
  let drift = abs(w2_at97 - w2_at66)*1e3
  echo "conversion $&u $&code $&ready_bit $&rel_us $&reset_us $&settled_us $&w1a $&w1b $&drift $&w2_peak" >> conv_record.txt
  let k = k + 1
end
echo "supply $&idd_active $&idd_pd" >> conv_record.txt
.endc
.end
