controller in d_cosim: modes after a power-down release and one code

.param vdd=1.8

* clock, power-down and a comparator that always answers +1
vclk clks 0 pulse(0 {vdd} 100n 5n 5n 495n 1u)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 2.300u {vdd} 2.305u 0)
rpd pds pd 50
vdh dhs 0 {vdd}
rdh dhs dh 50
vdl dls 0 0
rdl dls dl 50

* controller; the vvp path is relative to the project root, where ngspice is started
aclk_in [clk pd dh dl] [clk_d pd_d dh_d dl_d] ctrl_in
actrl [clk_d pd_d dh_d dl_d]
+ [rst_next_d hold_next_d step2_next_d pre_next_d
+  code17_d code16_d code15_d code14_d code13_d code12_d code11_d code10_d code9_d
+  code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d ready_d] ctrl
aout [rst_next_d hold_next_d step2_next_d pre_next_d
+  code17_d code16_d code15_d code14_d code13_d code12_d code11_d code10_d code9_d
+  code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d ready_d]
+ [rst_next hold_next step2_next pre_next
+  code17 code16 code15 code14 code13 code12 code11 code10 code9
+  code8 code7 code6 code5 code4 code3 code2 code1 code0 ready] ctrl_out
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/iadc_ctrl.vvp"]
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

* mode input loads of the phase generator
cl_rst rst_next 0 5f
cl_hold hold_next 0 5f
cl_step2 step2_next 0 5f
cl_pre pre_next 0 5f

.control
set num_threads=1
tran 10n 106u

* modes around the release and the first conversion's landmarks
let vh = vecmax(v(clk))/2
meas tran pre_fall when v(pre_next)=vh fall=1
meas tran rst_rise when v(rst_next)=vh rise=1
meas tran rst_fall when v(rst_next)=vh fall=1
meas tran hold_rise when v(hold_next)=vh rise=1
meas tran step2_rise when v(step2_next)=vh rise=1
meas tran ready_rise when v(ready)=vh rise=1
let reset_clock = floor((rst_rise - 100n)/1u) + 1
let transfer_clock = floor((hold_rise - 100n)/1u) + 1
let first_step2_clock = floor((step2_rise - 100n)/1u) + 1
let ready_edge = floor((ready_rise - 100n)/1u)

* code from its bits at the end
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16
  let code = code + weight*(v($bit)[length(v($bit)) - 1] gt vh)
  let weight = 2*weight
end
let code = code - weight*(v(code17)[length(v(code17)) - 1] gt vh)

echo "reset_clock = $&reset_clock"
echo "transfer_clock = $&transfer_clock"
echo "first_step2_clock = $&first_step2_clock"
echo "ready_edge = $&ready_edge"
echo "code = $&code"
.endc
.end
