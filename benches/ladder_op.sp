* ladder: tap voltages, reference current and tap disturbance under switched loads

* reference source, 100 ohm and 100 nF a side
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source refp 100
rrefn refn_source refn 100
crefp refp 0 100n
crefn refn 0 100n
vdd vdd 0 {vdd}

xladder refp refn 0 vcm vcmi thp thn ladder

* non-overlapping phases a (levels) and b (common mode), 1 MHz, 5 ns edges, 50 ohm
vpa pa_source 0 pulse(0 {vdd} 1.52u 5n 5n 0.455u 1u)
vpab pab_source 0 pulse({vdd} 0 1.52u 5n 5n 0.455u 1u)
vpb pb_source 0 pulse(0 {vdd} 2.02u 5n 5n 0.455u 1u)
vpbb pbb_source 0 pulse({vdd} 0 2.02u 5n 5n 0.455u 1u)
rpa pa_source pa 50
rpab pab_source pab 50
rpb pb_source pb 50
rpbb pbb_source pbb 50

* dac-like load on vcm: 6 pF a side between refp/refn and vcm, 1 % mismatch
xcdp1 vcm_top lp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdp2 vcm_top lp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdp3 vcm_top lp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdp4 vcm_top lp sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xcdp5 vcm_top lp sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcdn1 vcm_top ln sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdn2 vcm_top ln sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdn3 vcm_top ln sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdn4 vcm_top ln sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
vtop vcm_top 0 0.975
xslp1 lp refp pa pab vdd 0 tgate
xslp2 lp refp pa pab vdd 0 tgate
xsln1 ln refn pa pab vdd 0 tgate
xsln2 ln refn pa pab vdd 0 tgate
xsmp1 lp vcm pb pbb vdd 0 tgate
xsmp2 lp vcm pb pbb vdd 0 tgate
xsmn1 ln vcm pb pbb vdd 0 tgate
xsmn2 ln vcm pb pbb vdd 0 tgate

* top-plate load on vcmi: 6 pF a side between vcmi and an amplifier input 2 mV off
xctp1 tp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctp2 tp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctp3 tp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctp4 tp 0 sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
xctn1 tn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctn2 tn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctn3 tn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xctn4 tn 0 sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
vamp amp 0 0.977
xstp1 tp vcmi pb pbb vdd 0 tgate
xstn1 tn vcmi pb pbb vdd 0 tgate
xsap1 tp amp pa pab vdd 0 tgate
xsan1 tn amp pa pab vdd 0 tgate

* comparator kickback on the thresholds: 4 fF gate-drain a device, two comparators
xckp1 thp drain sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xckn1 thn drain sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xckp2 thp drain sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xckn2 thn drain sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
vdrain drain_source 0 pulse({vdd} 0 1.52u 1n 1n 0.48u 1u)
rdrain drain_source drain 50

.control
set num_threads=1
save vcm vcmi thp thn refp refn vrefp#branch

* tap voltages at rest
op
let iref = -i(vrefp)
let vtaps = v(refp) - v(refn)
let ideal_vcm = v(refn) + 12/24*vtaps
let ideal_vcmi = v(refn) + 14/24*vtaps
let ideal_thp = v(refn) + 13/24*vtaps
let ideal_thn = v(refn) + 11/24*vtaps
let vcm_op = v(vcm)
let vcmi_op = v(vcmi)
let thp_op = v(thp)
let thn_op = v(thn)
let th_mv = 1000*(v(thp) - v(thn))
let iref_ua = 1e6*iref
echo "iref_ua = $&iref_ua"
echo "vcm = $&v(vcm)"
echo "vcmi = $&v(vcmi)"
echo "thp = $&v(thp)"
echo "thn = $&v(thn)"
echo "threshold_mv = $&th_mv"
let errors = vector(4)
let errors[0] = abs(v(vcm) - ideal_vcm)
let errors[1] = abs(v(vcmi) - ideal_vcmi)
let errors[2] = abs(v(thp) - ideal_thp)
let errors[3] = abs(v(thn) - ideal_thn)
let err_uv = 1e6*vecmax(errors)
echo "tap_error_uv = $&err_uv"

* disturbance under the switched loads, loads start at 1.5 us
tran 2n 30.5u
meas tran va_vcm find v(vcm) at=28.51u
meas tran vb_vcm find v(vcm) at=29.01u
meas tran vc_vcm find v(vcm) at=29.51u
meas tran va_vcmi find v(vcmi) at=28.51u
meas tran vb_vcmi find v(vcmi) at=29.01u
meas tran vc_vcmi find v(vcmi) at=29.51u
meas tran va_thp find v(thp) at=28.51u
meas tran vb_thp find v(thp) at=29.01u
meas tran va_thn find v(thn) at=28.51u
meas tran vb_thn find v(thn) at=29.01u
meas tran pk_vcm max v(vcm) from=28.51u to=29.51u
meas tran vl_vcm min v(vcm) from=28.51u to=29.51u
let step_vcm_mv = 500*(abs(vb_vcm - va_vcm) + abs(vc_vcm - vb_vcm) + abs(abs(vb_vcm - va_vcm) - abs(vc_vcm - vb_vcm)))
let step_vcmi_mv = 500*(abs(vb_vcmi - va_vcmi) + abs(vc_vcmi - vb_vcmi) + abs(abs(vb_vcmi - va_vcmi) - abs(vc_vcmi - vb_vcmi)))
let step_thp_mv = 1000*abs(vb_thp - va_thp)
let step_thn_mv = 1000*abs(vb_thn - va_thn)
let shift_vcm_mv = 1000*(vc_vcm - op1.vcm_op)
let shift_vcmi_mv = 1000*(vc_vcmi - op1.vcmi_op)
let shift_th_mv = 1000*((vb_thp - vb_thn) - (op1.thp_op - op1.thn_op))
let ripple_vcm_mv = 1000*(pk_vcm - vl_vcm)
echo "step_vcm_mv = $&step_vcm_mv"
echo "step_vcmi_mv = $&step_vcmi_mv"
echo "step_thp_mv = $&step_thp_mv"
echo "step_thn_mv = $&step_thn_mv"
let step_threshold_mv = 1000*abs((vb_thp - vb_thn) - (va_thp - va_thn))
echo "step_threshold_mv = $&step_threshold_mv"
echo "ripple_vcm_mv = $&ripple_vcm_mv"
echo "shift_vcm_mv = $&shift_vcm_mv"
echo "shift_vcmi_mv = $&shift_vcmi_mv"
echo "shift_threshold_mv = $&shift_th_mv"
.endc
.end
