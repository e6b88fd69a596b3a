* bench conditions of the whole macro: sources with their impedances, clock, power-down and the
* controller in d_cosim; a deck sets vin (differential input), rref (reference lead) and t_release
.param vcmin=0.9

* supply
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference, rref and 100 nF a pin
vrefp refp_src 0 {vrefp}
vrefn refn_src 0 {vrefn}
rrefp refp_src refp {rref}
rrefn refn_src refn {rref}
crefp refp 0 100n
crefn refn 0 100n

* bias current, 10 Mohm and 1 pF source
ibias vbench ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p

* input, 1 kohm and 1 nF a side
vinp inp_src 0 {vcmin + vin/2}
vinn inn_src 0 {vcmin - vin/2}
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 1n
cinn inn 0 1n

* clock, 50 ohm and 5 ns edges, crossing mid-rail at 0.5025 us + k us
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 50

* power-down, 2 ns fall crossing mid-rail at t_release
vpd pd_src 0 pwl(0 {vdd} {t_release - 1n} {vdd} {t_release + 1n} 0)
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
