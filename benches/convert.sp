one conversion of +0.3 V, the first after power-down release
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

* input, 1 kohm and 1 nF a side, +0.3 V differential
vinp inp_src 0 1.05
vinn inn_src 0 0.75
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 1n
cinn inn 0 1n

* clock, 50 ohm and 5 ns edges, rising at 0.5 us + k us
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 50

* power-down, released 0.3 us into a clock
vpd pd_src 0 pwl(0 {vdd} 10.8u {vdd} 10.805u 0)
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

.save v(vdd) v(xmod.rst2) v(ready) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)
.save v(c12) v(c13) v(c14) v(c15) v(c16) v(c17)

.control
set num_threads=1
tran 20n 114u
let vdd_v = v(vdd)[0]
let in_reset = (v(xmod.rst2) gt vdd_v/2)*(time gt 10.805u)
let t_reset = vecmin(time*in_reset + 1*(1 - in_reset))
let t_read = t_reset + 98.6u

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
let ideal = 64512*0.3/1.8
let error_codes = code - ideal
echo "code = $&code"
echo "error_codes = $&error_codes"
.endc
.end
